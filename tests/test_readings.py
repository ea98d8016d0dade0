from pathlib import Path

import pytest

from bitrim import readings

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


# STREAM WINDOWS

def stream(eff, slots):
    """The modulator's bits after each of its first rising edges, by its register arithmetic."""
    accumulator, bits = 0, [None]  # slot 0 holds the flip-flop's start, not a modulator bit
    for _ in range(slots):
        total = accumulator + eff
        bits.append(total >> 8)
        accumulator = total & 0xFF
    return bits


def test_slots_end_where_the_accumulator_comes_back():
    # 32 slots at code 217 move the accumulator by 32 counts, 46 slots by 2 counts short of a
    # multiple of 256; code 41 comes back within 4 counts after 50 slots (2050 = 8 * 256 + 2).
    assert readings.slots(217, 0) == 46
    assert readings.slots(41, 0) == 50
    # Codes whose stream repeats within 32 slots take exactly 32.
    for code in (40, 96, 128, 136, 216):
        assert readings.slots(code, 0) == 32


def test_slots_are_the_shortest_within_the_spread():
    for code in (1, 33, 41, 113, 129, 143, 217, 223, 255):
        count = readings.slots(code, 0)
        assert count >= readings.SLOTS
        assert min(count * code % 256, -count * code % 256) <= readings.SPREAD
        for shorter in range(readings.SLOTS, count):
            assert min(shorter * code % 256, -shorter * code % 256) > readings.SPREAD


def test_slots_use_the_clamped_code():
    assert readings.slots(128, 1) == readings.slots(129, 0)
    assert readings.slots(250, 15) == readings.slots(255, 0)
    assert readings.slots(10, -16) == 32


def test_window_runs_between_slot_middles():
    assert readings.window(128, 0) == pytest.approx((1.0625e-6, 5.0625e-6))
    assert readings.window(217, 0) == pytest.approx((1.0625e-6, (8.5 + 46) * 125e-9))
    assert readings.window(128, 0, first=2) == pytest.approx((0.3125e-6, 4.3125e-6))


def test_ones_follow_the_carries():
    for eff in (0, 1, 2, 41, 64, 96, 128, 129, 255):
        bits = stream(eff, 300)
        for slots in (1, 7, 8, 39, 40, 256, 300):
            assert readings.ones(eff, slots) == sum(bits[1:slots + 1])


def test_duty_counts_half_slots_at_the_ends():
    # Code 128 gives a one on every even edge: halves of slots 8 and 40, and 15 whole ones.
    assert readings.duty(128, 0) == pytest.approx(0.5)
    # Code 64 gives a one on every fourth edge, slots 8 and 40 among them.
    assert readings.duty(64, 0) == pytest.approx((0.5 + 7 + 0.5) / 32)
    # Code 1 gives its first one on edge 256, outside a 32-slot window.
    assert readings.duty(1, 0, count=32) == 0.0


def test_duty_against_the_register_stream():
    for eff in (33, 41, 113, 129, 143, 217, 223):
        count = readings.slots(eff, 0)
        bits = stream(eff, 8 + count)
        expected = (bits[8] / 2 + sum(bits[9:8 + count]) + bits[8 + count] / 2) / count
        assert readings.duty(eff, 0) == pytest.approx(expected)


def test_duty_moves_with_a_slot_shift():
    # At code 41 the window from slot 8 holds 5 ones and the one from slot 7 holds 5.5, so a
    # window counted one slot early would misread by a sixty-fourth of the rail (4 LSB); at
    # code 33 the same holds for a window one slot late.
    assert readings.duty(41, 0, count=32) == pytest.approx(5 / 32)
    assert readings.duty(41, 0, first=7, count=32) == pytest.approx(5.5 / 32)
    assert readings.duty(33, 0, count=32) == pytest.approx(4.5 / 32)
    assert readings.duty(33, 0, first=9, count=32) == pytest.approx(4 / 32)


def test_duty_uses_the_clamped_code():
    assert readings.duty(250, 15) == readings.duty(255, 0)
    assert readings.duty(10, -16) == 0.0
    assert readings.duty(255, 0) > readings.duty(254, 0)
    assert readings.duty(128, 1) == readings.duty(129, 0)


def test_correction_sign_and_size():
    # Code 129 over 32 slots holds 0.5 of the rail where the code asks 129/256: the average is
    # low by a 256th of the rail, so the correction is negative and a reading adds it back.
    assert readings.correction(129, 0, 0.6, count=32) == pytest.approx(0.6 * (0.5 - 129 / 256))
    assert readings.correction(129, 0, 0.6, count=32) < 0
    assert readings.correction(1, 0, 0.6, count=32) == pytest.approx(-0.6 / 256)
    # Code 217 over its 46 slots holds 39 ones, a little more than 46 * 217 / 256 = 38.99.
    assert readings.duty(217, 0) == pytest.approx(39 / 46)
    assert readings.correction(217, 0, 0.6) == pytest.approx(0.6 * (39 / 46 - 217 / 256))
    assert readings.correction(217, 0, 0.6) > 0
    assert readings.correction(128, 0, 0.6) == pytest.approx(0.0, abs=1e-15)


def test_correction_is_zero_over_whole_repeats():
    # Code 136 repeats every 32 slots, so any 32-slot window holds its exact share of ones.
    for first in (3, 8, 11):
        assert readings.correction(136, 0, 0.6, first=first) == pytest.approx(0.0, abs=1e-15)
    assert readings.correction(41, 0, 0.6, count=256) == pytest.approx(0.0, abs=1e-15)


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


def test_dropped_start_state_fails():
    warning = "Warning : IC on non-existent node - xdut.xret.master, ignored\n"
    with pytest.raises(readings.ReadingError, match="node that the netlist does not have"):
        readings.reading(warning + log("reading_clean.log"), 27)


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

MACRO = """.subckt bitrim vdda vddd vss vrail vrefl clk bit out
* STREAM PATH
xret vddd vss clk bit q qb bitrim_retime
xdrv vrail vrefl vss qb drv bitrim_driver

* BUFFER
xota vdda vss vbp lad out out bitrim_ota
.ends bitrim
"""
CHAIN = """vdda vdda 0 1.2
xdut vdda vddd 0 vrail vrefl clk bit out bitrim
cload out 0 20p
.ic v(xdut.lad)=0.3
"""


def test_stream_path_keeps_the_stream_cells_in_order_and_drops_the_buffer():
    deck = readings.stream_path(MACRO, CHAIN).splitlines()
    cell = deck[:deck.index(".ends bitrim_stream") + 1]
    assert cell == [
        ".subckt bitrim_stream vddd vss vrail vrefl clk bit",
        "xret vddd vss clk bit q qb bitrim_retime",
        "xdrv vrail vrefl vss qb drv bitrim_driver",
        ".ends bitrim_stream",
    ]
    assert "xdut vddd 0 vrail vrefl clk bit bitrim_stream" in deck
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
