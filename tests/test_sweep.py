import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import sweep  # noqa: E402

OUTPUT = """signoff sim, bench ota_loop
ota_loop tt vin=0.075: offset_mv=-0.065247, gain_db=46.972, pm_deg=87.132, ugf_hz=1.1247e+05
ota_loop ss_cold vin=0.075: offset_mv=0.1, gain_db=54.0, pm_deg=70.5
Not a sign-off.
"""


def test_figures_of_one_corner():
    found = sweep.figures(OUTPUT, "ota_loop", "tt")
    assert found == {"offset_mv": -0.065247, "gain_db": 46.972, "pm_deg": 87.132, "ugf_hz": 1.1247e5}
    assert sweep.figures(OUTPUT, "ota_loop", "ss_cold")["gain_db"] == 54.0


def test_figures_without_settings():
    assert sweep.figures("driver_edges sf: skew_ns=-0.017475, logic_uw=0.797\n", "driver_edges", "sf") == \
        {"skew_ns": -0.017475, "logic_uw": 0.797}


def test_corner_name_is_matched_whole():
    with pytest.raises(sweep.PointError, match="found 0"):
        sweep.figures(OUTPUT, "ota_loop", "ss")


def test_missing_line_fails():
    with pytest.raises(sweep.PointError, match="found 0"):
        sweep.figures(OUTPUT, "ota_loop", "ff_hot")


def test_two_lines_fail():
    with pytest.raises(sweep.PointError, match="found 2"):
        sweep.figures(OUTPUT + OUTPUT, "ota_loop", "tt")


def test_garbled_figure_fails():
    with pytest.raises(sweep.PointError, match="cannot read"):
        sweep.figures("ota_loop tt: gain_db=4x6.9\n", "ota_loop", "tt")
    with pytest.raises(sweep.PointError, match="no figure"):
        sweep.figures("ota_loop tt: \n", "ota_loop", "tt")


MISSED = """driver_edges ss_cold temp=0.0 vdd=1.32 vrefl=0.0: skew_ns=0.10828, ron_up_ohm=347.86
row edge_skew_window, missed: 0.1082751 ns (at least -0.1, at most 0.1) at ss_cold temp=0.0 vdd=1.32 vrefl=0.0
Not a sign-off. Configured netlists; runs in build/x/spec
"""


def test_a_point_that_only_misses_a_row_keeps_its_figures():
    assert sweep.rows_missed_only(MISSED, "driver_edges", "ss_cold")
    assert sweep.figures(MISSED, "driver_edges", "ss_cold")["skew_ns"] == 0.10828


def test_a_failure_that_is_not_a_missed_row_stands():
    assert not sweep.rows_missed_only(MISSED + "error: the transient stopped at 1e-7 s\n", "driver_edges", "ss_cold")
    assert not sweep.rows_missed_only(MISSED.replace("missed", "met"), "driver_edges", "ss_cold")
    assert not sweep.rows_missed_only("\n".join(MISSED.splitlines()[1:]), "driver_edges", "ss_cold")
    assert not sweep.rows_missed_only(MISSED, "driver_edges", "tt")


# SHORTENED RESULT LINES

SHORTENED = "model tt vrefl=0.3: inl_lsb=0.0913, trim_code=0 and 2 more\n"
LOGGED = "model: reading buffer\ninl_lsb = 0.0913\ntrim_code = 0\ngain_code = -3\nagreement_lsb = 0.0664\n"


def bench_log(folder, text, run="tt_vrefl_0.3"):
    log = folder / "spec" / "model" / run / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_shortened_line_reads_the_rest_from_the_log(tmp_path):
    bench_log(tmp_path, LOGGED)
    found = sweep.figures(SHORTENED, "model", "tt", tmp_path)
    assert found == {"inl_lsb": 0.0913, "trim_code": 0.0, "gain_code": -3.0, "agreement_lsb": 0.0664}


@pytest.mark.parametrize("text", [
    LOGGED.replace("inl_lsb = 0.0913", "inl_lsb = 0.0931"),
    LOGGED.replace("gain_code = -3\n", ""),
    LOGGED + "extra_lsb = 1\n",
    LOGGED + "gain_code = -3\n",
])
def test_log_that_does_not_match_its_line_fails(tmp_path, text):
    bench_log(tmp_path, text)
    with pytest.raises(sweep.PointError):
        sweep.figures(SHORTENED, "model", "tt", tmp_path)


def test_shortened_line_without_its_log_fails(tmp_path):
    with pytest.raises(sweep.PointError, match="no run folder"):
        sweep.figures(SHORTENED, "model", "tt")
    with pytest.raises(sweep.PointError, match="found 0"):
        sweep.figures(SHORTENED, "model", "tt", tmp_path)
    bench_log(tmp_path, LOGGED)
    bench_log(tmp_path, LOGGED, "tt_vrefl_0")
    with pytest.raises(sweep.PointError, match="found 2"):
        sweep.figures(SHORTENED, "model", "tt", tmp_path)
