import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import plots  # noqa: E402

PERIOD_HZ = 8e6 / 256


def model(code=171, amplitudes=None):
    harmonics = (np.arange(1, 256) * PERIOD_HZ).tolist()
    if amplitudes is None:
        amplitudes = {1: 0.07, 2: 0.011, 85: 2e-4}
    spectrum = [amplitudes.get(k, 0.0) for k in range(1, 256)]
    return {"corner": "tt", "ripple_code": code, "harmonics_hz": harmonics, "output_spectrum_lsb": spectrum,
            "codes": [code], "ripple_lsb": [0.1]}


# LABELLED TONES

def test_fundamental_and_largest_other_harmonic():
    frequencies, amplitude, fundamental, largest = plots.tones(model())
    assert (frequencies[fundamental], amplitude[fundamental]) == (31250.0, 0.07)
    assert (frequencies[largest], amplitude[largest]) == (62500.0, 0.011)


def test_largest_harmonic_in_either_order():
    _, _, _, largest = plots.tones(model(amplitudes={1: 0.07, 2: 1e-4, 85: 3e-3}))
    assert largest + 1 == 85
    _, _, _, largest = plots.tones(model(amplitudes={1: 0.07, 2: 3e-3, 85: 1e-4}))
    assert largest + 1 == 2


def test_fundamental_follows_the_stream_period():
    # Code 96 repeats every 8 clocks, so its fundamental is harmonic 32, at 1 MHz.
    frequencies, _, fundamental, largest = plots.tones(model(96, {32: 0.002, 64: 0.05}))
    assert frequencies[fundamental] == 1e6
    assert frequencies[largest] == 2e6


def test_no_largest_harmonic_below_the_floor():
    assert plots.tones(model(amplitudes={1: 0.07}))[3] is None


# GARBLED CURVES

@pytest.mark.parametrize("change", [
    lambda curves: curves.pop("output_spectrum_lsb"),
    lambda curves: curves.pop("ripple_code"),
    lambda curves: curves["output_spectrum_lsb"].pop(),
    lambda curves: curves["output_spectrum_lsb"].__setitem__(3, float("nan")),
    lambda curves: curves["output_spectrum_lsb"].__setitem__(3, -1e-3),
    lambda curves: curves["harmonics_hz"].reverse(),
    lambda curves: curves.__setitem__("harmonics_hz", []),
    lambda curves: curves.__setitem__("output_spectrum_lsb", []),
    lambda curves: curves.__setitem__("ripple_code", 0),
    lambda curves: curves.__setitem__("ripple_code", "abc"),
])
def test_garbled_spectrum_fails(change):
    curves = model()
    change(curves)
    with pytest.raises(plots.PlotError):
        plots.tones(curves)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.curves_file(tmp_path / "model_curves.json")
    (tmp_path / "model_curves.json").write_text("[1, 2]")
    with pytest.raises(plots.PlotError):
        plots.curves_file(tmp_path / "model_curves.json")


# DRAWING

def test_spectrum_from_one_file(tmp_path, monkeypatch):
    path = tmp_path / "model_curves.json"
    path.write_text(json.dumps(model()))
    monkeypatch.setattr(sys, "argv", ["plots.py", "--spectrum", str(path), "--out", str(tmp_path)])
    assert plots.main() == 0
    assert (tmp_path / "spectrum.png").stat().st_size > 0


@pytest.mark.parametrize("peaks, worst", [
    ({"tt": 0.1, "ss_cold": 0.3, "ff_hot": 0.2}, "ss_cold"),
    ({"tt": 0.1, "ss_cold": 0.2, "ff_hot": 0.3}, "ff_hot"),
    ({"tt": 0.3, "ss_cold": 0.2, "ff_hot": 0.1}, "tt"),
])
def test_ripple_draws_the_worst_corners_spectrum(peaks, worst, tmp_path, monkeypatch):
    codes = {"tt": 171, "ss_cold": 85, "ff_hot": 43}
    for corner, peak in peaks.items():
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        curves = model(codes[corner])
        curves["ripple_lsb"] = [peak]
        (folder / "model_curves.json").write_text(json.dumps(curves))
    drawn = []
    monkeypatch.setattr(plots, "spectrum", lambda curves, corner, path, source: drawn.append(
        (curves["ripple_code"], corner, path.name, source)))
    plots.ripple(tmp_path, tmp_path)
    assert (tmp_path / "ripple.png").stat().st_size > 0
    assert drawn == [(codes[worst], worst, "spectrum.png", tmp_path / "model" / worst / "model_curves.json")]


