import functools
import math
import re
import sys
from typing import NamedTuple

import numpy as np

CODES = 256
TRIM_MIN, TRIM_MAX = -16, 15
GAIN_MIN, GAIN_MAX = -64, 63
FINE_MIN, FINE_MAX = 0, 15
TRIM_CODE = 128
PIVOT = 128
PROBE_TRIM = 8
PROBE_GAIN = 32
# The gain readings sit symmetric about the pivot, so the output's edge tent and resistance
# parabola, both symmetric about code 128, leave the measured slope level.
GAIN_CODES = (32, 224)
JUDGED = range(32, 225)
STEP_TOLERANCE = 0.1  # share of each probe's expected step
LIMIT_LSB = 1.0  # output error after trim
# Worst errors closer than this are a tie. It is far above the float rounding of one error and
# far below the microvolt a tester writes, so words that give the same effective code at every
# judged code always tie.
TIE_LSB = 1e-9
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
#     target low=0.3 high=0.6
#     reading code=128 trim=0 volts=0.454102
#     reading code=128 trim=8 volts=0.463549
#     reading code=32 trim=0 volts=0.340345
#     reading code=32 trim=0 gain=32 volts=0.336794
#     reading code=224 trim=0 volts=0.567595
#     reading code=224 trim=0 gain=32 volts=0.571146
#
# The rail line gives the rail as read, the vrefl line the bottom of the span as read, and each
# reading line the output at one code and one set of words. Fields are name=value with no spaces,
# in any order, and each one is given at most once. A reading needs its code, trim and volts, and
# a reading without gain or fine was taken with that word at 0. A code is a whole number from 0 to
# 255, a trim one from -16 to +15, a gain one from -64 to +63, a fine one from 0 to 15, and volts
# a finite decimal number, above zero for the rail. vrefl lies from 0 V to 0.3 V, widened at both
# ends by the 1 mV that the target may differ by, and below the rail.
#
# The target line gives the line the output is trimmed to follow, with code n ideally at
# low + (high - low) n / 256 and errors counted in LSB of (high - low) / 256. Its low and high are
# finite decimal numbers, in volts, with low below high. A file without a target line is trimmed
# to the line from vrefl to the rail as read.
#
# There is exactly one rail line, at most one vrefl and one target line, and at most one reading
# for each code, trim, gain and fine, so gain=0 written out repeats a reading without gain. A file
# without a vrefl line was read at vrefl 0. A second rail, vrefl or target line is refused even
# when it repeats the first, because two such lines mean that two tester runs were joined, and the
# file does not say which readings belong to which run. A file is trimmed for one target vrefl,
# and a file read at another vrefl is refused, because a trim word counts LSB of the window it was
# found in. Every refusal names the line it was made on, and a missing rail or reading, or a
# missing vrefl line where the target is not 0, is reported at the file's last line.
FIELDS = {"rail": {"volts"}, "vrefl": {"volts"}, "target": {"low", "high"},
          "reading": {"code", "trim", "volts"}}
OPTIONAL = {"reading": {"gain", "fine"}}
ONCE = ("rail", "vrefl", "target")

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
    volts: dict  # {(code, trim, gain, fine): volts}
    lines: dict  # {(code, trim, gain, fine): line}
    target: tuple  # (low, high)
    target_line: int | None  # None when the target is vrefl to the rail
    end: int  # the file's last line


def parse(text):
    """Rail, vrefl, target and the readings table from the readings text."""
    stated, seen = {}, {}
    readings, reading_lines = {}, {}
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            kind, values = _statement(line)
            if kind in seen:
                raise _Refused(f"a second {kind} line, after the one on line {seen[kind]}")
            if kind == "rail":
                stated[kind] = _decimal(values["volts"])
                if stated[kind] <= 0:
                    raise _Refused(f"rail {values['volts']} V is not above zero")
            elif kind == "vrefl":
                stated[kind] = _decimal(values["volts"])
                if not -VREFL_TOLERANCE <= stated[kind] <= VREFL_MAX + VREFL_TOLERANCE:
                    raise _Refused(f"vrefl {values['volts']} V is outside 0 to {VREFL_MAX} V")
            elif kind == "target":
                stated[kind] = (_decimal(values["low"], "low"), _decimal(values["high"], "high"))
                if stated[kind][0] >= stated[kind][1]:
                    raise _Refused(f"target low {values['low']} V is not below high {values['high']} V")
            else:
                key = (_whole(values["code"], "code", 0, CODES - 1),
                       _whole(values["trim"], "trim", TRIM_MIN, TRIM_MAX),
                       _whole(values.get("gain", "0"), "gain", GAIN_MIN, GAIN_MAX),
                       _whole(values.get("fine", "0"), "fine", FINE_MIN, FINE_MAX))
                if key in reading_lines:
                    raise _Refused(f"{describe(key)} is read again, after line {reading_lines[key]}")
                readings[key] = _decimal(values["volts"])
                reading_lines[key] = number
            if kind in ONCE:
                seen[kind] = number
        except _Refused as refusal:
            raise TrimError(f"line {number}: {refusal}") from None
    end = last_line(text)
    if "rail" not in seen:
        raise TrimError(f"line {end}: the file ends without a rail line")

    # The rail may come after the vrefl line, so the window is checked once both are read.
    rail, vrefl = stated["rail"], stated.get("vrefl", 0.0)
    if vrefl >= rail:
        raise TrimError(f"line {seen['vrefl']}: vrefl {vrefl:g} V is not below the rail {rail:g} V "
                        f"on line {seen['rail']}")
    return Readings(rail, vrefl, seen.get("vrefl"), readings, reading_lines,
                    stated.get("target", (vrefl, rail)), seen.get("target"), end)


