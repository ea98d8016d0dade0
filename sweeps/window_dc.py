#!/usr/bin/env python3

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep import PointError, point, table

CONFIG = "signoff/bitrim.toml"
CODES = (32, 128, 224)
FIGURES = ("output_v", "error_lsb", "vrefl_sink_ua", "analog_uw")


def run(corner, code, vrefl):
    out = f"build/window_dc/{corner}_code{code}"
    try:
        return point(CONFIG, "dc", corner, out, (f"code={code}", f"vrefl={vrefl:g}")), ""
    except PointError as error:
        return None, str(error)


def main():
    parser = argparse.ArgumentParser(description="The dc bench in the vrefl window: output, error and vrefl's sink current.")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vrefl", type=float, default=0.3)
    arguments = parser.parse_args()

    with ThreadPoolExecutor(len(CODES)) as pool:
        outcomes = list(pool.map(lambda code: run(arguments.corner, code, arguments.vrefl), CODES))

    lines = [f"Bench dc at {arguments.corner}, vrefl {arguments.vrefl:g} V through 300 Ohm, untrimmed, one signoff sim",
             "run a code on the extracted cells. The error is in LSB of the window, (vrail - vrefl) / 256, and the",
             "sink current is the average current into vrefl over a stream period.",
             "",
             f"{'code':>4} " + " ".join(f"{name:>14}" for name in FIGURES)]
    failed = []
    for code, (found, reason) in zip(CODES, outcomes):
        if found is None:
            failed.append(code)
            lines.append(f"{code:>4} failed: {reason}")
            continue
        lines.append(f"{code:>4} " + " ".join(f"{found[name]:>14.5g}" if name in found else f"{'missing':>14}"
                                            for name in FIGURES))
        if any(name not in found for name in FIGURES):
            failed.append(code)
    return table(arguments.output, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
