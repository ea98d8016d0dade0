#!/usr/bin/env python3

import argparse
import re
import subprocess
import sys

CONFIG = "signoff/bitrim.toml"
BENCH = "driver_edges"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.08, 1.2, 1.32)
REFERENCE = (27, 1.2)
FIGURES = ("rise_ns", "fall_ns", "skew_ns")


def simulate(corner, temperature, supply):
    """Run the bench at one point and return its figures, or None with the reason."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", f"temp={temperature}", "--at", f"vdd={supply}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        return None, f"signoff exited with {result.returncode}: {output.strip()[-300:]}"

    summary = [line for line in output.splitlines() if line.startswith(f"{BENCH} {corner}")]
    if len(summary) != 1:
        return None, f"expected one result line, found {len(summary)}"

    figures = {}
    for name in FIGURES:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)(?:,|\s|$)", summary[0])
        if not match:
            return None, f"{name} missing"
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            return None, f"{name} unreadable: {match.group(1)}"
    return figures, ""


def main():
    parser = argparse.ArgumentParser(
        description="Tabulate the driver edge skew over corners, temperature and supply.")
    parser.add_argument("output", help="table to write, e.g. build/driver_skew.txt")
    arguments = parser.parse_args()

    # SIMULATIONS
    # One point at a time, so that a single ngspice runs.
    results = {}
    failures = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                figures, reason = simulate(corner, temperature, supply)
                results[corner, temperature, supply] = figures
                if figures is None:
                    failures.append(f"{corner} {temperature} C {supply} V: {reason}")
                print(f"{corner} {temperature} C {supply} V: "
                      + (f"skew {figures['skew_ns']:.4f} ns" if figures else "failed"),
                      flush=True)

    # TABLE
    lines = [f"Driver edge skew from bench {BENCH}, schematic netlists.",
             "Drift is the change of skew from 27 C and 1.2 V at the same corner.",
             "",
             f"{'corner':<8} {'temp_C':>6} {'vdd_V':>6} {'rise_ns':>8} {'fall_ns':>8} "
             f"{'skew_ns':>8} {'drift_ns':>9}"]
    for corner in CORNERS:
        reference = results[(corner,) + REFERENCE]
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                figures = results[corner, temperature, supply]
                point = f"{corner:<8} {temperature:>6} {supply:>6.2f}"
                if figures is None:
                    lines.append(f"{point} {'failed':>8}")
                    continue
                drift = (f"{figures['skew_ns'] - reference['skew_ns']:>9.4f}"
                         if reference else f"{'n/a':>9}")
                lines.append(f"{point} {figures['rise_ns']:>8.4f} {figures['fall_ns']:>8.4f} "
                             f"{figures['skew_ns']:>8.4f} {drift}")
    if failures:
        lines += ["", "Failed points:"] + failures

    with open(arguments.output, "w") as table:
        table.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