def describe(key):
    """A reading's code and words as a refusal names them, gain and fine only when set."""
    code, trim_word, gain, fine = key
    words = [f"code {code} trim {trim_word}"]
    if gain:
        words.append(f"gain {gain}")
    if fine:
        words.append(f"fine {fine}")
    return " ".join(words)


def tester_text(rail, vrefl, volts, target=None):
    """A readings file as a tester writes it: the rail, vrefl, the target line (low, high) when
    one is given, and a reading for each (code, trim, gain, fine) key, gain and fine only when set."""
    lines = [f"rail volts={rail:.9g}", f"vrefl volts={vrefl:.9g}"]
    if target is not None:
        lines.append(f"target low={target[0]:.9g} high={target[1]:.9g}")
    for (code, trim_word, gain, fine), value in volts.items():
        words = f"code={code} trim={trim_word}" + (f" gain={gain}" if gain else "") + (f" fine={fine}" if fine else "")
        lines.append(f"reading {words} volts={value:.9f}")
    return "\n".join([*lines, ""])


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
        if name not in FIELDS[kind] | OPTIONAL.get(kind, set()):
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


def _decimal(word, name="volts"):
    if not DECIMAL.fullmatch(word):
        raise _Refused(f"{name} '{word}' is not a decimal number")
    value = float(word)
    if not math.isfinite(value):
        raise _Refused(f"{name} '{word}' is not finite")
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


# TRIM ROUTINE
# Each probe is a base reading and the reading with one word moved: code 128 at trim 0 and the
# probe trim, then each gain code at gain 0 and the probe gain. Every other word is 0.
OFFSET_PROBE = ((TRIM_CODE, 0, 0, 0), (TRIM_CODE, PROBE_TRIM, 0, 0))
GAIN_PROBES = tuple(((code, 0, 0, 0), (code, 0, PROBE_GAIN, 0)) for code in GAIN_CODES)
PRODUCTION = OFFSET_PROBE + tuple(key for pair in GAIN_PROBES for key in pair)
TRIMS = np.arange(TRIM_MIN, TRIM_MAX + 1)
GAINS = np.arange(GAIN_MIN, GAIN_MAX + 1)
FINES = np.arange(FINE_MIN, FINE_MAX + 1)


class Trimmed(NamedTuple):
    trim: int
    fine: int
    gain: int
    predicted_lsb: float  # signed, in LSB of the target line
    predicted_code: int  # the lowest code of the worst error, ties as for the words


def trim_words(text, vrefl=0.0):
    """Trim, fine and gain words that bring codes 32 to 224 nearest the target line, for a part
    used at vrefl, as a Trimmed with the predicted worst error after trim and its code.

    The output at any effective code is predicted by the line through the readings at codes 32,
    128 and 224, each side's slope from its own two readings, and every word is judged by the
    effective codes that effective() gives it. The words with the smallest worst error win, ties
    going to the smallest |gain|, then |trim|, then fine, then the lower gain and trim. A file
    without the gain readings gets the offset trim alone, with fine and gain 0 and the error
    predicted at code 128 only."""
    found = _checked(text, vrefl)
    if GAIN_PROBES[0][0] in found.volts:  # and so all four gain readings
        words = _search(found)
    else:
        word, error = _offset(found)
        words = Trimmed(word, 0, 0, error, TRIM_CODE)
    if abs(words.predicted_lsb) > LIMIT_LSB:
        line = found.target_line or found.end
        raise TrimError(f"line {line}: the target line is out of reach, the best words leave "
                        f"{words.predicted_lsb:+.3f} LSB at code {words.predicted_code}")
    return words


def trim_word(text, vrefl=0.0):
    """Offset trim word that brings code 128 nearest the target line, from the two code-128
    readings alone, for a part used at vrefl. The whole file is checked as trim_words checks it."""
    return _offset(_checked(text, vrefl))[0]


