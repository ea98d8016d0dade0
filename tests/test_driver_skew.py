import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import driver_skew  # noqa: E402
import sweep  # noqa: E402


def figures(skew, up=300.0, down=250.0):
    return {"rise_ns": 0.5 + skew, "fall_ns": 0.5, "skew_ns": skew,
            "ron_up_ohm": up, "ron_down_ohm": down, "logic_uw": 1.0}


def test_largest_takes_the_largest_magnitude_in_either_order():
    values = [(0.06, "a"), (-0.08, "b"), (0.02, "c")]
    assert driver_skew.largest(values) == (-0.08, "b")
    assert driver_skew.largest(list(reversed(values))) == (-0.08, "b")
    assert driver_skew.largest([(0.09, "a"), (-0.05, "b")]) == (0.09, "a")
    assert driver_skew.largest([(-0.05, "b"), (0.09, "a")]) == (0.09, "a")


def test_largest_of_nothing_is_none():
    assert driver_skew.largest([]) is None


def test_drift_is_taken_from_the_same_corner_at_27_c_and_1_2_v():
    results = {
        ("ss_cold", 27, 1.2): figures(0.05),
        ("ss_cold", 70, 1.08): figures(0.01),
        ("tt", 27, 1.2): figures(0.0),
        ("tt", 0, 1.32): figures(0.02),
    }
    changes = dict((place, value) for value, place in driver_skew.drifts(results))
    assert abs(changes[("ss_cold", 70, 1.08)] - (-0.04)) < 1e-12
    assert abs(changes[("tt", 0, 1.32)] - 0.02) < 1e-12
    assert changes[("ss_cold", 27, 1.2)] == 0.0


def test_drift_without_its_reference_is_left_out():
    results = {("ss_cold", 27, 1.2): None, ("ss_cold", 0, 1.32): figures(0.1)}
    assert driver_skew.drifts(results) == []


def test_resistance_only_at_the_slow_corner_and_0_c():
    results = {
        ("ss_cold", 0, 1.08): figures(0.0, up=400.0, down=320.0),
        ("ss_cold", 27, 1.08): figures(0.0, up=900.0, down=900.0),
        ("tt", 0, 1.08): figures(0.0, up=800.0, down=800.0),
    }
    assert sorted(value for value, _ in driver_skew.resistances(results)) == [320.0, 400.0]


def test_a_point_without_its_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(driver_skew, "point", lambda *arguments: {"rise_ns": 0.5, "fall_ns": 0.4})
    found, reason = driver_skew.run("signoff/bitrim.toml", ("tt", 27, 1.2), tmp_path)
    assert found is None
    assert "skew_ns" in reason


def test_a_failed_simulation_fails(monkeypatch, tmp_path):
    def fail(*arguments):
        raise sweep.PointError("signoff sim exited with 1")
    monkeypatch.setattr(driver_skew, "point", fail)
    found, reason = driver_skew.run("signoff/bitrim.toml", ("tt", 27, 1.2), tmp_path)
    assert found is None
    assert "exited with 1" in reason


def test_each_point_is_run_at_the_vrefl_given(monkeypatch, tmp_path):
    settings = []
    monkeypatch.setattr(driver_skew, "point", lambda config, bench, corner, out, at: settings.append(at) or figures(0.0))
    driver_skew.run("signoff/bitrim.toml", ("tt", 27, 1.2), tmp_path, 0.3)
    driver_skew.run("signoff/bitrim.toml", ("tt", 27, 1.2), tmp_path)
    assert settings == [("temp=27", "vdd=1.2", "vrefl=0.3"), ("temp=27", "vdd=1.2", "vrefl=0")]
