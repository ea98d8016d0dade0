#!/usr/bin/env python3
"""Datasheet plots from the run folders of one `signoff run signoff/bitrim.toml`."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)


class PlotError(RuntimeError):
    pass


def curves(run, corner):
    path = run / "model" / corner / "model_curves.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def table(path, columns):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < columns:
        raise PlotError(f"{path} holds {data.shape}, not {columns} columns")
    return data


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def transfer_and_inl(run, out):
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        model = curves(run, corner)
        codes = np.array(model["codes"])
        error = np.array(model["error_trimmed_lsb"])
        transfer.plot(codes, 0.6 * (codes + error) / 256, color=COLOURS[corner], label=corner)
        inl.plot(codes, error, color=COLOURS[corner], label=f"{corner}, trim {model['trim_code']}")
        # Chain readings are untrimmed, so they sit on the curves where the trim word is 0.
        chain = model["chain"]
        inl.plot([int(code) for code in chain], list(chain.values()), "o", color=COLOURS[corner], markersize=3)
    transfer.set(xlabel="code", ylabel="output (V)", title="Transfer after trim (model)")
    inl.set(xlabel="code", ylabel="error (LSB)", title="INL after trim (model, dots chain)", ylim=(-1, 1))
    inl.axhline(0, color="grey", linewidth=0.5)
    inl.legend(fontsize=7)
    transfer.legend(fontsize=7)
    save(figure, out / "transfer_inl.png")


def ripple(run, out):
    figure, (against, spectrum) = plt.subplots(1, 2, figsize=SIZE)
    worst = None
    for corner in CORNERS:
        model = curves(run, corner)
        values = np.array(model["ripple_lsb"])
        against.plot(model["codes"], values, color=COLOURS[corner], label=corner)
        if worst is None or values.max() > worst[0]:
            worst = (values.max(), corner, model)
    against.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    against.set(xlabel="code", ylabel="ripple p-p (LSB)", title="Ripple (model)")
    against.legend(fontsize=7)
    _, corner, model = worst
    frequencies = np.array(model["harmonics_hz"])
    amplitude = np.maximum(np.array(model["output_spectrum_lsb"]), 1e-9)
    spectrum.semilogy(frequencies / 1e6, amplitude, color=COLOURS[corner], linewidth=0.8)
    spectrum.set(xlabel="frequency (MHz)", ylabel="amplitude (LSB)", ylim=(1e-6, 1),
                 title=f"Spectrum, code {model['ripple_code']}, {corner} (model)")
    save(figure, out / "ripple.png")


def step(run, out):
    data = table(run / "step" / "ss_cold" / "step.txt", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0] * 1e6, data[:, 1], linewidth=0.8)
    axis.axhline(0.6 * 224 / 256, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="output (V)", title="Step from code 32 to 224, ss_cold (extracted)")
    save(figure, out / "step.png")


def bode(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for vin, style in (("0.075", "-"), ("0.525", "--")):
        for corner in CORNERS:
            data = table(run / "ota_loop" / f"{corner}_vin_{vin}" / "bode.txt", 4)
            gain.semilogx(data[:, 0], data[:, 1], style, color=COLOURS[corner], linewidth=0.8,
                          label=f"{corner}, {vin} V")
            phase.semilogx(data[:, 0], data[:, 3], style, color=COLOURS[corner], linewidth=0.8)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set(ylabel="loop gain (dB)", title="OTA loop gain with 20 pF (extracted)", ylim=(-40, 100))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    gain.legend(fontsize=6, ncol=2)
    save(figure, out / "ota_bode.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/bitrim/spec", help="spec run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    try:
        for plot in (transfer_and_inl, ripple, step, bode):
            plot(run, out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
