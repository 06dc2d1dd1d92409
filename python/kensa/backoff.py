"""Output-stage DC power of the two ranges at 0 dBm delivered"""

import math
import sys
from pathlib import Path

from . import full
from .table import MeasureError

TARGET_DBM = 0.0
TRIALS = 4
DB_PER_DECADE = 20
# First guess in the high range, where the whole circuit gives 0.2 dBm at code 10 at typical
FIRST_CODE = 10
# The low range's first guess is the high range's code at 0 dBm times this, their ratio at typical (47.6 over 9.8)
RANGE_RATIO = 4.8
CODES = range(1, 64)


def bracket(tried, target=TARGET_DBM):
    """The tightest pair of tried codes whose powers lie either side of the target, or None."""
    below = [code for code, power in tried.items() if power <= target]
    above = [code for code, power in tried.items() if power >= target]
    if not below or not above:
        return None
    low, high = max(below, key=lambda code: tried[code]), min(above, key=lambda code: tried[code])
    return (low, high) if low != high or tried[low] == target else None


def next_code(tried, target=TARGET_DBM):
    """The code to run next: a secant guess in log(code), kept strictly between the tried codes that lie either side of
    the target, or None once no code is left there."""
    low = max((code for code, power in tried.items() if power < target), default=CODES[0] - 1)
    high = min((code for code, power in tried.items() if power >= target), default=CODES[-1] + 1)
    if high - low <= 1:
        return None

    # Take the slope from the two runs nearest the target, else assume 20 dB a decade
    ordered = sorted(tried.items(), key=lambda item: abs(item[1] - target))[:2]
    code, power = ordered[0]
    slope = DB_PER_DECADE / math.log(10)
    if len(ordered) == 2:
        (code_a, power_a), (code_b, power_b) = ordered
        measured = (power_b - power_a) / (math.log(code_b) - math.log(code_a))
        slope = measured if measured > 0 else slope
    guess = math.exp(math.log(code) + (target - power) / slope)
    return min(max(int(round(guess)), low + 1), high - 1)


def search(measure, target=TARGET_DBM, trials=TRIALS, first=FIRST_CODE):
    """Two adjacent codes around the target power, in at most trials runs of measure(code) -> dBm."""
    tried = {}
    code = min(max(int(round(first)), CODES[0]), CODES[-1])
    while len(tried) < trials and code is not None:
        tried[code] = measure(code)
        if not math.isfinite(tried[code]):
            raise MeasureError(f"code {code} gave no power")
        found = bracket(tried, target)
        if found and abs(found[1] - found[0]) <= 1:
            return found, tried
        code = next_code(tried, target)
    found = bracket(tried, target)
    if not found:
        raise MeasureError(f"no two codes either side of {target} dBm in {len(tried)} runs: {dict(sorted(tried.items()))}")
    return found, tried


def code_at_target(found, power, target=TARGET_DBM):
    """The code that would deliver the target, interpolated in log(code) between the bracketing codes."""
    low, high = found
    if power[high] == power[low]:
        return float(low)
    share = (target - power[low]) / (power[high] - power[low])
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


def at_target(found, power, supply, target=TARGET_DBM):
    """Supply power at the target, interpolated between the bracketing codes on their delivered power in dB."""
    low, high = found
    if power[high] == power[low]:
        return supply[low]
    share = (target - power[low]) / (power[high] - power[low])
    return supply[low] + share * (supply[high] - supply[low])


def main():
    args = full.arguments(__doc__, ["benches/full.sp"])
    try:
        vpa, vdd = full.supplies(args)
        template = Path(args.records[0])
        if not template.is_file():
            raise MeasureError(f"{template}: no such deck")
        supply_at = {}
        first = FIRST_CODE
        for range_hi in (1, 0):
            power, supply = {}, {}

            def measure(code):
                print(f"backoff: range_hi {range_hi}, code {code}", flush=True)
                power[code], supply[code] = full.whole_circuit(template, code, range_hi, Path(args.dir) / f"range{range_hi}_code{code}", vpa, vdd)
                print(f"backoff: pout {power[code]:.3f} dBm, output-stage DC {supply[code]:.3f} mW", flush=True)
                return power[code]

            found, tried = search(measure, first=first)
            supply_at[range_hi] = at_target(found, power, supply)
            print(f"backoff: range_hi {range_hi} bracketed by codes {found[0]} and {found[1]} in {len(tried)} runs", flush=True)
            print(f"pdc_0dbm_mw_range{range_hi} = {supply_at[range_hi]:.6g}")

            # Start the low range from the high range's code at 0 dBm
            first = RANGE_RATIO * code_at_target(found, power)
        if supply_at[1] <= 0:
            raise MeasureError("the high range draws no output-stage power at 0 dBm")
    except MeasureError as error:
        print(f"backoff: {error}", file=sys.stderr)
        return 1
    print(f"dc_ratio = {supply_at[0] / supply_at[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
