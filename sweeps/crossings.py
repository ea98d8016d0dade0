#!/usr/bin/env python3

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep import PointError, point, table

CONFIG = "sweeps/crossings.toml"
CROSSINGS = ("ss_cold_high", "ff_hot_low", "ss_bcs", "ff_wcs")
SKEWED = ("sf", "fs")

# bench, corners, settings, figures to tabulate
RUNS = [
    # vrefl is given at both ends, because signoff sim runs a bench at its rows' settings when none is given.
    ("driver_edges", CROSSINGS + SKEWED, [("vrefl=0",), ("vrefl=0.3",)],
     ("rise_ns", "fall_ns", "skew_ns", "ron_up_ohm", "ron_down_ohm")),
    ("ota_loop", CROSSINGS, [("vin=0.075",), ("vin=0.3",), ("vin=0.525",), ("vin=0.3375",), ("vin=0.5625",)],
     ("gain_db", "pm_deg", "ugf_hz", "psrr_db", "offset_mv", "input_pa")),
    # The start-up row holds at 0 C and 70 C, and the bench prints one line for each temperature given.
    ("startup", CROSSINGS, [("temp=0",), ("temp=70",)], ("started", "start_us", "ramp_start_us", "bias_ua")),
    ("ripple", CROSSINGS, [("code=129", "vrefl=0"), ("code=129", "vrefl=0.3")], ("ripple_lsb",)),
]


def run(job):
    bench, corner, settings = job
    out = f"build/crossings/{bench}_{corner}" + "".join(f"_{s.replace('=', '')}" for s in settings)
    try:
        return job, point(CONFIG, bench, corner, out, settings), ""
    except PointError as error:
        return job, None, str(error)


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("output", help="table to write")
    parser.add_argument("-j", type=int, default=2, help="points at once")
    arguments = parser.parse_args()

    jobs = [(bench, corner, settings) for bench, corners, sweeps, _ in RUNS
            for corner in corners for settings in sweeps]
    with ThreadPoolExecutor(arguments.j) as pool:
        results = {job: (found, reason) for job, found, reason in pool.map(run, jobs)}

    lines = [f"Crossings from {CONFIG}, one signoff sim run a point, layouts where drawn.", ""]
    failed = 0
    for bench, corners, sweeps, names in RUNS:
        lines.append(f"{bench:<14} {'corner':<13} {'setting':<19} " + " ".join(f"{n:>12}" for n in names))
        for corner in corners:
            for settings in sweeps:
                found, reason = results[(bench, corner, settings)]
                head = f"{bench:<14} {corner:<13} {' '.join(settings):<19} "
                if found is None:
                    failed += 1
                    lines.append(head + f"failed: {reason}")
                    continue
                lines.append(head + " ".join(f"{found[n]:>12.5g}" if n in found else f"{'missing':>12}"
                                             for n in names))
        lines.append("")

    return table(arguments.output, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
