"""Chain readings for the trim bench, taken from ngspice runs."""
import math
import re

from bitrim.trim import CODES

CLOCK = 125e-9
SHORTEST = 4e-6


class ReadingError(ValueError):
    pass


def level(code, trim_word):
    """The clamped code that the modulator uses."""
    return min(max(code + trim_word, 0), CODES - 1)


def window(code, trim_word, clock=CLOCK, shortest=SHORTEST):
    """Whole stream repeats, at least `shortest` long, at the clamped code the modulator uses."""
    repeat = CODES // math.gcd(level(code, trim_word), CODES) * clock
    return repeat * math.ceil(shortest / repeat - 1e-9)


def stream_path(macro, chain):
    """The chain deck with the macro cut to its stream path: the lines of the macro between its
    STREAM PATH and BUFFER headings, in their own order, and no buffer or output load."""
    lines = macro.splitlines()
    try:
        first, last = lines.index("* STREAM PATH"), lines.index("* BUFFER")
    except ValueError:
        raise ReadingError("the macro netlist has no STREAM PATH or BUFFER heading") from None
    path = [line for line in lines[first + 1:last] if line.strip()]
    if not path:
        raise ReadingError("the macro netlist has no stream path between its headings")
    cell = "\n".join([".subckt bitrim_stream vddd vss vrail clk bit", *path, ".ends bitrim_stream"])
    cuts = {
        "xdut vdda vddd 0 vrail clk bit out bitrim": "xdut vddd 0 vrail clk bit bitrim_stream",
        "cload out 0 20p": "",
    }
    for line, replacement in cuts.items():
        if chain.splitlines().count(line) != 1:
            raise ReadingError(f"the chain deck has not one line '{line}'")
        chain = "\n".join(replacement if each == line else each for each in chain.splitlines())
    return cell + "\n" + chain


def worst(values):
    """The signed value of largest magnitude."""
    values = list(values)
    if not values:
        raise ReadingError("no values to judge")
    return max(values, key=abs)


def stopped(log):
    """True when ngspice stopped the transient on a time step below its minimum."""
    return "Timestep too small" in log


def reading(log, temp, name="reading"):
    """The one value of the name that an ngspice log prints, after checking that the run was clean."""
    if re.search(r"(?im)^error|failed|aborted|too small", log):
        raise ReadingError("the run reports an error")
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temps != {float(temp)}:
        raise ReadingError(f"the run was at {sorted(temps)} C, not {temp:g} C")
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise ReadingError(f"{len(values)} {name}s printed, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise ReadingError(f"cannot read '{values[0]}'") from None
    if not math.isfinite(value):
        raise ReadingError(f"reading is {values[0]}")
    return value
