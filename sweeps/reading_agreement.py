#!/usr/bin/env python3

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep import PointError, largest, point, table

CONFIG = "signoff/bitrim.toml"
CORNERS = ("ss_cold", "ff_hot")
# Codes 40, 128 and 216 repeat within the reading's 32 slots; 41, 129 and 217 repeat every 256
# slots, so their readings rest on the count of ones in the window.
CODES = (40, 41, 128, 129, 216, 217)
LIMIT_LSB = 0.05  # readings and the dc bench agree within this, as the trim bench assumes
WORKERS = 6


def compare(place):
    """The untrimmed error at one corner and code from a trim reading and from the dc bench."""
    corner, code = place
    out = f"build/reading_agreement/{corner}_{code}"
    reading = point(CONFIG, "reading", corner, f"{out}/reading", [f"code={code}"], ["--samples", "0"])
    chain = point(CONFIG, "dc", corner, f"{out}/dc", [f"code={code}"])
    return reading, chain


def attempt(place):
    try:
        return compare(place), ""
    except PointError as error:
        return None, str(error)


def main():
    parser = argparse.ArgumentParser(description="Compare trim readings with the dc bench.")
    parser.add_argument("output", help="table to write")
    arguments = parser.parse_args()

    places = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(attempt, places))

    lines = [f"Untrimmed error from the trim reading and from the dc bench, {CONFIG}, nominal sample,",
             "one signoff sim run of each bench a point, layouts where drawn.", "",
             f"{'corner':<8} {'code':>4} {'reading_lsb':>12} {'dc_lsb':>8} {'difference':>10} {'drop_lsb':>9}"]
    failed = 0
    differences = []
    for (corner, code), (found, reason) in zip(places, outcomes):
        if found is None:
            failed += 1
            lines.append(f"{corner:<8} {code:>4} failed: {reason}")
            continue
        reading, chain = found
        difference = reading["reading_lsb"] - chain["error_lsb"]
        differences.append((difference, (corner, code)))
        lines.append(f"{corner:<8} {code:>4} {reading['reading_lsb']:>12.4f} {chain['error_lsb']:>8.4f} "
                     f"{difference:>10.4f} {reading['input_drop_lsb']:>9.4f}")

    lines.append("")
    worst = largest(differences)
    if worst is None:
        lines.append("No point to judge.")
        failed += 1
    else:
        difference, (corner, code) = worst
        lines.append(f"Largest difference {difference:.4f} LSB at {corner}, code {code} (limit {LIMIT_LSB} LSB).")
        if abs(difference) > LIMIT_LSB:
            lines.append("Over the limit.")
            failed += 1
    return table(arguments.output, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
