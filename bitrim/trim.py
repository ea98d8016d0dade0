import math
import re
import sys
from typing import NamedTuple

CODES = 256
TRIM_MIN, TRIM_MAX = -16, 15
GAIN_MIN, GAIN_MAX = -64, 63
FINE_MIN, FINE_MAX = 0, 15
TRIM_CODE = 128
PIVOT = 128
PROBE_TRIM = 8
STEP_TOLERANCE = 0.1  # LSB per trim count
VREFL_MAX = 0.3
# The tester reads vrefl rather than setting it exactly, so a file is taken within 1 mV of the
# target's vrefl. At 1 mV a full trim word moves by about 0.05 LSB of a 0.3 V window.
VREFL_TOLERANCE = 0.001


class TrimError(ValueError):
    pass


# READINGS FILE
# A tester writes one statement a line, and '#' starts a comment that runs to the end of its line:
#
#     rail volts=0.6
#     vrefl volts=0.3
#     reading code=128 trim=0 volts=0.453984
#     reading code=128 trim=8 volts=0.463359
#
# The rail line gives the rail as read, the vrefl line the bottom of the span as read, and each
# reading line the output at one code and trim word. Fields are name=value with no spaces, in any
# order, and each one is given exactly once. A code is a whole number from 0 to 255, a trim one
# from -16 to +15, and volts a finite decimal number, above zero for the rail. vrefl lies from
# 0 V to 0.3 V, widened at both ends by the 1 mV that the target may differ by, and below the
# rail. There is exactly one rail line, at most one vrefl line, and at most one reading for each
# code and trim. A file without a vrefl line was read at vrefl 0. A second rail or vrefl line is
# refused even when it repeats the first, because two such lines mean that two tester runs were
# joined, and the file does not say which readings belong to which run. A file is trimmed for one
# target vrefl, and a file read at another vrefl is refused, because a trim word counts LSB of
# the window it was found in. Every refusal names the line it was made on, and a missing rail or
# reading, or a missing vrefl line where the target is not 0, is reported at the file's last line.
FIELDS = {"rail": {"volts"}, "vrefl": {"volts"}, "reading": {"code", "trim", "volts"}}

# Python's int() and float() also take digit separators, and float() takes nan and inf, none of
# which a tester writes, so numbers are matched before they are converted.
WHOLE = re.compile(r"[-+]?[0-9]+")
DECIMAL = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


class _Refused(Exception):
    pass


class Readings(NamedTuple):
    rail: float
    vrefl: float
    vrefl_line: int | None  # None when the file has no vrefl line
    volts: dict  # {(code, trim): volts}


def parse(text):
    """Rail, vrefl and the readings table from the readings text."""
    rail, rail_line = None, None
    vrefl, vrefl_line = 0.0, None
    readings, reading_lines = {}, {}
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            kind, values = _statement(line)
            if kind == "rail":
                if rail_line is not None:
                    raise _Refused(f"a second rail line, after the one on line {rail_line}")
                rail = _decimal(values["volts"])
                if rail <= 0:
                    raise _Refused(f"rail {values['volts']} V is not above zero")
                rail_line = number
            elif kind == "vrefl":
                if vrefl_line is not None:
                    raise _Refused(f"a second vrefl line, after the one on line {vrefl_line}")
                vrefl = _decimal(values["volts"])
                if not -VREFL_TOLERANCE <= vrefl <= VREFL_MAX + VREFL_TOLERANCE:
                    raise _Refused(f"vrefl {values['volts']} V is outside 0 to {VREFL_MAX} V")
                vrefl_line = number
            else:
                key = (_whole(values["code"], "code", 0, CODES - 1),
                       _whole(values["trim"], "trim", TRIM_MIN, TRIM_MAX))
                if key in reading_lines:
                    raise _Refused(f"code {key[0]} trim {key[1]} is read again, after line {reading_lines[key]}")
                readings[key] = _decimal(values["volts"])
                reading_lines[key] = number
        except _Refused as refusal:
            raise TrimError(f"line {number}: {refusal}") from None
    if rail is None:
        raise TrimError(f"line {last_line(text)}: the file ends without a rail line")

    # The rail may come after the vrefl line, so the window is checked once both are read.
    if vrefl >= rail:
        raise TrimError(f"line {vrefl_line}: vrefl {vrefl:g} V is not below the rail {rail:g} V "
                        f"on line {rail_line}")
    return Readings(rail, vrefl, vrefl_line, readings)


def last_line(text):
    return (text[:-1] if text.endswith("\n") else text).count("\n") + 1


