#!/usr/bin/env python3

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweep import PointError, largest, point, table

BENCH = "driver_edges"
SIGNOFF = "signoff/bitrim.toml"
CROSSINGS = "sweeps/crossings.toml"
CORNERS = (("tt", SIGNOFF), ("ss_cold", SIGNOFF), ("ff_hot", SIGNOFF), ("sf", CROSSINGS), ("fs", CROSSINGS))
TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.08, 1.2, 1.32)
REFERENCE = (27, 1.2)
FIGURES = ("rise_ns", "fall_ns", "skew_ns", "ron_up_ohm", "ron_down_ohm", "logic_uw")
WORKERS = 2

# BUDGETS
SKEW_NS = 0.1
DRIFT_NS = 0.05
RON_CORNER = ("ss_cold", 0)
RON_OHM = 590  # R1/1000, with R1 at its typical 0.59 MOhm (two units); it is higher at ss_cold


def folder(runs, place):
    corner, temperature, supply = place
    return Path(runs) / f"{corner}_{temperature}_{supply}"


def run(config, place, runs, vrefl=0.0):
    """Run the bench at one corner, temperature and supply, and return its figures or the reason it failed."""
    corner, temperature, supply = place
    try:
        found = point(config, BENCH, corner, folder(runs, place),
                      (f"temp={temperature}", f"vdd={supply}", f"vrefl={vrefl:g}"))
    except PointError as error:
        return None, str(error)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return None, "no " + ", ".join(missing)
    return found, ""


def netlists(runs, place):
    """What signoff says it simulated at one point, such as the schematic of each cell."""
    for line in (folder(runs, place) / "sim.log").read_text().splitlines():
        if line.startswith("Not a sign-off. "):
            return line.removeprefix("Not a sign-off. ").split(";")[0]
    return "netlists not stated"


def skews(results):
    return [(found["skew_ns"], place) for place, found in results.items() if found]


def drifts(results):
    """The change of skew from 27 C and 1.2 V at the same corner, at every other point."""
    changes = []
    for (corner, temperature, supply), found in results.items():
        reference = results.get((corner,) + REFERENCE)
        if found and reference:
            changes.append((found["skew_ns"] - reference["skew_ns"], (corner, temperature, supply)))
    return changes


def resistances(results):
    """The on-resistance of either device at the slow corner and 0 C, at every supply."""
    corner, temperature = RON_CORNER
    return [(found[name], place) for place, found in results.items()
            if place[:2] == (corner, temperature) and found for name in ("ron_up_ohm", "ron_down_ohm")]


def where(place):
    corner, temperature, supply = place
    return f"{corner} {temperature} C {supply} V"


def main():
    parser = argparse.ArgumentParser(description="Tabulate the driver edge skew over corners, temperature and supply.")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--vrefl", type=float, default=0.0, help="second reference rail, the bottom of the swing")
    parser.add_argument("--runs", help="folder for the run of each point")
    arguments = parser.parse_args()
    runs = arguments.runs or f"build/driver_skew/vrefl_{arguments.vrefl:g}"

    # SIMULATIONS
    configs = dict(CORNERS)
    places = [(corner, temperature, supply) for corner, _ in CORNERS
              for temperature in TEMPERATURES for supply in SUPPLIES]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(lambda place: run(configs[place[0]], place, runs, arguments.vrefl), places))
    results = {place: found for place, (found, _) in zip(places, outcomes)}
    failures = [f"{where(place)}: {reason}" for place, (found, reason) in zip(places, outcomes) if found is None]

    # TABLE
    simulated = sorted({netlists(runs, place) for place, found in results.items() if found})
    lines = [f"Driver edge skew from bench {BENCH} at vrefl {arguments.vrefl:g} V, one signoff sim run a point.",
             f"Netlists as signoff sim states them: {'; '.join(simulated)}; a drawn cell it does not name is extracted.",
             "Skew is rise minus fall delay from the falling clock edge to the middle of the driver's swing,",
             "(vrefl + vrail) / 2, with vrefl fed through 300 Ohm. The pull-down's on-resistance is taken",
             "with its source at vrefl.",
             "Drift is the change of skew from 27 C and 1.2 V at the same corner.",
             "",
             f"{'corner':<8} {'temp_C':>6} {'vdd_V':>6} {'rise_ns':>8} {'fall_ns':>8} {'skew_ns':>8} "
             f"{'drift_ns':>9} {'ron_up':>7} {'ron_down':>8} {'logic_uw':>8}"]
    for corner, _ in CORNERS:
        reference = results[(corner,) + REFERENCE]
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                found = results[corner, temperature, supply]
                head = f"{corner:<8} {temperature:>6} {supply:>6.2f}"
                if found is None:
                    lines.append(f"{head} {'failed':>8}")
                    continue
                drift = f"{found['skew_ns'] - reference['skew_ns']:>9.4f}" if reference else f"{'n/a':>9}"
                lines.append(f"{head} {found['rise_ns']:>8.4f} {found['fall_ns']:>8.4f} {found['skew_ns']:>8.4f} "
                             f"{drift} {found['ron_up_ohm']:>7.0f} {found['ron_down_ohm']:>8.0f} "
                             f"{found['logic_uw']:>8.3f}")

    # WORST CASES
    lines.append("")
    over = []
    for name, values, budget, unit in (("skew", skews(results), SKEW_NS, "ns"),
                                       ("drift", drifts(results), DRIFT_NS, "ns"),
                                       ("on-resistance", resistances(results), RON_OHM, "Ohm")):
        found = largest(values)
        if found is None:
            lines.append(f"Worst {name} unknown, no point to judge it.")
            over.append(name)
            continue
        value, place = found
        lines.append(f"Worst {name} {value:.4g} {unit} at {where(place)} (budget {budget} {unit}).")
        if abs(value) > budget:
            over.append(name)
    if over:
        lines.append("Over budget or unknown: " + ", ".join(over) + ".")
    if failures:
        lines += ["", "Failed points:"] + failures

    return table(arguments.output, lines, failures or over)


if __name__ == "__main__":
    sys.exit(main())
