import re
from pathlib import Path

import pytest

from bitrim import trim

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS

def test_normal_part():
    assert trim.trim_word(read("trim_normal.txt")) == -3


def test_part_reading_low():
    assert trim.trim_word(read("trim_negative.txt")) == 6


def test_error_in_lsb():
    assert trim.error_lsb(0.3 + 2 * 0.6 / 256, 128, 0.6) == pytest.approx(2.0)
    assert trim.error_lsb(0.3 - 0.6 / 256, 128, 0.6) == pytest.approx(-1.0)


# REJECTED PARTS

def test_doubled_step():
    with pytest.raises(trim.TrimError, match=r"^line 4: trim 8 moves code 128 by \+16.000 counts, not \+8$"):
        trim.trim_word(read("trim_doubled_step.txt"))


def test_flipped_sign():
    with pytest.raises(trim.TrimError, match=r"^line 4: trim 8 moves code 128 the wrong way \(-8.000 counts"):
        trim.trim_word(read("trim_flipped_sign.txt"))


def test_out_of_range():
    text = "rail volts=0.6\nreading code=128 trim=0 volts=0.25\nreading code=128 trim=8 volts=0.26875\n"
    with pytest.raises(trim.TrimError, match="outside"):
        trim.trim_word(text)


# GARBLED INPUT

def test_garbled_number():
    with pytest.raises(trim.TrimError, match="line 2"):
        trim.trim_word(read("trim_garbled.txt"))


def test_missing_reading():
    with pytest.raises(trim.TrimError, match="trim 8"):
        trim.trim_word(read("trim_missing.txt"))


@pytest.mark.parametrize("text", [
    "",
    "reading code=128 trim=0 volts=0.3\nreading code=128 trim=8 volts=0.31875\n",
    "rail volts=0.6\nreading code=128 trim=0\n",
    "rail volts=0.6\nreadng code=128 trim=0 volts=0.3\n",
    "rail volts=0.6\nreading code=128 trim=0 volts=nan\nreading code=128 trim=8 volts=0.31875\n",
    "rail volts=0.6\nreading code=128 trim=0 volts=0.3\nreading code=128 trim=0 volts=0.3\n",
    "rail volts=0.6\nreading code=128 trim=0.5 volts=0.3\n",
])
def test_unreadable(text):
    with pytest.raises(trim.TrimError):
        trim.trim_word(text)


def test_command_fails_on_garbled_file(capsys):
    assert trim.main([str(CASES / "trim_garbled.txt")]) == 1
    assert "line 2: volts '0.30O969'" in capsys.readouterr().err