def _checked(text, vrefl):
    """The file's readings, once its vrefl, its production readings and their steps are checked."""
    if not 0 <= vrefl <= VREFL_MAX:
        raise TrimError(f"the target's vrefl {vrefl:g} V is outside 0 to {VREFL_MAX} V")
    found = parse(text)
    if abs(found.vrefl - vrefl) > VREFL_TOLERANCE:
        if found.vrefl_line is None:
            raise TrimError(f"line {found.end}: the file ends without a vrefl line, so it was read "
                            f"at vrefl 0 V, not at the target's {vrefl:g} V")
        raise TrimError(f"line {found.vrefl_line}: vrefl {found.vrefl:g} V is more than "
                        f"{VREFL_TOLERANCE * 1000:g} mV from the target's {vrefl:g} V")

    # Production readings
    probes = [OFFSET_PROBE]
    if any(key in found.volts for pair in GAIN_PROBES for key in pair):
        probes += GAIN_PROBES
    for key in (key for pair in probes for key in pair):
        if key not in found.volts:
            raise TrimError(f"line {found.end}: the file ends without a reading at {describe(key)}")

    # Probe steps
    for base, probe in probes:
        name = f"trim {probe[1]}" if probe[1] else f"gain {probe[2]}"
        expected = effective(*probe) - effective(*base)
        moved = (found.volts[probe] - found.volts[base]) / ((found.rail - found.vrefl) / CODES)
        where = f"line {found.lines[probe]}: {name} moves code {probe[0]}"
        if moved * expected < 0:
            raise TrimError(f"{where} the wrong way ({moved:+.3f} counts, not {expected:+d})")
        if abs(moved - expected) > STEP_TOLERANCE * abs(expected):
            raise TrimError(f"{where} by {moved:+.3f} counts, not {expected:+d}")
    return found


def _offset(found):
    """The offset trim word from the code-128 readings, rounded as Python rounds, and the error
    it leaves at code 128 in LSB of the target line."""
    low, high = found.target
    base, probe = (found.volts[key] for key in OFFSET_PROBE)
    error = error_lsb(base, TRIM_CODE, high, low)
    step = (probe - base) / ((high - low) / CODES) / PROBE_TRIM
    word = round(-error / step)
    if not TRIM_MIN <= word <= TRIM_MAX:
        raise TrimError(f"trim {word} is outside {TRIM_MIN}..{TRIM_MAX}")
    return word, error + word * step


@functools.cache
def _levels(rule):
    """Effective codes at trim 0 by the rule, indexed by gain, fine and judged code. The scalar
    calls take about a quarter of a second, so each rule's table is kept. No judged code reaches
    the clamp at any trim, so a trim word adds to these exactly. The search still clips the sum to
    0 and 255 as the modulator does."""
    axes = np.meshgrid(GAINS, FINES, JUDGED, indexing="ij")
    gains, fines, codes = (axis.ravel().tolist() for axis in axes)
    levels = map(rule, codes, [0] * len(codes), gains, fines)
    return np.fromiter(levels, dtype=np.intp, count=len(codes)).reshape(axes[0].shape)


def _search(found):
    """Every trim, fine and gain word judged on the predicted output, and the best of them."""
    low, high = found.target
    volts = {code: found.volts[(code, 0, 0, 0)] for code in (GAIN_CODES[0], TRIM_CODE, GAIN_CODES[1])}
    below = (volts[TRIM_CODE] - volts[GAIN_CODES[0]]) / (TRIM_CODE - GAIN_CODES[0])
    above = (volts[GAIN_CODES[1]] - volts[TRIM_CODE]) / (GAIN_CODES[1] - TRIM_CODE)
    levels = np.arange(CODES)
    predicted = volts[TRIM_CODE] + (levels - TRIM_CODE) * np.where(levels < TRIM_CODE, below, above)
    position = error_lsb(predicted, 0, high, low)  # in codes of the target line
    codes = np.array(JUDGED)

    def errors(trim_word, start):
        return position[np.clip(start + trim_word, 0, CODES - 1)] - codes

    # Worst error of every word
    start = _levels(effective)
    worst = np.array([np.abs(errors(word, start)).max(axis=-1) for word in TRIMS])

    # Best words and ties
    trims, gains, fines = np.meshgrid(TRIMS, GAINS, FINES, indexing="ij")
    near = worst <= worst.min() + TIE_LSB
    order = np.lexsort((trims[near], gains[near], fines[near], np.abs(trims[near]), np.abs(gains[near])))
    trim_word, gain, fine = (int(axis[near][order[0]]) for axis in (trims, gains, fines))
    chosen = errors(trim_word, start[gain - GAIN_MIN, fine - FINE_MIN])
    at = np.argmax(np.abs(chosen) >= np.abs(chosen).max() - TIE_LSB)
    return Trimmed(trim_word, fine, gain, float(chosen[at]), int(codes[at]))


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
            words = trim_words(text(handle.read()), vrefl)
        print(f"trim={words.trim} fine={words.fine} gain={words.gain}")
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
