#!/usr/bin/env python3
"""Datasheet plots from the run folders of one `signoff run signoff/bitrim.toml`."""
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)
RAIL = 0.6


class PlotError(RuntimeError):
    pass


def curves(run, corner):
    return curves_file(run / "model" / corner / "model_curves.json")


def curves_file(path):
    try:
        model = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not isinstance(model, dict):
        raise PlotError(f"{path} holds no model curves")
    return model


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
    draw_transfer_and_inl(run, out / "transfer_inl.png")


def window_transfer_and_inl(window, out):
    draw_transfer_and_inl(window, out / "window_transfer_inl.png")


def draw_transfer_and_inl(run, path):
    models = {corner: curves(run, corner) for corner in CORNERS}
    vrefl = window_bottom(models)
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=SIZE)
    for corner, model in models.items():
        codes = np.array(model["codes"])
        error = np.array(model["error_trimmed_lsb"])
        transfer.plot(codes, vrefl + (RAIL - vrefl) * (codes + error) / 256, color=COLOURS[corner], label=corner)
        inl.plot(codes, error, color=COLOURS[corner], label=f"{corner}, trim {model['trim_code']}")
        # Chain readings are untrimmed, so they sit on the curves where the trim word is 0.
        chain = model["chain"]
        inl.plot([int(code) for code in chain], list(chain.values()), "o", color=COLOURS[corner], markersize=3)
    title = f"Transfer, vrefl {vrefl:g} V (model)" if vrefl else "Transfer after trim (model)"
    transfer.set(xlabel="code", ylabel="output (V)")
    transfer.set_title(title, fontsize=10)
    inl.set(xlabel="code", ylabel="error (LSB of the window)" if vrefl else "error (LSB)", ylim=(-1, 1))
    inl.set_title("INL after trim (model, dots chain)", fontsize=10)
    inl.axhline(0, color="grey", linewidth=0.5)
    inl.legend(fontsize=7)
    transfer.legend(fontsize=7)
    save(figure, path)


def gain_trim(run, out):
    """Error against the nominal line for a rail 1.5% off, after the offset trim alone and after
    the three trims, from the model at every corner."""
    models = {corner: curves(run, corner) for corner in CORNERS}
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for panel, name in zip(panels, ("high", "low")):
        for corner, model in models.items():
            try:
                found = model["rails"][name]
                codes, rail = np.array(model["codes"]), float(found["rail"])
                alone, three = np.array(found["offset_only_curve_lsb"]), np.array(found["three_curve_lsb"])
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"the {corner} model curves hold no rail {name}: {error!r}") from None
            if len(alone) != len(codes) or len(three) != len(codes):
                raise PlotError(f"the {corner} curves for the rail {name} do not cover the codes")
            panel.plot(codes, alone, "--", color=COLOURS[corner], linewidth=0.8)
            panel.plot(codes, three, color=COLOURS[corner], label=f"{corner}, gain {found['three_words'][2]}")
        panel.set_title(f"rail {rail:.3f} V (model)", fontsize=10)
        panel.set(xlabel="code", ylim=(-2.5, 2.5))
        panel.axhline(0, color="grey", linewidth=0.5)
        panel.legend(fontsize=7, title="solid three trims, dashed offset trim", title_fontsize=7)
    panels[0].set(ylabel="error against 0.6 V line (LSB)")
    save(figure, out / "gain_trim_error.png")


def window_bottom(models):
    """The one vrefl that every corner's curves were made at."""
    try:
        found = {float(model["vrefl"]) for model in models.values()}
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"the model curves hold no vrefl: {error!r}") from None
    if len(found) != 1 or not 0 <= min(found) < RAIL:
        raise PlotError(f"the corners' curves are at vrefl {sorted(found)}, not one vrefl below the rail")
    return found.pop()


def ripple(run, out):
    figure, against = plt.subplots(figsize=SIZE)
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
    save(figure, out / "ripple.png")

    _, corner, model = worst
    spectrum(model, corner, out / "spectrum.png", run / "model" / corner / "model_curves.json")


