import math
import re
import sys

CODES = 256
TRIM_MIN, TRIM_MAX = -16, 15
TRIM_CODE = 128
PROBE_TRIM = 8
STEP_TOLERANCE = 0.1  # LSB per trim count


class TrimError(ValueError):
    pass


def parse(text):
    """Rail voltage and a {(code, trim): volts} table from the readings text."""
    rail, readings = None, {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        kind, *fields = line.split()
        values = {}
        for field in fields:
            match = re.fullmatch(r"(code|trim|volts)=([-+0-9.eE]+)", field)
            if not match or match[1] in values:
                raise TrimError(f"line {number}: cannot read '{field}'")
            values[match[1]] = match[2]
        try:
            if kind == "rail" and set(values) == {"volts"}:
                rail = _volts(values["volts"])
                continue
            if kind == "reading" and set(values) == {"code", "trim", "volts"}:
                key = (int(values["code"]), int(values["trim"]))
                if key in readings:
                    raise TrimError(f"line {number}: code {key[0]} trim {key[1]} is read twice")
                readings[key] = _volts(values["volts"])
                continue
        except ValueError as error:
            raise TrimError(f"line {number}: {error}") from None
        raise TrimError(f"line {number}: cannot read '{raw.strip()}'")
    if rail is None or rail <= 0:
        raise TrimError("no rail voltage")
    return rail, readings


def _volts(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"'{word}' is not a voltage")
    return value


def error_lsb(volts, code, rail):
    return (volts - rail * code / CODES) / (rail / CODES)


def trim_word(text):
    """Trim word that brings code 128 nearest its ideal level."""
    rail, readings = parse(text)
    try:
        base = readings[(TRIM_CODE, 0)]
        probe = readings[(TRIM_CODE, PROBE_TRIM)]
    except KeyError as missing:
        raise TrimError(f"missing reading at code {missing.args[0][0]} trim {missing.args[0][1]}") from None

    step = (probe - base) / (rail / CODES) / PROBE_TRIM
    if step < 0:
        raise TrimError(f"trim moves the output the wrong way ({step:.3f} LSB a count)")
    if abs(step - 1) > STEP_TOLERANCE:
        raise TrimError(f"trim step is {step:.3f} LSB a count, not 1")

    word = round(-error_lsb(base, TRIM_CODE, rail) / step)
    if not TRIM_MIN <= word <= TRIM_MAX:
        raise TrimError(f"trim {word} is outside {TRIM_MIN}..{TRIM_MAX}")
    return word


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bitrim.trim READINGS", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            print(trim_word(handle.read()))
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
