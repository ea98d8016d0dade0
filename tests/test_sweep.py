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