# SPECTRUM
FLOOR_LSB = 1e-6  # smallest amplitude drawn


def tones(model):
    """Frequencies and amplitudes of the stream harmonics at the model's worst code, with the
    indices of the fundamental and of the largest other harmonic (None when every other one is
    below the floor)."""
    try:
        code = int(model["ripple_code"])
        frequencies = np.array(model["harmonics_hz"], dtype=float)
        amplitude = np.array(model["output_spectrum_lsb"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"the model curves hold no spectrum: {error!r}") from None
    if frequencies.ndim != 1 or frequencies.shape != amplitude.shape or not len(frequencies):
        raise PlotError(f"{frequencies.shape} frequencies against {amplitude.shape} amplitudes")
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise PlotError("the spectrum holds an amplitude that is negative or not finite")
    order = np.arange(1, len(frequencies) + 1)
    if not frequencies[0] > 0 or not np.allclose(frequencies, order * frequencies[0], rtol=1e-9):
        raise PlotError("the spectrum's frequencies are not the harmonics 1, 2, 3 ... of one period")
    if not 0 < code < 256:
        raise PlotError(f"ripple code {code} has no stream tone")

    # A stream at code c repeats every 256 / gcd(c, 256) clocks.
    fundamental = math.gcd(code, 256) - 1
    if fundamental >= len(frequencies):
        raise PlotError(f"the spectrum stops below the fundamental of code {code}")
    others = amplitude.copy()
    others[fundamental] = 0
    largest = int(np.argmax(others))
    return frequencies, amplitude, fundamental, (largest if others[largest] > FLOOR_LSB else None)


def spectrum(model, corner, path, source):
    """Line spectrum of the output at the model's worst code, one stem a harmonic on a log
    frequency axis, with the fundamental and the largest other harmonic labelled."""
    frequencies, amplitude, fundamental, largest = tones(model)
    shown = amplitude > FLOOR_LSB
    colour = COLOURS.get(corner, "black")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequencies[shown], FLOOR_LSB, amplitude[shown], color=colour, linewidth=0.8)
    axis.plot(frequencies[shown], amplitude[shown], "o", color=colour, markersize=2.5)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set(xlabel="frequency (Hz)", ylabel="amplitude (LSB)", ylim=(FLOOR_LSB, max(1, 2 * amplitude.max())),
             xlim=(frequencies[0] / 1.5, frequencies[-1] * 1.5),
             title=f"Output spectrum at code {model['ripple_code']}, {corner} (model)")
    labels = [(fundamental, "fundamental")]
    if largest is not None:
        labels.append((largest, f"largest harmonic, k = {largest + 1}"))
    for index, name in labels:
        axis.annotate(f"{name}\n{hertz(frequencies[index])}, {amplitude[index]:.3g} LSB",
                      (frequencies[index], max(amplitude[index], FLOOR_LSB)), xytext=(12, 4),
                      textcoords="offset points", fontsize=7, arrowprops={"arrowstyle": "-", "linewidth": 0.5})
    figure.text(0.99, 0.01, str(source), fontsize=6, color="grey", ha="right", va="bottom")
    save(figure, path)


def hertz(frequency):
    return f"{frequency / 1e6:.4g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:.4g} kHz"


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
    parser.add_argument("--window", default="build/window_model", help="window-model run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--spectrum", metavar="JSON",
                        help="draw only spectrum.png, from one model_curves.json of a model bench run")
    parser.add_argument("--window-only", action="store_true", help="draw only window_transfer_inl.png")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    try:
        if arguments.spectrum:
            path = Path(arguments.spectrum)
            model = curves_file(path)
            spectrum(model, model.get("corner", ""), out / "spectrum.png", path)
            return 0
        if not arguments.window_only:
            for plot in (transfer_and_inl, gain_trim, ripple, step, bode):
                plot(run, out)
        window_transfer_and_inl(Path(arguments.window), out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