# REFUSED FILES
# Each file, the line its refusal must name, and a word of the reason.
REFUSED = [
    ("trim_second_rail.txt", 5, "second rail"),
    ("trim_repeated_rail.txt", 3, "second rail"),
    ("trim_repeated_reading.txt", 5, "read again"),
    ("trim_repeated_field.txt", 3, "given twice"),
    ("trim_code_above_range.txt", 5, "code 300 is outside 0 to 255"),
    ("trim_code_below_range.txt", 3, "code -1 is outside 0 to 255"),
    ("trim_code_fraction.txt", 5, "not a whole number"),
    ("trim_code_underscore.txt", 3, "not a whole number"),
    ("trim_trim_outside_range.txt", 5, "trim 16 is outside -16 to 15"),
    ("trim_trim_below_range.txt", 5, "trim -17 is outside -16 to 15"),
    ("trim_trim_fraction.txt", 3, "not a whole number"),
    ("trim_unknown_keyword.txt", 4, "unknown keyword 'readng'"),
    ("trim_missing_field.txt", 4, "no volts"),
    ("trim_extra_field.txt", 4, "no field 'temp'"),
    ("trim_bare_value.txt", 2, "name=value"),
    ("trim_empty_value.txt", 3, "name=value"),
    ("trim_spaced_field.txt", 4, "name=value"),
    ("trim_garbled.txt", 2, "not a decimal number"),
    ("trim_nan_reading.txt", 3, "not a decimal number"),
    ("trim_infinite_reading.txt", 4, "not a decimal number"),
    ("trim_overflow_reading.txt", 4, "not finite"),
    ("trim_zero_rail.txt", 2, "not above zero"),
    ("trim_negative_rail.txt", 2, "not above zero"),
    ("trim_infinite_rail.txt", 2, "not a decimal number"),
    ("trim_no_rail.txt", 3, "without a rail line"),
    ("trim_comments_only.txt", 3, "without a rail line"),
    ("trim_empty.txt", 1, "without a rail line"),
    ("trim_missing.txt", 2, "without a reading at code 128 trim 8"),

    # The linear part moves exactly one LSB a code, so a faulty probe moves by the codes it reached.
    ("trim_gain_trim8_doubled.txt", 4, "trim 8 moves code 128 by +16.000 counts, not +8"),
    ("trim_gain_trim8_halved.txt", 4, "trim 8 moves code 128 by +4.000 counts, not +8"),
    ("trim_gain_trim8_flipped.txt", 4, "trim 8 moves code 128 the wrong way (-8.000 counts, not +8)"),
    ("trim_gain_code32_doubled.txt", 6, "gain 32 moves code 32 by -6.000 counts, not -3"),
    ("trim_gain_code32_halved.txt", 6, "gain 32 moves code 32 by -1.500 counts, not -3"),
    ("trim_gain_code32_flipped.txt", 6, "gain 32 moves code 32 the wrong way (+3.000 counts, not -3)"),
    ("trim_gain_code224_doubled.txt", 8, "gain 32 moves code 224 by +6.000 counts, not +3"),
    ("trim_gain_code224_halved.txt", 8, "gain 32 moves code 224 by +1.500 counts, not +3"),
    ("trim_gain_code224_flipped.txt", 8, "gain 32 moves code 224 the wrong way (-3.000 counts, not +3)"),

    # Target lines and the gain and fine words
    ("trim_gain_target_garbled.txt", 3, "high '0.6x' is not a decimal number"),
    ("trim_gain_target_twice.txt", 9, "a second target line, after the one on line 3"),
    ("trim_gain_target_reversed.txt", 3, "target low 0.6 V is not below high 0 V"),
    ("trim_gain_target_flat.txt", 3, "target low 0.3 V is not below high 0.3 V"),
    ("trim_gain_target_missing_high.txt", 3, "the target has no high"),
    ("trim_gain_target_overflow.txt", 3, "high '1e999' is not finite"),
    ("trim_gain_target_nan.txt", 3, "low 'nan' is not a decimal number"),
    ("trim_gain_gain_above.txt", 6, "gain 64 is outside -64 to 63"),
    ("trim_gain_gain_below.txt", 8, "gain -65 is outside -64 to 63"),
    ("trim_gain_gain_fraction.txt", 6, "gain '32.0' is not a whole number"),
    ("trim_gain_fine_above.txt", 6, "fine 16 is outside 0 to 15"),
    ("trim_gain_fine_below.txt", 6, "fine -1 is outside 0 to 15"),
    ("trim_gain_fine_fraction.txt", 3, "fine '1.5' is not a whole number"),
    ("trim_gain_missing_probe.txt", 8, "without a reading at code 224 trim 0 gain 32"),
    ("trim_gain_missing_base.txt", 8, "without a reading at code 32 trim 0"),
    ("trim_gain_repeated.txt", 7, "code 32 trim 0 is read again, after line 5"),
    ("trim_gain_repeated_probe.txt", 7, "code 32 trim 0 gain 32 is read again, after line 3"),
]


def named_once(message, line):
    return re.findall(r"line \d+:", message) == [f"line {line}:"] and message.startswith(f"line {line}: ")


@pytest.mark.parametrize("routine", [trim.trim_word, trim.trim_words])
@pytest.mark.parametrize("name, line, reason", REFUSED)
def test_refused_file(name, line, reason, routine):
    with pytest.raises(trim.TrimError) as refusal:
        routine(read(name))
    assert named_once(str(refusal.value), line), str(refusal.value)
    assert reason in str(refusal.value)


