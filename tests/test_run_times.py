import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import run_times  # noqa: E402

T0 = 1_800_000_000


def make_run(spec, bench, run, start, end, log="done\n", name="run.log"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / f"{name}.cmd").write_text("ngspice -b run.sp\n")
    (folder / name).write_text(log)
    os.utime(folder / f"{name}.cmd", (T0 + start, T0 + start))
    os.utime(folder / name, (T0 + end, T0 + end))


def test_known_runs(tmp_path):
    make_run(tmp_path, "step", "ss_cold", 0, 600, "chain_us = 336\n")
    make_run(tmp_path, "ripple", "tt_code_33", 10, 310, "chain_us = 128\n")
    make_run(tmp_path, "trim", "tt_sample_1", 20, 120, name="command.log")
    lines = run_times.summary(run_times.runs(tmp_path))
    text = "\n".join(lines)
    assert "summed run time 1000 s, wall time 600 s" in text
    assert "longest run 600 s (step ss_cold)" in text
    assert "chain decks: 1.94 s of run time a simulated microsecond over 2 runs and 464 us" in text
    assert any(line.split()[:3] == ["ripple", "1", "300"] for line in lines)


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path, "a", "first", 0, 50)
    make_run(tmp_path, "b", "second", 0, 70)
    assert "longest run 70 s (b second)" in "\n".join(run_times.summary(run_times.runs(tmp_path)))
    other = tmp_path / "other"
    make_run(other, "a", "first", 0, 70)
    make_run(other, "b", "second", 0, 50)
    assert "longest run 70 s (a first)" in "\n".join(run_times.summary(run_times.runs(other)))


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "dc", "tt", 0, 10)
    (tmp_path / "dc" / "tt" / "run.log").unlink()
    with pytest.raises(run_times.TimeError, match="no run.log"):
        run_times.runs(tmp_path)


def test_garbled_chain_time_fails(tmp_path):
    make_run(tmp_path, "dc", "tt", 0, 10, "chain_us = nan\n")
    with pytest.raises(run_times.TimeError, match="chain_us = nan"):
        run_times.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.TimeError, match="no runs"):
        run_times.runs(tmp_path)


def test_missing_command_log_fails(tmp_path):
    make_run(tmp_path, "trim", "tt", 0, 10, name="command.log")
    (tmp_path / "trim" / "tt" / "command.log").unlink()
    with pytest.raises(run_times.TimeError, match="no command.log"):
        run_times.runs(tmp_path)
