import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import sweep  # noqa: E402
import window_dc  # noqa: E402


def test_each_code_is_run_in_the_window(monkeypatch):
    settings = []
    monkeypatch.setattr(window_dc, "point", lambda config, bench, corner, out, at: settings.append(at) or {})
    window_dc.run("tt", 128, 0.3)
    assert settings == [("code=128", "vrefl=0.3")]


def test_a_code_without_its_figures_fails(monkeypatch, tmp_path):
    answers = {"code=32": {"output_v": 0.3375, "error_lsb": 0.1, "vrefl_sink_ua": 0.05, "analog_uw": 2.4},
               "code=128": {"output_v": 0.45, "error_lsb": 0.1}}

    def simulate(config, bench, corner, out, at):
        if at[0] not in answers:
            raise sweep.PointError("signoff sim exited with 1")
        return answers[at[0]]
    monkeypatch.setattr(window_dc, "point", simulate)
    monkeypatch.setattr(sys, "argv", ["window_dc.py", str(tmp_path / "table.txt")])
    assert window_dc.main() == 1
    text = (tmp_path / "table.txt").read_text()
    assert "missing" in text
    assert "224 failed: signoff sim exited with 1" in text