@pytest.mark.parametrize("name, line, reason", [*REFUSED, ("trim_not_text.txt", 3, "byte 0xb5 is not text")])
def test_command_refuses_file(name, line, reason, capsys):
    assert trim.main([str(CASES / name)]) == 1
    message = capsys.readouterr().err.strip().removeprefix("trim: ")
    assert named_once(message, line), message
    assert reason in message


def test_refusal_follows_its_line():
    # The same refused statement moved down the file names its new line.
    text = read("trim_second_rail.txt").replace("rail volts=0.56\n", "")
    text = text.replace("rail volts=0.6\n", "rail volts=0.6\n# tester comment\n\nrail volts=0.6\n")
    with pytest.raises(trim.TrimError, match=r"^line 5: a second rail line, after the one on line 2$"):
        trim.trim_word(text)


def test_every_case_file_is_tested():
    named = {name for name, _, _ in REFUSED} | {name for name, _, _, _ in WINDOW_REFUSED} | {
        "trim_not_text.txt", "trim_normal.txt", "trim_negative.txt", "trim_doubled_step.txt",
        "trim_flipped_sign.txt", "trim_vrefl_zero.txt"}
    named |= set(KNOWN) | {name for name, _, _ in OUT_OF_REACH}
    assert {path.name for path in CASES.glob("trim_*.txt")} == named


def test_windows_line_ends():
    assert trim.trim_word(read("trim_normal.txt").replace("\n", "\r\n")) == -3
    with pytest.raises(trim.TrimError, match="^line 5: "):
        trim.trim_word(read("trim_second_rail.txt").replace("\n", "\r\n"))


def test_fields_in_any_order():
    text = "rail volts=0.6\nreading volts=0.307969 trim=0 code=128\nreading trim=+8 code=128 volts=3.26719e-1\n"
    assert trim.trim_word(text) == -3


def test_range_ends_are_taken():
    ends = ("reading code=0 trim=-16 volts=0\nreading code=255 trim=15 volts=0.6\n"
            "reading code=0 trim=0 gain=-64 volts=0\n"
            "reading code=255 trim=0 gain=63 fine=15 volts=0.6\n")
    assert trim.trim_word(read("trim_normal.txt") + ends) == -3


def test_command_prints_word(capsys):
    assert trim.main([str(CASES / "trim_normal.txt")]) == 0
    assert capsys.readouterr().out.strip() == "trim=-3 fine=0 gain=0"


# SECOND REFERENCE RAIL
# A 0.3 V window below a 0.6 V rail has an LSB of 1.171875 mV and puts code 128 at 0.45 V.

WINDOW_LSB = 0.3 / 256


def test_window_part():
    assert trim.trim_word(read("trim_vrefl_normal.txt"), 0.3) == -3


def test_error_in_window_lsb():
    assert trim.error_lsb(0.45 + 2 * WINDOW_LSB, 128, 0.6, 0.3) == pytest.approx(2.0)
    assert trim.error_lsb(0.3 - WINDOW_LSB, 0, 0.6, 0.3) == pytest.approx(-1.0)
    assert trim.error_lsb(0.6 - 3 * WINDOW_LSB, 253, 0.6, vrefl=0.3) == pytest.approx(0.0)


def test_stated_zero_reads_as_none():
    assert trim.trim_word(read("trim_vrefl_zero.txt")) == -3
    assert trim.trim_word(read("trim_vrefl_zero.txt"), 0.0) == -3


def test_parse_hands_back_the_window():
    found = trim.parse(read("trim_vrefl_normal.txt"))
    assert (found.rail, found.vrefl, found.vrefl_line) == (0.6, 0.3, 3)
    assert found.volts == {(128, 0, 0, 0): 0.453984, (128, 8, 0, 0): 0.463359}
    assert found.lines == {(128, 0, 0, 0): 4, (128, 8, 0, 0): 5}
    assert (found.target, found.target_line, found.end) == ((0.3, 0.6), None, 5)
    assert trim.parse(read("trim_normal.txt")).vrefl_line is None