def test_frequency_labels():
    assert plots.hertz(31250.0) == "31.25 kHz"
    assert plots.hertz(5.34375e6) == "5.344 MHz"


# WINDOW

def window_curves(vrefl=0.3):
    codes = list(range(32, 225))
    return {"corner": "tt", "vrefl": vrefl, "codes": codes, "trim_code": -1,
            "error_trimmed_lsb": [0.1 * (code - 128) / 96 for code in codes], "chain": {"40": 0.05, "128": 0.1}}


def write_corners(run, changes=None):
    for corner in plots.CORNERS:
        folder = run / "model" / corner
        folder.mkdir(parents=True)
        curves = window_curves()
        if changes and corner in changes:
            changes[corner](curves)
        (folder / "model_curves.json").write_text(json.dumps(curves))


def test_window_transfer_and_inl(tmp_path):
    write_corners(tmp_path)
    plots.window_transfer_and_inl(tmp_path, tmp_path)
    assert (tmp_path / "window_transfer_inl.png").stat().st_size > 0
    assert plots.window_bottom({corner: window_curves() for corner in plots.CORNERS}) == 0.3


@pytest.mark.parametrize("change", [
    lambda curves: curves.pop("vrefl"),
    lambda curves: curves.__setitem__("vrefl", 0.0),
    lambda curves: curves.__setitem__("vrefl", "abc"),
])
def test_window_curves_at_mixed_or_no_vrefl_fail(change, tmp_path):
    write_corners(tmp_path, {"ss_cold": change})
    with pytest.raises(plots.PlotError):
        plots.window_transfer_and_inl(tmp_path, tmp_path)


def test_window_corner_missing_fails(tmp_path):
    write_corners(tmp_path)
    (tmp_path / "model" / "ff_hot" / "model_curves.json").unlink()
    with pytest.raises(plots.PlotError):
        plots.window_transfer_and_inl(tmp_path, tmp_path)
    assert not (tmp_path / "window_transfer_inl.png").exists()


def test_window_at_the_rail_fails():
    with pytest.raises(plots.PlotError):
        plots.window_bottom({corner: window_curves(0.6) for corner in plots.CORNERS})


def test_window_only_from_its_folder(tmp_path, monkeypatch):
    write_corners(tmp_path / "window")
    monkeypatch.setattr(sys, "argv", ["plots.py", "--window-only", "--window", str(tmp_path / "window"),
                                      "--out", str(tmp_path)])
    assert plots.main() == 0
    assert [path.name for path in tmp_path.glob("*.png")] == ["window_transfer_inl.png"]
    monkeypatch.setattr(sys, "argv", ["plots.py", "--window-only", "--window", str(tmp_path / "none"),
                                      "--out", str(tmp_path)])
    assert plots.main() == 1


# GAIN TRIM

def rail_curves(rail, slope):
    codes = list(range(32, 225))
    return {"rail": rail, "three_words": [-1, 8, -15], "offset_only_curve_lsb": [slope * (code - 128) for code in codes],
            "three_curve_lsb": [0.3] * len(codes)}


def with_rails(curves):
    curves["rails"] = {"high": rail_curves(0.609, 0.015), "low": rail_curves(0.591, -0.015)}


def test_gain_trim_plot(tmp_path):
    write_corners(tmp_path, {corner: with_rails for corner in plots.CORNERS})
    plots.gain_trim(tmp_path, tmp_path)
    assert (tmp_path / "gain_trim_error.png").stat().st_size > 0


@pytest.mark.parametrize("change", [
    lambda curves: curves.pop("rails"),
    lambda curves: curves["rails"].pop("low"),
    lambda curves: curves["rails"]["high"]["three_curve_lsb"].pop(),
])
def test_gain_trim_curves_missing_fail(change, tmp_path):
    def garble(curves):
        with_rails(curves)
        change(curves)
    write_corners(tmp_path, {"tt": with_rails, "ss_cold": garble, "ff_hot": with_rails})
    with pytest.raises(plots.PlotError):
        plots.gain_trim(tmp_path, tmp_path)
    assert not (tmp_path / "gain_trim_error.png").exists()
