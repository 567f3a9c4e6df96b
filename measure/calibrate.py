"""Calibration figures: the search with the logic, then the replica at every code."""

import os
import re
import sys

from measure import deck

TARGET_DROP = 0.400
CODES = 32


def sweep_drops(output):
    """Replica drop at each code from the sweep's 'sweep CODE DROP' lines."""
    drops = {}
    for line in output.splitlines():
        match = re.match(r"\s*sweep\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            drops[int(float(match.group(1)))] = float(match.group(2))
    missing = [code for code in range(CODES) if code not in drops]
    if missing:
        raise deck.DeckError(f"the sweep gave no drop for codes {missing}")
    return [drops[code] for code in range(CODES)]


def best_code(drops, target=TARGET_DROP):
    """The code whose drop lies closest to target; the lower code wins a tie."""
    if len(drops) != CODES:
        raise ValueError(f"{len(drops)} drops, not {CODES}")
    errors = [abs(drop - target) for drop in drops]
    return min(range(CODES), key=lambda code: (errors[code], code))


def main():
    root = os.getcwd()
    try:
        folder = deck.environment("SIGNOFF_DIR")
        print("calibrate: search with the logic in the loop")
        search = deck.assemble("benches/calibrate_search.sp", root, folder, "search.sp")
        found = deck.figures(deck.run(search, folder, timeout=3600))
        for name in ("cycles", "code"):
            if name not in found:
                raise deck.DeckError(f"the search printed no {name}")
        code = int(round(found["code"]))

        print("calibrate: replica drop at each of the 32 codes")
        sweep = deck.assemble("benches/calibrate_sweep.sp", root, folder, "sweep.sp")
        drops = sweep_drops(deck.run(sweep, folder, timeout=3600))
        best = best_code(drops)
        print(f"calibrate: drop {1e3 * drops[code]:.1f} mV at the searched code, "
              f"{1e3 * drops[best]:.1f} mV at the best")
    except deck.DeckError as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {int(round(found['cycles']))}")
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(code - best)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