# The readings are judged in the window they were read in: at 0.2992 V code 128 reads 3.73 LSB
# high, not the 3.40 LSB it would against the target's window.
@pytest.mark.parametrize("stated, target, word", [("0.3008", 0.3, -3), ("0.2992", 0.3, -4), ("0.3", 0.2995, -3)])
def test_vrefl_read_near_the_target(stated, target, word):
    text = read("trim_vrefl_normal.txt").replace("vrefl volts=0.3", f"vrefl volts={stated}")
    assert trim.trim_word(text, target) == word


def test_vrefl_read_just_below_zero():
    text = read("trim_normal.txt") + "vrefl volts=-0.0004\n"
    assert trim.trim_word(text) == -3


def test_vrefl_past_the_tolerance():
    with pytest.raises(trim.TrimError, match=r"^line 3: vrefl 0.3 V is more than 1 mV from the target's 0.2985 V$"):
        trim.trim_word(read("trim_vrefl_normal.txt"), 0.2985)


@pytest.mark.parametrize("target", [-0.01, 0.35, float("nan")])
def test_target_outside_range(target):
    with pytest.raises(trim.TrimError, match="target's vrefl"):
        trim.trim_word(read("trim_vrefl_normal.txt"), target)


# Each file, the target's vrefl, the line its refusal must name, and a word of the reason.
WINDOW_REFUSED = [
    ("trim_vrefl_doubled_step.txt", 0.3, 5, "trim 8 moves code 128 by +16.000 counts, not +8"),
    ("trim_vrefl_halved_step.txt", 0.3, 5, "trim 8 moves code 128 by +4.000 counts, not +8"),
    ("trim_vrefl_flipped_sign.txt", 0.3, 5, "trim 8 moves code 128 the wrong way (-8.000 counts, not +8)"),
    ("trim_vrefl_missing.txt", 0.3, 4, "without a vrefl line"),
    ("trim_vrefl_repeated.txt", 0.3, 5, "a second vrefl line, after the one on line 3"),
    ("trim_vrefl_second.txt", 0.3, 6, "a second vrefl line, after the one on line 3"),
    ("trim_vrefl_garbled.txt", 0.3, 3, "volts '0.3x' is not a decimal number"),
    ("trim_vrefl_nan.txt", 0.3, 4, "volts 'nan' is not a decimal number"),
    ("trim_vrefl_overflow.txt", 0.3, 3, "not finite"),
    ("trim_vrefl_above_range.txt", 0.3, 3, "vrefl 0.35 V is outside 0 to 0.3 V"),
    ("trim_vrefl_below_range.txt", 0.3, 5, "vrefl -0.05 V is outside 0 to 0.3 V"),
    ("trim_vrefl_above_rail.txt", 0.3, 2, "not below the rail 0.25 V on line 5"),
    ("trim_vrefl_zero.txt", 0.3, 3, "vrefl 0 V is more than 1 mV from the target's 0.3 V"),
    ("trim_vrefl_normal.txt", 0.0, 3, "vrefl 0.3 V is more than 1 mV from the target's 0 V"),
]


def refused_as(message, line, reason):
    named = named_once(message, line) if line else re.search(r"line \d+", message) is None
    return named and reason in message


@pytest.mark.parametrize("name, target, line, reason", WINDOW_REFUSED)
def test_window_refused_file(name, target, line, reason):
    with pytest.raises(trim.TrimError) as refusal:
        trim.trim_word(read(name), target)
    assert refused_as(str(refusal.value), line, reason), str(refusal.value)


