#!/usr/bin/env python3

import argparse
import sys

from sweep import PointError, point, table

CONFIG = "signoff/bitrim.toml"
CORNERS = ("ss_cold", "ff_hot")
CODES = (40, 128, 216)


def main():
    parser = argparse.ArgumentParser(description="Compare trim readings with the dc bench.")
    parser.add_argument("output", help="table to write")
    arguments = parser.parse_args()

    lines = [f"Untrimmed error from the trim reading and from the dc bench, {CONFIG}, nominal sample.", "",
             f"{'corner':<8} {'code':>4} {'reading_lsb':>12} {'dc_lsb':>8} {'difference':>10} {'drop_lsb':>9}"]
    failed = 0
    for corner in CORNERS:
        for code in CODES:
            out = f"build/reading_agreement/{corner}_{code}"
            try:
                reading = point(CONFIG, "reading", corner, f"{out}/reading", [f"code={code}"], ["--samples", "0"])
                chain = point(CONFIG, "dc", corner, f"{out}/dc", [f"code={code}"])
            except PointError as error:
                failed += 1
                lines.append(f"{corner:<8} {code:>4} failed: {error}")
                continue
            difference = reading["reading_lsb"] - chain["error_lsb"]
            lines.append(f"{corner:<8} {code:>4} {reading['reading_lsb']:>12.4f} {chain['error_lsb']:>8.4f} "
                         f"{difference:>10.4f} {reading['input_drop_lsb']:>9.4f}")

    return table(arguments.output, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
