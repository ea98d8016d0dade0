import math
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bitrim.trim import effective  # noqa: E402

HERE = Path(__file__).parent
JUDGED = range(32, 225)
TIE_LSB = 1e-9
PRODUCTION = [(128, 0, 0, 0), (128, 8, 0, 0), (32, 0, 0, 0), (32, 0, 32, 0),
              (224, 0, 0, 0), (224, 0, 32, 0)]


# SYNTHETIC PART
# Offset, tent and bow are in LSB of the part's own window at code 128, and the slope error is a
# share of the span. The tent stands for the driver's edges and the bow for its resistances, both
# symmetric about code 128 and zero at the ends.

class Part(NamedTuple):
    rail: float = 0.6
    vrefl: float = 0.0
    offset: float = 0.0
    slope: float = 0.0
    tent: float = 0.0
    bow: float = 0.0

    def output(self, level):
        """Output in volts at an effective code, which a faulty probe may put between codes."""
        lsb = (self.rail - self.vrefl) / 256
        shape = self.tent * (1 - abs(level - 128) / 128) + self.bow * level * (256 - level) / 128 ** 2
        return self.vrefl + lsb * (128 + (level - 128) * (1 + self.slope) + self.offset + shape)


def readings(part, faults=None):
    """Each production reading's volts as the routine will read them back."""
    faults = faults or {}
    return {key: float(f"{part.output(faults.get(key, effective(*key))):.9f}") for key in PRODUCTION}


def text(title, part, faults=None, target=None, vrefl_line=False):
    lines = [f"# Written by trim_gain_cases.py: {title}", f"rail volts={part.rail:g}"]
    if vrefl_line:
        lines.append(f"vrefl volts={part.vrefl:g}")
    if target:
        lines.append(f"target low={target[0]:g} high={target[1]:g}")
    for (code, trim, gain, fine), volts in readings(part, faults).items():
        words = f" gain={gain}" if gain else ""
        lines.append(f"reading code={code} trim={trim}{words} volts={volts:.9f}")
    return "\n".join(lines) + "\n"


# PLAIN SEARCH
# A reference for the routine's own search, written as loops: the output predicted through the
# gain-0 readings at codes 32, 128 and 224, every word tried, and the smallest worst error kept
# with ties to the smallest |gain|, |trim| and fine, then the lower gain and trim.

def rounded(code, trim, gain, fine):
    """The effective code with the gain and fine terms rounded half to even."""
    return min(max(code + trim + round((gain * (code - 128) + 64 * fine) / 1024), 0), 255)


def predictor(volts):
    low, middle, high = volts[(32, 0, 0, 0)], volts[(128, 0, 0, 0)], volts[(224, 0, 0, 0)]

    def predicted(level):
        if level < 128:
            return middle + (level - 128) * (middle - low) / 96
        return middle + (level - 128) * (high - middle) / 96
    return predicted


def worst(predicted, target, words, rule, bound):
    """Largest error over the judged codes and the lowest code that comes within a tie of it, or
    None once an error passes the bound."""
    low, high = target
    lsb = (high - low) / 256
    errors = []
    for code in JUDGED:
        error = (predicted(rule(code, *words)) - (low + lsb * code)) / lsb
        if abs(error) > bound:
            return None
        errors.append((error, code))
    largest = max(abs(error) for error, _ in errors)
    for error, code in errors:
        if abs(error) >= largest - TIE_LSB:
            return error, code


def search(volts, target, rule=effective):
    predicted = predictor(volts)
    words = [(trim, gain, fine)
             for trim in range(-16, 16) for gain in range(-64, 64) for fine in range(16)]
    best = math.inf
    for each in words:
        found = worst(predicted, target, each, rule, best)
        if found:
            best = abs(found[0])
    ties = []
    for trim, gain, fine in words:
        found = worst(predicted, target, (trim, gain, fine), rule, best + TIE_LSB)
        if found:
            ties.append(((abs(gain), abs(trim), fine, gain, trim), (trim, fine, gain, *found)))
    return min(ties)[1]


def true_worst(part, target, trim, fine, gain):
    """The part's own worst error after trim, tent and bow included, in LSB of the target."""
    low, high = target
    lsb = (high - low) / 256
    errors = [(part.output(effective(code, trim, gain, fine)) - low - lsb * code) / lsb for code in JUDGED]
    return max(errors, key=abs)