@pytest.mark.parametrize("name, target, line, reason", WINDOW_REFUSED)
def test_command_refuses_window_file(name, target, line, reason, capsys):
    assert trim.main(["--vrefl", str(target), str(CASES / name)]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("trim: ")
    assert refused_as(message.removeprefix("trim: "), line, reason), message


@pytest.mark.parametrize("arguments", [
    ["--vrefl", "0.3", "trim_vrefl_normal.txt"],
    ["trim_vrefl_normal.txt", "--vrefl", "0.3"],
])
def test_command_prints_window_word(arguments, capsys):
    arguments = [str(CASES / word) if word.endswith(".txt") else word for word in arguments]
    assert trim.main(arguments) == 0
    assert capsys.readouterr().out.strip() == "trim=-3 fine=0 gain=0"


@pytest.mark.parametrize("arguments", [
    [],
    ["--vrefl"],
    ["--vrefl", "0.3"],
    ["--vrefl", "0.3x", "readings.txt"],
    ["--vrefl", "nan", "readings.txt"],
    ["--vrefl=0.3", "readings.txt"],
    ["--vrefl", "0.3", "--vrefl", "0.3", "readings.txt"],
    ["readings.txt", "more.txt"],
])
def test_command_usage(arguments, capsys):
    assert trim.main(arguments) == 2
    assert capsys.readouterr().err.startswith("usage: python3 -m bitrim.trim [--vrefl VOLTS] READINGS")


# TRIM, FINE AND GAIN
# The parts come from trim_gain_cases.py, and each answer is that script's plain-loop search over
# every word, which is written apart from the routine's own.
# Each file, the target's vrefl, the three words with the predicted error and its code, and the
# offset trim alone.
KNOWN = {
    "trim_gain_normal.txt": (0.0, (-4, 9, -11, 0.517656, 133), -3),
    "trim_gain_window.txt": (0.3, (-4, 9, -11, 0.517656, 133), -3),
    # The rail is 1.5% high, so the part sits 1.92 LSB high at code 128 and wants a gain near
    # -1024 * 0.015 / 1.015 = -15.1.
    "trim_gain_odd.txt": (0.0, (-2, 2, -15, 0.520000, 170), -2),
    "trim_gain_halfway.txt": (0.0, (0, 14, 26, -0.525000, 113), 1),
}


@pytest.mark.parametrize("name", KNOWN)
def test_known_words(name):
    vrefl, (trim_word, fine, gain, error, code), _ = KNOWN[name]
    words = trim.trim_words(read(name), vrefl)
    assert (words.trim, words.fine, words.gain, words.predicted_code) == (trim_word, fine, gain, code)
    assert words.predicted_lsb == pytest.approx(error, abs=1e-5)


# The offset trim comes from the code-128 readings alone: the normal part sits 3.4 + 0.3 - 0.2 =
# 3.5 LSB high on a 1.01 LSB step, and the halfway part 0.9 LSB low on a 0.975 LSB step.
@pytest.mark.parametrize("name", KNOWN)
def test_offset_trim_beside_the_words(name):
    vrefl, _, word = KNOWN[name]
    assert trim.trim_word(read(name), vrefl) == word


def half_even(code, trim_word, gain=0, fine=0):
    return min(max(code + trim_word + round((gain * (code - trim.PIVOT) + 64 * fine) / 1024), 0), 255)


# Gain 26 puts code 32 exactly half way with fine 15 (-1.5 counts) and code 192 with fine 14
# (+2.5 counts). The modulator takes both up, which leaves fine 14 and fine 15 tied at 0.525 LSB,
# and the tie goes to fine 14. Rounded half to even, fine 15 leaves 0.500 LSB and fine 14 0.550 LSB.
def test_halfway_part_follows_the_modulator(monkeypatch):
    assert (trim.effective(32, 0, 26, 15), trim.effective(192, 0, 26, 14)) == (31, 195)
    assert (half_even(32, 0, 26, 15), half_even(192, 0, 26, 14)) == (30, 194)
    assert trim.trim_words(read("trim_gain_halfway.txt"))[:3] == (0, 14, 26)
    monkeypatch.setattr(trim, "effective", half_even)
    assert trim.trim_words(read("trim_gain_halfway.txt"))[:3] == (0, 15, 26)


def test_gain_probe_steps():
    assert trim.effective(32, 0, 32, 0) - 32 == -3
    assert trim.effective(224, 0, 32, 0) - 224 == 3


# Each file, the line its refusal must name, and the best figure. The steep target is 9.1% steeper
# than the part and gain reaches 6.25%, so about 2.2 LSB is left at each end before rounding. The
# 3 LSB tent stands 2.25 LSB above the chord at code 128, and half of that is left at best.
OUT_OF_REACH = [
    ("trim_gain_steep_target.txt", 3, "the best words leave -2.545 LSB at code 32"),
    ("trim_gain_tent.txt", 8, "the best words leave -1.203 LSB at code 224"),
]


@pytest.mark.parametrize("name, line, reason", OUT_OF_REACH)
def test_target_out_of_reach(name, line, reason):
    with pytest.raises(trim.TrimError) as refusal:
        trim.trim_words(read(name))
    assert named_once(str(refusal.value), line), str(refusal.value)
    assert "out of reach" in str(refusal.value) and reason in str(refusal.value)


# The steep target puts code 128 11.6 LSB low on a 1.09 LSB step, and the tent 3 LSB high.
@pytest.mark.parametrize("name, word", [("trim_gain_steep_target.txt", -11), ("trim_gain_tent.txt", -3)])
def test_offset_trim_of_a_part_out_of_reach(name, word):
    assert trim.trim_word(read(name)) == word


def test_without_gain_readings():
    # 3.4 LSB high and 5.6 LSB low on a one LSB step each leave 0.4 LSB at code 128.
    assert trim.trim_words(read("trim_normal.txt")) == pytest.approx((-3, 0, 0, 0.4, 128), abs=1e-3)
    assert trim.trim_words(read("trim_negative.txt")) == pytest.approx((6, 0, 0, 0.4, 128), abs=1e-3)


def test_stated_default_target():
    stated = "rail volts=0.6\ntarget low=0 high=0.6\n"
    text = read("trim_gain_normal.txt").replace("rail volts=0.6\n", stated)
    assert trim.trim_words(text) == trim.trim_words(read("trim_gain_normal.txt"))
    assert trim.parse(text).target_line == 3


def test_command_prints_three_words(capsys):
    assert trim.main([str(CASES / "trim_gain_normal.txt")]) == 0
    assert capsys.readouterr().out.strip() == "trim=-4 fine=9 gain=-11"


# PREDICTION
# An exactly linear part, one LSB a millivolt, offset by some LSB. Every word moves each code by
# whole counts, so no word gets closer than the offset's distance to a whole number, and gain 0
# with the nearest shift gets exactly there at every code. Fine 8 to 15 add one count at gain 0
# (64 * 8 + 512 = 1024), so a shift up by one is fine 8 at trim 0 rather than trim 1. Ties go to
# the smaller |trim|, then the smaller fine, and the error is named at the lowest code.
PRODUCTION = [(128, 0, 0, 0), (128, 8, 0, 0), (32, 0, 0, 0), (32, 0, 32, 0),
              (224, 0, 0, 0), (224, 0, 32, 0)]


def linear_part(offset):
    readings = [f"reading code={code} trim={word} gain={gain} fine={fine} "
                f"volts={(trim.effective(code, word, gain, fine) + offset) / 1000:.6f}"
                for code, word, gain, fine in PRODUCTION]
    return "\n".join(["rail volts=0.256", *readings])


@pytest.mark.parametrize("offset, word, fine, error", [
    (0, 0, 0, 0), (0.25, 0, 0, 0.25), (0.5, 0, 0, 0.5), (0.75, -1, 0, -0.25), (-0.5, 0, 0, -0.5),
    (-1.4, 0, 8, -0.4), (-2.4, 1, 8, -0.4)])
def test_linear_part_is_left_with_its_quantisation(offset, word, fine, error):
    assert trim.trim_words(linear_part(offset)) == pytest.approx((word, fine, 0, error, 32), abs=1e-9)


# WRITER

def test_written_readings_parse_back():
    volts = {key: 0.3 + 0.001 * number for number, key in enumerate(trim.PRODUCTION)}
    text = trim.tester_text(0.609, 0.0, volts, (0.0, 0.6))
    assert "reading code=128 trim=8 volts=" in text and "gain=0" not in text
    found = trim.parse(text)
    assert (found.rail, found.vrefl, found.target) == (0.609, 0.0, (0.0, 0.6))
    assert found.volts == pytest.approx(volts)
    assert trim.trim_words(trim.tester_text(0.6, 0.0, {key: 0.6 * trim.effective(*key) / 256
                                                        for key in trim.PRODUCTION}))[:3] == (0, 0, 0)
