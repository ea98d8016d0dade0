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
    with pytest.raises(trim.TrimError, match="step is 2.000"):
        trim.trim_word(read("trim_doubled_step.txt"))


def test_flipped_sign():
    with pytest.raises(trim.TrimError, match="wrong way"):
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
    assert "cannot read" in capsys.readouterr().err


def test_command_prints_word(capsys):
    assert trim.main([str(CASES / "trim_normal.txt")]) == 0
    assert capsys.readouterr().out.strip() == "-3"
