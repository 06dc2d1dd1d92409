"""Power span and code step from two whole-circuit records of one deck"""

import sys
from pathlib import Path

from . import full
from .table import MeasureError


def difference(low, high, vpa, vdd):
    """Delivered power of the high record over the low one, in dB."""
    return full.record(high, vpa, vdd)["pout_dbm"] - full.record(low, vpa, vdd)["pout_dbm"]


def main(name="span_db", default=("span_low.dat", "span_high.dat")):
    args = full.arguments(__doc__, list(default))
    try:
        if len(args.records) != 2:
            raise MeasureError("two records are needed, the lower setting first")
        vpa, vdd = full.supplies(args)
        low, high = (Path(args.dir) / record for record in args.records)
        value = difference(low, high, vpa, vdd)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
