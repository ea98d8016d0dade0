import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import reading_agreement  # noqa: E402
import sweep  # noqa: E402


def test_largest_takes_the_largest_magnitude_in_either_order():
    differences = [(0.01, ("ss_cold", 40)), (-0.03, ("ff_hot", 128)), (0.02, ("ff_hot", 216))]
    assert reading_agreement.largest(differences) == (-0.03, ("ff_hot", 128))
    assert reading_agreement.largest(list(reversed(differences))) == (-0.03, ("ff_hot", 128))
    assert reading_agreement.largest([(0.04, "a"), (-0.02, "b")]) == (0.04, "a")
    assert reading_agreement.largest([(-0.02, "b"), (0.04, "a")]) == (0.04, "a")
    assert reading_agreement.largest([]) is None


def test_a_failed_point_is_reported(monkeypatch):
    def fail(*arguments):
        raise sweep.PointError("signoff sim exited with 1")
    monkeypatch.setattr(reading_agreement, "point", fail)
    found, reason = reading_agreement.attempt(("ss_cold", 40))
    assert found is None
    assert "exited with 1" in reason


def test_difference_over_the_limit_fails(monkeypatch, tmp_path):
    def fake(config, bench, corner, out, at, extra=()):
        code = int(at[0].split("=")[1])
        if bench == "reading":
            return {"reading_lsb": 0.10 if (corner, code) == ("ff_hot", 216) else 0.02, "input_drop_lsb": -0.01}
        return {"error_lsb": 0.03}
    monkeypatch.setattr(reading_agreement, "point", fake)
    output = tmp_path / "table.txt"
    monkeypatch.setattr(sys, "argv", ["reading_agreement.py", str(output)])
    assert reading_agreement.main() == 1
    text = output.read_text()
    assert "Largest difference 0.0700 LSB at ff_hot, code 216" in text
    assert "Over the limit." in text


def test_differences_within_the_limit_pass(monkeypatch, tmp_path):
    monkeypatch.setattr(reading_agreement, "point", lambda config, bench, *rest:
                        {"reading_lsb": -0.01, "input_drop_lsb": 0.0} if bench == "reading" else {"error_lsb": 0.02})
    output = tmp_path / "table.txt"
    monkeypatch.setattr(sys, "argv", ["reading_agreement.py", str(output)])
    assert reading_agreement.main() == 0
    assert "Largest difference -0.0300 LSB" in output.read_text()
