from pathlib import Path

import pytest

from bitrim import readings

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


# STREAM WINDOWS

def test_window_is_whole_repeats():
    assert readings.window(41, 0) == pytest.approx(32e-6)
    assert readings.window(136, 0) == pytest.approx(4e-6)
    assert readings.window(128, 0) == pytest.approx(4e-6)
    assert readings.window(96, 0) == pytest.approx(4e-6)


def test_window_uses_the_clamped_code():
    assert readings.window(250, 15) == pytest.approx(32e-6)
    assert readings.window(10, -16) == pytest.approx(4e-6)
    assert readings.window(128, 1) == pytest.approx(32e-6)


# WORST VALUE

def test_worst_keeps_the_sign_in_both_orders():
    assert readings.worst([0.3, -0.5]) == -0.5
    assert readings.worst([-0.5, 0.3]) == -0.5
    assert readings.worst([0.2, 0.7, -0.1]) == 0.7
    assert readings.worst([-0.1, 0.7, 0.2]) == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(readings.ReadingError):
        readings.worst([])


# NGSPICE LOGS

def test_clean_log():
    assert readings.reading(log("reading_clean.log"), 27) == pytest.approx(0.2999792)


def test_wrong_temperature_fails():
    with pytest.raises(readings.ReadingError, match="27 C"):
        readings.reading(log("reading_clean.log").replace("TEMP = 27.0", "TEMP = 70.0"), 27)


def test_stopped_run_fails():
    with pytest.raises(readings.ReadingError):
        readings.reading(log("reading_stopped.log"), 0)


def test_garbled_reading_fails():
    with pytest.raises(readings.ReadingError):
        readings.reading(log("reading_garbled.log"), 27)


def test_missing_reading_fails():
    text = log("reading_clean.log").replace("reading = 2.9997920000e-01\n", "")
    with pytest.raises(readings.ReadingError, match="0 readings"):
        readings.reading(text, 27)


def test_two_readings_fail():
    text = log("reading_clean.log") + "reading = 3.1e-01\n"
    with pytest.raises(readings.ReadingError, match="2 readings"):
        readings.reading(text, 27)


def test_stopped_run_is_recognised():
    assert readings.stopped(log("reading_stopped.log"))
    assert not readings.stopped(log("reading_clean.log"))


# NAMED VALUES

def test_drop_is_read_by_its_own_name():
    text = log("reading_clean.log") + "drop = 2.5e-05\n"
    assert readings.reading(text, 27, "drop") == pytest.approx(2.5e-05)
    assert readings.reading(text, 27) == pytest.approx(0.2999792)


def test_missing_drop_fails():
    with pytest.raises(readings.ReadingError, match="0 drops"):
        readings.reading(log("reading_clean.log"), 27, "drop")


def test_level_clamps_at_both_ends():
    assert readings.level(128, -5) == 123
    assert readings.level(250, 15) == 255
    assert readings.level(10, -16) == 0


# STREAM PATH DECK

MACRO = """.subckt bitrim vdda vddd vss vrail clk bit out
* STREAM PATH
xret vddd vss clk bit q qb bitrim_retime
xdrv vrail vss qb drv bitrim_driver

* BUFFER
xota vdda vss vbp lad out out bitrim_ota
.ends bitrim
"""
CHAIN = """vdda vdda 0 1.2
xdut vdda vddd 0 vrail clk bit out bitrim
cload out 0 20p
.ic v(xdut.lad)=0.3
"""


def test_stream_path_keeps_the_stream_cells_in_order_and_drops_the_buffer():
    deck = readings.stream_path(MACRO, CHAIN).splitlines()
    cell = deck[:deck.index(".ends bitrim_stream") + 1]
    assert cell == [
        ".subckt bitrim_stream vddd vss vrail clk bit",
        "xret vddd vss clk bit q qb bitrim_retime",
        "xdrv vrail vss qb drv bitrim_driver",
        ".ends bitrim_stream",
    ]
    assert "xdut vddd 0 vrail clk bit bitrim_stream" in deck
    assert not any("bitrim_ota" in line or "cload" in line for line in deck)
    assert ".ic v(xdut.lad)=0.3" in deck


def test_stream_path_without_its_headings_fails():
    with pytest.raises(readings.ReadingError):
        readings.stream_path(MACRO.replace("* BUFFER", "* OUTPUT"), CHAIN)
    with pytest.raises(readings.ReadingError):
        readings.stream_path(MACRO.replace("* STREAM PATH", "*"), CHAIN)


def test_stream_path_with_headings_swapped_fails():
    swapped = MACRO.replace("* STREAM PATH", "* TEMP").replace("* BUFFER", "* STREAM PATH").replace("* TEMP", "* BUFFER")
    with pytest.raises(readings.ReadingError):
        readings.stream_path(swapped, CHAIN)


def test_stream_path_needs_the_macro_and_its_load_once():
    with pytest.raises(readings.ReadingError):
        readings.stream_path(MACRO, CHAIN.replace("bit out bitrim", "bit out bitrim_other"))
    with pytest.raises(readings.ReadingError):
        readings.stream_path(MACRO, CHAIN + "cload out 0 20p\n")
