import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import window_mismatch  # noqa: E402

VERDICT = ("row trim_drift, met: 0.2967236 LSB (at least -0.5, at most 0.5) at ss_cold vrefl=0.3, "
           "3sigma of 10 samples; 4 values from 0.0085285 to 0.29672\n")


def sample(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "command.log").write_text(text)


def test_each_sample_gives_its_own_drift(tmp_path):
    sample(tmp_path, "ss_cold_vrefl_0.3_sample_1", "trim_code = 0\ndrift_lsb = 0.2330\nerror_lsb = 0.1\n")
    sample(tmp_path, "ff_hot_vrefl_0.3_sample_2", "drift_lsb = -0.0795\n")
    sample(tmp_path, "ss_cold_vrefl_0.3", "drift_lsb = 9.9\n")
    assert window_mismatch.samples(tmp_path) == {"ss_cold_vrefl_0.3_sample_1": 0.2330,
                                                 "ff_hot_vrefl_0.3_sample_2": -0.0795}


def test_a_sample_without_one_drift_fails(tmp_path):
    sample(tmp_path, "tt_sample_1", "drift_lsb = 0.1\ndrift_lsb = 0.2\n")
    with pytest.raises(window_mismatch.MismatchError, match="2 drift_lsb"):
        window_mismatch.samples(tmp_path)


def test_no_sample_fails(tmp_path):
    with pytest.raises(window_mismatch.MismatchError, match="no mismatch sample"):
        window_mismatch.samples(tmp_path)


def test_signoffs_verdict_is_read_once():
    verdict, value, rest = window_mismatch.statistic("other line\n" + VERDICT)
    assert (verdict, value) == ("met", 0.2967236)
    assert rest.startswith("LSB (at least")
    missed = window_mismatch.statistic(VERDICT.replace("met:", "missed:"))
    assert missed[0] == "missed"
    with pytest.raises(window_mismatch.MismatchError, match="found 0"):
        window_mismatch.statistic("row trim_error, met: 0.1 LSB\n")
    with pytest.raises(window_mismatch.MismatchError, match="found 2"):
        window_mismatch.statistic(VERDICT + VERDICT)


def test_worst_edge_drift_keeps_its_sign():
    text = "Worst skew -0.1643 ns at sf 0 C 1.08 V (budget 0.1 ns).\nWorst drift -0.1039 ns at ss_cold 70 C 1.08 V (budget 0.05 ns).\n"
    assert window_mismatch.worst_edge_drift(text) == (-0.1039, "ss_cold 70 C 1.08 V")
    with pytest.raises(window_mismatch.MismatchError):
        window_mismatch.worst_edge_drift("Worst skew -0.1643 ns at sf 0 C 1.08 V (budget 0.1 ns).\n")


def test_each_term_at_its_limit_in_volts():
    assert window_mismatch.term_volts("offset_drift", 2.5) == pytest.approx(107.5e-6)
    assert window_mismatch.term_volts("input_current", 5.0) == pytest.approx(86e-6)
    assert window_mismatch.term_volts("psrr", 66.0) == pytest.approx(60.14e-6, rel=1e-3)
    assert window_mismatch.term_volts("psrr", 72.0) < window_mismatch.term_volts("psrr", 66.0)
    # 0.05 ns on each of code 128's 128 pulses in a 32 us period of a 0.3 V swing
    assert window_mismatch.term_volts("edge_drift", 0.05) == pytest.approx(60e-6)