# CASES
NORMAL = Part(offset=3.4, slope=0.01, tent=0.3, bow=-0.2)
LINEAR = Part(offset=3.4)
# Each file's title, part and target line (None for the part's own window)
KNOWN = {
    "trim_gain_normal.txt": ("part with 3.4 LSB offset, 1% slope, 0.3 LSB tent and -0.2 LSB bow",
                             NORMAL, None),
    "trim_gain_window.txt": ("the same part in a 0.3 V window", NORMAL._replace(vrefl=0.3), None),
    "trim_gain_odd.txt": ("linear part on a rail 1.5% high, trimmed to a 0.6 V line",
                          Part(rail=0.609), (0, 0.6)),
    "trim_gain_halfway.txt": ("linear part with a 2.5% short span and -0.9 LSB offset",
                              Part(offset=-0.9, slope=-0.025), None),
    "trim_gain_steep_target.txt": ("linear part trimmed to a line 9% steeper than its own",
                                   Part(), (0, 0.55)),
    "trim_gain_tent.txt": ("part with a 3 LSB tent", Part(tent=3), None),
}
# Each fault moves one probe reading to another effective code of the linear part.
FAULTS = {
    "trim8_doubled": ("trim moves code 128 two codes a count", (128, 8, 0, 0), 144),
    "trim8_halved": ("trim moves code 128 half a code a count", (128, 8, 0, 0), 132),
    "trim8_flipped": ("trim moves code 128 down", (128, 8, 0, 0), 120),
    "code32_doubled": ("gain 32 moves code 32 by -6 codes", (32, 0, 32, 0), 26),
    "code32_halved": ("gain 32 moves code 32 by -1.5 codes", (32, 0, 32, 0), 30.5),
    "code32_flipped": ("gain 32 moves code 32 by +3 codes", (32, 0, 32, 0), 35),
    "code224_doubled": ("gain 32 moves code 224 by +6 codes", (224, 0, 32, 0), 230),
    "code224_halved": ("gain 32 moves code 224 by +1.5 codes", (224, 0, 32, 0), 225.5),
    "code224_flipped": ("gain 32 moves code 224 by -3 codes", (224, 0, 32, 0), 221),
}
# Each garbled file is the linear part's file with one line put in after the rail line, one old
# line changed, or both.
PROBE_32 = "reading code=32 trim=0 gain=32"
PROBE_224 = "reading code=224 trim=0 gain=32"
GARBLED = {
    "target_garbled": ("a target that is not a number", "target low=0 high=0.6x", None),
    "target_twice": ("a second target line", "target low=0 high=0.6",
                     (PROBE_224, "target low=0 high=0.6\n" + PROBE_224)),
    "target_reversed": ("a target with low above high", "target low=0.6 high=0", None),
    "target_flat": ("a target with low equal to high", "target low=0.3 high=0.3", None),
    "target_missing_high": ("a target without its high end", "target low=0", None),
    "target_overflow": ("a target high end that is not finite", "target low=0 high=1e999", None),
    "target_nan": ("a target low end of nan", "target low=nan high=0.6", None),
    "gain_above": ("a gain above 63", None, (PROBE_32, "reading code=32 trim=0 gain=64")),
    "gain_below": ("a gain below -64", None, (PROBE_224, "reading code=224 trim=0 gain=-65")),
    "gain_fraction": ("a gain written as a decimal", None, (PROBE_32, PROBE_32 + ".0")),
    "fine_above": ("a fine word above 15", None, (PROBE_32, PROBE_32 + " fine=16")),
    "fine_below": ("a fine word below 0", None, (PROBE_32, PROBE_32 + " fine=-1")),
    "fine_fraction": ("a fine word that is not whole", None,
                      ("reading code=128 trim=0", "reading code=128 trim=0 fine=1.5")),
    "missing_probe": ("no gain reading at code 224", None, (PROBE_224, "# " + PROBE_224)),
    "missing_base": ("no gain-0 reading at code 32", None,
                     ("reading code=32 trim=0 volts", "# reading code=32 trim=0 volts")),
    "repeated": ("code 32 read again with gain=0 written out", None,
                 ("reading code=224 trim=0 volts",
                  "reading code=32 trim=0 gain=0 volts=0.08\nreading code=224 trim=0 volts")),
    "repeated_probe": ("the gain reading at code 32 read twice", PROBE_32 + " volts=0.08", None),
}


def garbled(title, inserted, replaced):
    lines = text(title, LINEAR).splitlines(keepends=True)
    if inserted:
        lines.insert(2, inserted + "\n")
    body = "".join(lines)
    if replaced:
        old, new = replaced
        if body.count(old) != 1:
            raise SystemExit(f"trim_gain_cases: '{old}' is not in the linear part's file once")
        body = body.replace(old, new)
    return body


def main():
    for name, (title, part, target) in KNOWN.items():
        (HERE / name).write_text(text(title, part, target=target, vrefl_line=part.vrefl != 0))
        window = target or (part.vrefl, part.rail)
        trim, fine, gain, error, code = search(readings(part), window)
        print(f"{name}: trim={trim} fine={fine} gain={gain} predicted {error:+.6f} LSB at code {code}, "
              f"part {true_worst(part, window, trim, fine, gain):+.4f} LSB")
        if name == "trim_gain_halfway.txt":
            print(f"{name} rounded half to even: {search(readings(part), window, rounded)}")
    for name, (title, key, level) in FAULTS.items():
        (HERE / f"trim_gain_{name}.txt").write_text(text(title, LINEAR, {key: level}))
    for name, (title, inserted, replaced) in GARBLED.items():
        (HERE / f"trim_gain_{name}.txt").write_text(garbled(title, inserted, replaced))


if __name__ == "__main__":
    main()