def _statement(line):
    kind, *fields = line.split()
    if kind not in FIELDS:
        raise _Refused(f"unknown keyword '{kind}'")
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise _Refused(f"cannot read '{field}' as name=value")
        if name not in FIELDS[kind]:
            raise _Refused(f"a {kind} line has no field '{name}'")
        if name in values:
            raise _Refused(f"{name} is given twice")
        values[name] = value
    missing = sorted(FIELDS[kind] - set(values))
    if missing:
        raise _Refused(f"the {kind} has no {' or '.join(missing)}")
    return kind, values


def _whole(word, name, low, high):
    if not WHOLE.fullmatch(word):
        raise _Refused(f"{name} '{word}' is not a whole number")
    value = int(word)
    if not low <= value <= high:
        raise _Refused(f"{name} {value} is outside {low} to {high}")
    return value


def _decimal(word):
    if not DECIMAL.fullmatch(word):
        raise _Refused(f"volts '{word}' is not a decimal number")
    value = float(word)
    if not math.isfinite(value):
        raise _Refused(f"volts '{word}' is not finite")
    return value


def effective(code, trim_word, gain=0, fine=0):
    """The modulator's effective code: the gain in 1/1024 of the distance from code 128 and the
    fine offset in 1/16 LSB are rounded once, by an arithmetic shift that takes halves up, then
    added to code and trim and clamped to 0 and 255."""
    correction = (gain * (code - PIVOT) + 64 * fine + 512) >> 10
    return min(max(code + trim_word + correction, 0), CODES - 1)


def error_lsb(volts, code, rail, vrefl=0.0):
    """Error against the code's ideal level, in LSB of the window from vrefl to the rail."""
    lsb = (rail - vrefl) / CODES
    return (volts - vrefl - lsb * code) / lsb


def trim_word(text, vrefl=0.0):
    """Trim word that brings code 128 nearest its ideal level, for a part used at vrefl."""
    if not 0 <= vrefl <= VREFL_MAX:
        raise TrimError(f"the target's vrefl {vrefl:g} V is outside 0 to {VREFL_MAX} V")
    found = parse(text)
    if abs(found.vrefl - vrefl) > VREFL_TOLERANCE:
        if found.vrefl_line is None:
            raise TrimError(f"line {last_line(text)}: the file ends without a vrefl line, so it was read "
                            f"at vrefl 0 V, not at the target's {vrefl:g} V")
        raise TrimError(f"line {found.vrefl_line}: vrefl {found.vrefl:g} V is more than "
                        f"{VREFL_TOLERANCE * 1000:g} mV from the target's {vrefl:g} V")
    try:
        base = found.volts[(TRIM_CODE, 0)]
        probe = found.volts[(TRIM_CODE, PROBE_TRIM)]
    except KeyError as missing:
        code, trim = missing.args[0]
        end = last_line(text)
        raise TrimError(f"line {end}: the file ends without a reading at code {code} trim {trim}") from None

    lsb = (found.rail - found.vrefl) / CODES
    step = (probe - base) / lsb / PROBE_TRIM
    if step < 0:
        raise TrimError(f"trim moves the output the wrong way ({step:.3f} LSB a count)")
    if abs(step - 1) > STEP_TOLERANCE:
        raise TrimError(f"trim step is {step:.3f} LSB a count, not 1")

    word = round(-error_lsb(base, TRIM_CODE, found.rail, found.vrefl) / step)
    if not TRIM_MIN <= word <= TRIM_MAX:
        raise TrimError(f"trim {word} is outside {TRIM_MIN}..{TRIM_MAX}")
    return word


USAGE = "usage: python3 -m bitrim.trim [--vrefl VOLTS] READINGS"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = _command(argv)
    if command is None:
        print(USAGE, file=sys.stderr)
        return 2
    path, vrefl = command
    try:
        with open(path, "rb") as handle:
            print(trim_word(text(handle.read()), vrefl))
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


def _command(argv):
    """The readings path and the target vrefl, or None when the arguments cannot be read."""
    words = list(argv)
    vrefl = 0.0
    if "--vrefl" in words:
        at = words.index("--vrefl")
        value = words[at + 1:at + 2]
        del words[at:at + 2]
        if not value or not DECIMAL.fullmatch(value[0]):
            return None
        vrefl = float(value[0])
    if len(words) != 1 or words[0].startswith("--"):
        return None
    return words[0], vrefl


def text(data):
    """The file's bytes as text, refused at the line of the first byte that is not UTF-8."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise TrimError(f"line {line}: byte 0x{data[error.start]:02x} is not text") from None


if __name__ == "__main__":
    sys.exit(main())
