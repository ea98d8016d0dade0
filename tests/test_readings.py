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
