#!/usr/bin/env python3

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweep import PointError, point, table

CONFIG = "signoff/bitrim.toml"
BENCH = "model"
CORNERS = ("tt", "ss_cold", "ff_hot")
WINDOW_VREFL = 0.3
CODES = (40, 128, 216)
RAILS = ("high", "low")
WORKERS = 2


def folder(runs, corner, vrefl):
    return Path(runs) / (corner if vrefl else f"{corner}_vrefl0")


def row(found):
    """The trim word, the signed INL after trim and its code, and the model less the chain at
    each code, from the figures the model bench prints."""
    try:
        figures = {"trim": int(found["trim_code"]), "inl": found["inl_signed_lsb"],
                   "inl_code": int(found["inl_code"]),
                   "words": (int(found["three_trim_code"]), int(found["fine_code"]), int(found["gain_code"])),
                   "inl_three": found["inl_three_lsb"], "inl_three_code": int(found["inl_three_code"])}
        for rail in RAILS:
            figures[rail] = (found[f"rail_{rail}_offset_only_lsb"], found[f"rail_{rail}_three_lsb"])
        for code in CODES:
            figures[code] = found[f"model_{code}_lsb"] - found[f"chain_{code}_lsb"]
    except KeyError as missing:
        raise PointError(f"the model bench printed no {missing.args[0]}") from None
    return figures


def curves(out, vrefl):
    """The one model_curves.json that a model bench run wrote, checked to be made at vrefl."""
    found = sorted(Path(out).glob("spec/model/*/model_curves.json"))
    if len(found) != 1:
        raise PointError(f"expected one model_curves.json under {out}, found {len(found)}")
    try:
        made_at = float(json.loads(found[0].read_text())["vrefl"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PointError(f"cannot read the vrefl of {found[0]}: {error!r}") from None
    if abs(made_at - vrefl) > 1e-9:
        raise PointError(f"{found[0]} was made at vrefl {made_at:g} V, not {vrefl:g} V")
    return found[0]


def run(runs, corner, vrefl):
    """One model bench run at a corner and vrefl, its figures or the reason it failed. The window's
    curves are copied to the runs folder's model/CORNER, where doc/plots.py reads them."""
    out = folder(runs, corner, vrefl)
    copy = Path(runs) / "model" / corner / "model_curves.json"
    if vrefl:
        copy.unlink(missing_ok=True)

    # The run at vrefl 0 sets no vrefl, so it is the model bench exactly as the sign-off runs it.
    at = [f"vrefl={vrefl:g}"] if vrefl else []
    try:
        found = row(point(CONFIG, BENCH, corner, out, at, ["-j", "1"]))
        made = curves(out, vrefl)
        if vrefl:
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(made, copy)
    except (PointError, OSError) as error:
        return None, " ".join(str(error).split())
    return found, ""


def main():
    parser = argparse.ArgumentParser(description="Tabulate the model bench in the window beside vrefl 0.")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--runs", default="build/window_model", help="folder for the run of each point")
    arguments = parser.parse_args()

    places = [(corner, vrefl) for corner in CORNERS for vrefl in (WINDOW_VREFL, 0.0)]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(lambda place: run(arguments.runs, *place), places))

    lines = ["Written by make window-model (sweeps/window_model.py).",
             f"The {BENCH} bench at vrefl {WINDOW_VREFL:g} V and at vrefl 0, {CONFIG}, nominal sample,",
             "one signoff sim run a point, two at a time, netlists as configured.",
             "Every figure is in LSB of the window, (0.6 V - vrefl) / 256. The INL is the model's",
             "worst error after its own offset trim over codes 32 to 224, and inl3 after the three",
             "trims (trim, fine, gain). Model - chain is the model's untrimmed error less the",
             "transistor chain's at each code, as the bench prints them. The last columns are the",
             "worst error over codes 32 to 224 against the nominal line for the same part on a rail",
             "1.5% high and 1.5% low, after the offset trim alone and after the three trims.",
             "",
             f"{'corner':<8} {'vrefl_V':>7} {'trim':>4} {'inl_lsb':>8} {'inl_code':>8} "
             + " ".join(f"{f'diff_{code}':>8}" for code in CODES)
             + f" {'words':>11} {'inl3_lsb':>8} {'inl3_code':>9}"
             + "".join(f" {f'{rail}_alone':>10} {f'{rail}_three':>10}" for rail in RAILS)]
    failed = 0
    for (corner, vrefl), (found, reason) in zip(places, outcomes):
        head = f"{corner:<8} {vrefl:>7g}"
        if found is None:
            failed += 1
            lines.append(f"{head} failed: {reason}")
            continue
        words = "/".join(str(word) for word in found["words"])
        lines.append(f"{head} {found['trim']:>4} {found['inl']:>8.4f} {found['inl_code']:>8} "
                     + " ".join(f"{found[code]:>8.4f}" for code in CODES)
                     + f" {words:>11} {found['inl_three']:>8.4f} {found['inl_three_code']:>9}"
                     + "".join(f" {found[rail][0]:>10.4f} {found[rail][1]:>10.4f}" for rail in RAILS))
    return table(arguments.output, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
