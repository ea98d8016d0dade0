import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import logic  # noqa: E402

LOG = """\
cases = 35
checked = 9100
failures = 0
/work/main/rtl/tb/bitrim_modulator_tb.sv:71: $finish called at 92050 (1s)
"""

MISSED = """\
miss: code 0 trim -16, first at clock 16, bit 1 where the model gives 0
miss: code 0 trim -16, 16 of 260 clocks
cases = 35
checked = 9100
failures = 16
"""


def test_known_answer_log():
    assert logic.count(LOG, "failures") == 0
    assert logic.count(LOG, "checked") == 9100


def test_a_non_zero_count_is_read():
    assert logic.count(MISSED, "failures") == 16


def test_a_missing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.count(LOG, "unknown_outputs")


def test_a_doubled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.count(LOG + "failures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1", "failures: 0", "failures = x"])
def test_a_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.count(LOG.replace("failures = 0", line), "failures")


def test_streams_file_holds_the_model_bits(tmp_path):
    path = tmp_path / "streams.txt"
    logic.write_streams(path, [(128, 0), (0, -16)], 70)
    lines = path.read_text().splitlines()
    assert lines[0] == "128 0 70"
    assert lines[1].split() == ["0", "1"] * 32
    assert lines[2].split() == ["0", "1"] * 3
    assert lines[3] == "0 -16 70"
    assert set(" ".join(lines[4:]).split()) == {"0"}


def test_a_failed_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, 1, "", "syntax error"))
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate(tmp_path, logic.STREAM_TOP)
