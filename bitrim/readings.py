"""Chain readings for the trim bench, taken from ngspice runs."""
import math
import re

from bitrim import trim
from bitrim.trim import CODES

CLOCK = 125e-9
# The reading averages the driver from the middle of stream slot FIRST over a whole number of
# slots. Slot k holds the bit that the modulator gives on its k-th rising clock edge from reset,
# and the driver's edges fall at the slots' starts, so a window between slot middles holds no
# edge at either end. The window is the shortest one of at least SLOTS slots (4 us, which holds
# the integration error of single edges, about 0.08 LSB in a 250 ns average, to about 0.005 LSB)
# over which the modulator's accumulator comes back to within SPREAD counts of where it started.
# The ideal count of ones over the window is then known exactly from the modulator's arithmetic,
# and the ladder ends the window close to the state it began it in: a 32-slot window at code 217
# (accumulator 32 counts off) read 0.065 LSB away from the dc bench at ss_cold (design notes, Chain benches).
FIRST = 8
SLOTS = 32
SPREAD = 4


class ReadingError(ValueError):
    pass


def level(code, trim_word, gain=0, fine=0):
    """The clamped code that the modulator uses."""
    return trim.effective(code, trim_word, gain, fine)


def slots(code, trim_word, shortest=SLOTS, spread=SPREAD, gain=0, fine=0):
    """The shortest whole number of slots, at least `shortest`, over which the accumulator moves by
    a multiple of 256 give or take `spread` counts, at the clamped code the modulator uses."""
    eff = level(code, trim_word, gain, fine)
    count = shortest
    while min(count * eff % CODES, -count * eff % CODES) > spread:
        count += 1
    return count


def window(code, trim_word, first=FIRST, clock=CLOCK, gain=0, fine=0):
    """Start and end of the reading's average, from the middle of slot `first` to the middle of
    the slot that many slots later."""
    count = slots(code, trim_word, gain=gain, fine=fine)
    return (first + 0.5) * clock, (first + count + 0.5) * clock


def ones(eff, slots):
    """Bits the modulator has given after `slots` rising edges from reset, at clamped code `eff`:
    its accumulator starts at zero, gains `eff` on every edge, and each carry is a one."""
    return slots * eff // CODES


def duty(code, trim_word, first=FIRST, count=None, gain=0, fine=0):
    """The ideal stream's share of ones over the reading's window: half of slot `first`, every
    slot after it up to `first + count`, and half of that last slot."""
    eff = level(code, trim_word, gain, fine)
    count = slots(code, trim_word, gain=gain, fine=fine) if count is None else count

    def bit(k):
        return ones(eff, k) - ones(eff, k - 1)

    whole = ones(eff, first + count - 1) - ones(eff, first)
    return (bit(first) / 2 + whole + bit(first + count) / 2) / count


def correction(code, trim_word, span, first=FIRST, count=None, gain=0, fine=0):
    """What the window's own share of ones adds to an ideal average of the driver's swing `span`,
    against the clamped code over 256: a reading subtracts it. Over whole stream repeats it is zero."""
    return span * (duty(code, trim_word, first, count, gain, fine) - level(code, trim_word, gain, fine) / CODES)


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
    cell = "\n".join([".subckt bitrim_stream vddd vss vrail vrefl clk bit", *path, ".ends bitrim_stream"])
    cuts = {
        "xdut vdda vddd 0 vrail vrefl clk bit out bitrim": "xdut vddd 0 vrail vrefl clk bit bitrim_stream",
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
    # A renamed net drops its .ic with no more than this warning, and the latch then starts anywhere.
    if "IC on non-existent node" in log:
        raise ReadingError("an .ic names a node that the netlist does not have")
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
