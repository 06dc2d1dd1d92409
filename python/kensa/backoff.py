"""Output-stage DC power of the two ranges at 0 dBm delivered"""

import math
import sys
from pathlib import Path

from . import full
from .table import MeasureError

TARGET_DBM = 0.0
TRIALS = 4
FIRST_CODE = 32
# First guesses near 0 dBm in each range, from the full bench's power at code 63 (about 14.5 and 4 dBm at
# typical) at 20 dB a decade of code, so the search brackets the target in two or three runs
FIRST_CODES = {1: 12, 0: 40}
CODES = range(1, 64)


def nearest_code(code, tried):
    """The untried code nearest to code, within 1 to 63."""
    code = min(max(int(round(code)), CODES[0]), CODES[-1])
    for offset in range(len(CODES)):
        for candidate in (code + offset, code - offset):
            if candidate in CODES and candidate not in tried:
                return candidate
    return None


def bracket(tried, target=TARGET_DBM):
    """The tightest pair of tried codes whose powers lie either side of the target, or None."""
    below = [code for code, power in tried.items() if power <= target]
    above = [code for code, power in tried.items() if power >= target]
    if not below or not above:
        return None
    low, high = max(below, key=lambda code: tried[code]), min(above, key=lambda code: tried[code])
    return (low, high) if low != high or tried[low] == target else None


def search(measure, target=TARGET_DBM, trials=TRIALS, first=FIRST_CODE):
    """Codes around the target power: a secant search in log(code), at most trials runs of measure(code) -> dBm."""
    tried = {}
    code = first
    while len(tried) < trials and code is not None:
        tried[code] = measure(code)
        found = bracket(tried, target)
        if found and abs(found[1] - found[0]) <= 1:
            return found, tried
        ordered = sorted(tried.items(), key=lambda item: abs(item[1] - target))[:2]
        if len(ordered) == 1:
            # Assume power rises 20 dB a decade of code for the second guess
            guess = code * 10 ** ((target - tried[code]) / 20)
        else:
            (code_a, power_a), (code_b, power_b) = ordered
            slope = (power_b - power_a) / (math.log(code_b) - math.log(code_a))
            guess = math.exp(math.log(code_a) + (target - power_a) / slope) if slope > 0 else code_a + (1 if power_a < target else -1)
        code = nearest_code(guess, tried)
    found = bracket(tried, target)
    if not found:
        raise MeasureError(f"no two codes either side of {target} dBm in {trials} runs: {dict(sorted(tried.items()))}")
    return found, tried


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
        for range_hi in (1, 0):
            power, supply = {}, {}

            def measure(code):
                print(f"backoff: range_hi {range_hi}, code {code}", flush=True)
                power[code], supply[code] = full.whole_circuit(template, code, range_hi, Path(args.dir) / f"range{range_hi}_code{code}", vpa, vdd)
                print(f"backoff: pout {power[code]:.3f} dBm, output-stage DC {supply[code]:.3f} mW", flush=True)
                return power[code]

            found, _ = search(measure, first=FIRST_CODES[range_hi])
            supply_at[range_hi] = at_target(found, power, supply)
            print(f"pdc_0dbm_mw_range{range_hi} = {supply_at[range_hi]:.6g}")
        if supply_at[1] <= 0:
            raise MeasureError("the high range draws no output-stage power at 0 dBm")
    except MeasureError as error:
        print(f"backoff: {error}", file=sys.stderr)
        return 1
    print(f"dc_ratio = {supply_at[0] / supply_at[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
