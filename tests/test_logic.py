import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import logic  # noqa: E402

LOG = """\
cases = 59
checked = 15340
failures = 0
/work/main/rtl/tb/bitrim_modulator_tb.sv:71: $finish called at 92050 (1s)
"""

MISSED = """\
miss: code 0 trim -16 gain 0 fine 0, first at clock 16, bit 1 where the model gives 0
miss: code 0 trim -16 gain 0 fine 0, 16 of 260 clocks
cases = 59
checked = 15340
failures = 16
"""


def test_known_answer_log():
    assert logic.count(LOG, "failures") == 0
    assert logic.count(LOG, "checked") == 15340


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
    logic.write_streams(path, [(128, 0, 0, 0), (0, -16, 0, 0), (0, 0, -64, 0), (16, 0, 0, 8)], 70)
    lines = path.read_text().splitlines()
    assert lines[0] == "128 0 0 0 70"
    assert lines[1].split() == ["0", "1"] * 32
    assert lines[2].split() == ["0", "1"] * 3
    assert lines[3] == "0 -16 0 0 70"
    assert set(" ".join(lines[4:6]).split()) == {"0"}

    def ones(first):
        bits = " ".join(lines[first:first + 2]).split()
        return [clock for clock, bit in enumerate(bits, 1) if bit == "1"]

    # Gain -64 at code 0 adds 8 counts, a one every 32 clocks, and fine 8 is half a count, which
    # takes code 16 up to 17.
    assert lines[6] == "0 0 -64 0 70" and ones(7) == [32, 64]
    assert lines[9] == "16 0 0 8 70" and ones(10) == [16, 31, 46, 61]


def test_cases_reach_every_gain_and_fine_corner():
    gains = {gain for _, _, gain, _ in logic.CASES}
    assert {-64, 63} <= gains and any(gain < 0 and gain % 2 for gain in gains)
    assert {0, 8, 15} <= {fine for *_, fine in logic.CASES}

    terms = [gain * (code - 128) + 64 * fine for code, _, gain, fine in logic.CASES]
    halfway = [term for term in terms if term % 1024 == 512]
    assert min(halfway) < 0 < max(halfway)

    # A clamp reached through the gain term: code plus trim within 0 to 255 and the sum outside.
    sums = [code + trim_word + ((term + 512) >> 10)
            for (code, trim_word, _, _), term in zip(logic.CASES, terms) if 0 <= code + trim_word <= 255]
    assert min(sums) < 0 and max(sums) > 255

    plain = [case for case in logic.CASES if case[2:] == (0, 0)]
    assert len(plain) == len(logic.ENDS + logic.MIDDLE)


def test_a_failed_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, 1, "", "syntax error"))
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate(tmp_path, logic.STREAM_TOP)
