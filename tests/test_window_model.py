import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import sweep  # noqa: E402
import window_model  # noqa: E402

OUTPUT = ("model tt vrefl=0.3: chain_40_lsb=0.0687, model_40_lsb=0.0376, chain_96_lsb=0.1131, model_96_lsb=0.063, "
          "chain_128_lsb=0.1423, model_128_lsb=0.0787, chain_160_lsb=0.1153, model_160_lsb=0.061, "
          "chain_216_lsb=0.0587, model_216_lsb=0.0321, rise_ns=0.5848, fall_ns=0.6517, trim_code=-1, "
          "inl_lsb=0.0787, inl_signed_lsb=-0.0787, inl_code=128, three_trim_code=-2, fine_code=9, gain_code=-3, "
          "inl_three_lsb=0.0512, inl_three_code=40, rail_high_offset_only_lsb=-3.1243, rail_high_three_lsb=0.5661, "
          "rail_low_offset_only_lsb=2.9589, rail_low_three_lsb=-0.5128, agreement_lsb=0.0636\n"
          "row inl, met: 0.0787 LSB (at most 1) at tt vrefl=0.3\n")


def test_figures_of_a_window_run():
    found = window_model.row(sweep.figures(OUTPUT, "model", "tt"))
    assert (found["trim"], found["inl"], found["inl_code"]) == (-1, -0.0787, 128)
    assert (found["words"], found["inl_three"], found["inl_three_code"]) == ((-2, 9, -3), 0.0512, 40)
    assert (found["high"], found["low"]) == ((-3.1243, 0.5661), (2.9589, -0.5128))
    assert found[40] == pytest.approx(-0.0311)
    assert found[128] == pytest.approx(-0.0636)
    assert found[216] == pytest.approx(-0.0266)


@pytest.mark.parametrize("name", ["model_128_lsb", "chain_216_lsb", "inl_code", "trim_code", "gain_code",
                                  "inl_three_lsb", "rail_low_three_lsb"])
def test_missing_figure_fails(name):
    found = sweep.figures(OUTPUT, "model", "tt")
    del found[name]
    with pytest.raises(sweep.PointError, match=name):
        window_model.row(found)


def fake_run(tmp_path, failing=()):
    """A point() that writes curves at the requested vrefl and prints OUTPUT, or fails."""
    def point(config, bench, corner, out, at, extra):
        if (corner, tuple(at)) in failing:
            raise sweep.PointError("signoff sim exited with 1")
        vrefl = float(at[0].split("=")[1]) if at else 0.0
        made = Path(out) / "spec" / "model" / corner / "model_curves.json"
        made.parent.mkdir(parents=True)
        made.write_text(json.dumps({"vrefl": vrefl}))
        return sweep.figures(OUTPUT.replace("model tt", f"model {corner}"), "model", corner)
    return point


def test_table_and_window_curves(monkeypatch, tmp_path):
    monkeypatch.setattr(window_model, "point", fake_run(tmp_path))
    output = tmp_path / "table.txt"
    monkeypatch.setattr(sys, "argv", ["window_model.py", str(output), "--runs", str(tmp_path / "runs")])
    assert window_model.main() == 0
    text = output.read_text()
    assert "ss_cold      0.3   -1  -0.0787      128  -0.0311  -0.0636  -0.0266" in text
    assert "ff_hot         0   -1" in text
    for corner in window_model.CORNERS:
        copied = tmp_path / "runs" / "model" / corner / "model_curves.json"
        assert json.loads(copied.read_text())["vrefl"] == 0.3


def test_failed_corner_stays_in_the_table(monkeypatch, tmp_path):
    monkeypatch.setattr(window_model, "point", fake_run(tmp_path, failing={("ff_hot", ("vrefl=0.3",))}))
    output = tmp_path / "table.txt"
    monkeypatch.setattr(sys, "argv", ["window_model.py", str(output), "--runs", str(tmp_path / "runs")])
    assert window_model.main() == 1
    assert "ff_hot       0.3 failed: signoff sim exited with 1" in output.read_text()
    assert not (tmp_path / "runs" / "model" / "ff_hot" / "model_curves.json").exists()


def test_curves_at_another_vrefl_fail(tmp_path):
    made = tmp_path / "spec" / "model" / "tt_vrefl_0.3" / "model_curves.json"
    made.parent.mkdir(parents=True)
    made.write_text(json.dumps({"vrefl": 0.0}))
    with pytest.raises(sweep.PointError, match="not 0.3 V"):
        window_model.curves(tmp_path, 0.3)
    made.write_text(json.dumps({"codes": []}))
    with pytest.raises(sweep.PointError, match="cannot read"):
        window_model.curves(tmp_path, 0.3)
    made.unlink()
    with pytest.raises(sweep.PointError, match="found 0"):
        window_model.curves(tmp_path, 0.3)
