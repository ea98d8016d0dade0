import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from bitrim import readings, trim  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER_VDD = float(os.environ["SIGNOFF_VDD"])
CORNER_TEMP = float(os.environ["SIGNOFF_TEMP"])
RAIL = float(os.environ["SIGNOFF_VRAIL"])
# vrefl is tied to vss unless a row sets it
VREFL = float(os.environ.get("SIGNOFF_VREFL", "0"))
LSB = (RAIL - VREFL) / trim.CODES

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
VERIFY_CODES = (40, 128, 216)
WINDOW_CODES = (32, 40, 128, 216, 224)
GAIN_CODES = (32, 128, 224)
# The gain trim's row judges a part whose rail is off against the nominal rail's line.
NOMINAL_RAIL = 0.6
ENDS = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (0.0, 70.0)]

# A reading is the driver's average into the ladder over at least 4 us of its stream, ending where
# the modulator's accumulator is back within a few counts of where it began, less what the
# window's own count of ones adds against the code (the modulator's arithmetic gives that count
# exactly), which reads the DC the ladder settles to without waiting for the stream's repeat; less
# the ladder's drop from the OTA's input current; plus the buffer's own offset at that level. The transient holds the stream path alone
# (flip-flop, driver and ladder), because the buffer's hundred transistors would otherwise be
# solved at every time step of every clock edge for a DC figure; the buffer is read from an
# operating point of the whole macro (BUFFER below). Both decks hold the macro's devices in the
# same order, so one mismatch sample draws the same values in both.
CONTROL = """
.control
save v(xdut.drv)
tran 1n {stop:g} 0 {limit}
meas tran drive avg v(xdut.drv) from={start:g} to={stop:g}
let reading = drive
print reading
.endc
"""


def inline(path):
    """The project file with $ROOT set and the project's own includes read in."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).is_relative_to(ROOT):
            lines.append(inline(Path(match[1])))
        else:
            lines.append(line)
    return "\n".join(lines)


CHAIN = inline(ROOT / "benches" / "chain.inc")
try:
    STREAM = readings.stream_path((ROOT / "spice" / "bitrim.spice").read_text(), CHAIN)
except readings.ReadingError as error:
    raise SystemExit(f"trim: {error}") from None
RETRIES = []
DROPS = []
TAKEN = {}

# The OTA's gate current flows through the whole ladder, so the ladder output sits below the
# driver's average by that current times the ladder's resistance, and the buffer adds its offset.
# No capacitor carries DC, so an operating point of the macro, its ladder input held at the
# reading's level, gives both. The clock and stream are held low, and the driver's stage only
# loads the holding source.
BUFFER = """
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vrail vrail 0 {{vrail}}
vclk clk 0 0
vbit bit 0 0
xdut vdda vddd 0 vrail vrefl clk bit out bitrim
cload out 0 20p
vhold hold 0 {level:.9f}
rhold hold xdut.drv 1m
.control
op
let drop = v(xdut.drv) - v(xdut.lad)
let offset = v(out) - v(xdut.lad)
print drop
print offset
.endc
"""
ATTEMPTS = (("20n", "gear"), ("10n", "gear"), ("20n", "trap"))


def read(code, trim_word, vdd, temp, gain=0, fine=0):
    """One tester reading: the driver average over its window, less the window's own count of ones
    against the code and the ladder's drop, plus the buffer's own offset."""
    # The stream, and so the reading, depends on the effective code alone.
    key = (readings.level(code, trim_word, gain, fine), vdd, temp)
    if key in TAKEN:
        return TAKEN[key]

    words = Words(trim_word, fine, gain)
    first = name = f"reading_{code}_{words.tag}_{vdd:g}_{temp:g}"
    log = simulate(name, code, words, vdd, temp, *ATTEMPTS[0])

    # ngspice stops about one chain run in fifty on a time step below its minimum, just
    # after a d_cosim output event. The same reading on another step limit, and last with
    # trapezoidal integration, lands its time points elsewhere, so it is run again, and
    # every log is kept.
    for attempt, (limit, method) in enumerate(ATTEMPTS[1:], 1):
        if not readings.stopped(log):
            break
        RETRIES.append(name)
        name = f"{first}_retry{attempt}"
        log = simulate(name, code, words, vdd, temp, limit, method)
    try:
        drive = readings.reading(log, temp)
    except readings.ReadingError as error:
        raise SystemExit(f"trim: reading {name}: {error}, see {name}.log") from None
    drop, offset = buffer(code, trim_word, vdd, temp, gain, fine)
    TAKEN[key] = drive - readings.correction(code, trim_word, RAIL - VREFL, gain=gain, fine=fine) - drop + offset
    return TAKEN[key]


def ngspice(name, lines):
    """Write one deck of the given lines in the run folder, run it, and return its exit status
    and log."""
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    return done.returncode, log


def buffer(code, trim_word, vdd, temp, gain=0, fine=0):
    """The ladder's DC drop from the OTA's input current and the buffer's offset, from an
    operating point of the macro with its ladder input held at the reading's level."""
    name = f"buffer_{code}_{Words(trim_word, fine, gain).tag}_{vdd:g}_{temp:g}"
    level = VREFL + LSB * readings.level(code, trim_word, gain, fine)
    status, log = ngspice(name, [
        f"BITRIM ladder drop and buffer offset at code {code}, trim {trim_word}, {vdd:g} V, {temp:g} C",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT / 'spice' / 'bitrim.spice'}",
        f".include {ROOT / 'benches' / 'vrefl.inc'}",
        f".param vdd={vdd} vrail={RAIL} vrefl={VREFL}",
        f".temp {temp}",
        BUFFER.format(level=level),
    ])
    if status:
        raise SystemExit(f"trim: buffer {name}: ngspice exited with {status}")
    try:
        drop = readings.reading(log, temp, "drop")
        offset = readings.reading(log, temp, "offset")
    except readings.ReadingError as error:
        raise SystemExit(f"trim: buffer {name}: {error}, see {name}.log") from None
    DROPS.append(drop / LSB)
    return drop, offset


def simulate(name, code, words, vdd, temp, limit, method="gear"):
    """Run one reading deck and return its log."""
    start, stop = readings.window(code, words.trim, gain=words.gain, fine=words.fine)
    status, log = ngspice(name, [
        f"BITRIM stream path reading at code {code}, {words.text}, {vdd:g} V, {temp:g} C",
        f".include {HEADER}",
        "" if method == "gear" else f".option method={method}",
        f".include {NETLIST}",
        STREAM,
        f".param vdd={vdd} vrail={RAIL} vrefl={VREFL}",
        f".param code={code} trim={words.trim} gain={words.gain} fine={words.fine}",
        f".temp {temp}",
        CONTROL.format(start=start, stop=stop, limit=limit),
    ])
    if status and not readings.stopped(log):
        raise SystemExit(f"trim: reading {name}: ngspice exited with {status}")
    return log


class Words(NamedTuple):
    trim: int
    fine: int = 0
    gain: int = 0

    @property
    def tag(self):
        return f"{self.trim}" if self.fine == self.gain == 0 else f"{self.trim}_f{self.fine}_g{self.gain}"

    @property
    def text(self):
        return f"trim {self.trim}, fine {self.fine}, gain {self.gain}"


def trim_part(gain_probes=False, target=None):
    """The nominal tester readings, code 128 at trim 0 and +8 and, with the gain probes, codes 32
    and 224 at gain 0 and +32, and the routine's words from them: the offset trim alone, and with
    the gain probes the three words chosen together against the target line (low, high)."""
    keys = trim.PRODUCTION if gain_probes else trim.OFFSET_PROBE
    found = {key: read(key[0], key[1], TRIM_VDD, TRIM_TEMP, key[2], key[3]) for key in keys}
    tester = trim.tester_text(RAIL, VREFL, found, target)
    (RUN / "readings.txt").write_text(tester)
    try:
        word = trim.trim_word(tester, VREFL)
        chosen = trim.trim_words(tester, VREFL) if gain_probes else None
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}") from None
    base, probe = (found[key] for key in trim.OFFSET_PROBE)
    return base, probe, word, chosen


def error_lsb(volts, code):
    return trim.error_lsb(volts, code, RAIL, VREFL)


def main():
    base, probe, word, _ = trim_part()

    # VERIFY AT THE CORNER'S OWN SUPPLY AND TEMPERATURE
    verify_lsb = verify(Words(word), VERIFY_CODES, (VREFL, RAIL))
    print(f"trim_code = {word}")
    print(f"untrimmed_lsb = {error_lsb(base, trim.TRIM_CODE):.4f}")
    print(f"verify_lsb = {verify_lsb:.4f}")

    # CODE 128 AT THE ENDS
    ends = {(vdd, temp): read(trim.TRIM_CODE, word, vdd, temp) for vdd, temp in ENDS}
    error = readings.worst(error_lsb(volts, trim.TRIM_CODE) for volts in ends.values())

    # The trimmed level at 27 C and 1.2 V lies on the line through the two nominal readings,
    # whose slope the routine has just checked, so it is computed rather than read again.
    nominal = base + word * (probe - base) / trim.PROBE_TRIM
    drift = readings.worst((volts - nominal) / LSB for volts in ends.values())
    print(f"error_lsb = {error:.4f}")
    print(f"drift_lsb = {drift:.4f}")
    print(f"input_drop_lsb = {readings.worst(DROPS):.4f}")
    print(f"retried_readings = {len(RETRIES)}")


def reading_only():
    """One untrimmed reading at the corner's own supply and temperature, as the dc bench reads it."""
    code = int(float(os.environ["SIGNOFF_CODE"]))
    volts = read(code, 0, CORNER_VDD, CORNER_TEMP)
    print(f"reading_lsb = {error_lsb(volts, code):.4f}")
    print(f"input_drop_lsb = {readings.worst(DROPS):.4f}")
    print(f"retried_readings = {len(RETRIES)}")


def verify(words, codes, line):
    """The worst error at the codes, read at the corner's own supply and temperature with the
    words, in LSB of the line (low, high)."""
    own = {code: read(code, words.trim, CORNER_VDD, CORNER_TEMP, words.gain, words.fine) for code in codes}
    return readings.worst(trim.error_lsb(volts, code, line[1], line[0]) for code, volts in own.items())


def window():
    """The offset trim and the three trims in the window, each read back at the corner. Codes 40,
    128 and 216 after the offset trim are the offset trim's own row, and codes 32 and 224 show
    what the gain trim adds."""
    base, _, word, chosen = trim_part(gain_probes=True)
    rails = (VREFL, RAIL)
    verify_lsb = verify(Words(word), VERIFY_CODES, rails)
    ends = verify(Words(word), sorted(set(WINDOW_CODES) - set(VERIFY_CODES)), rails)
    offset_only = readings.worst([verify_lsb, ends])
    three = Words(chosen.trim, chosen.fine, chosen.gain)
    trimmed = verify(three, WINDOW_CODES, rails)
    print(f"trim_code = {word}")
    print(f"untrimmed_lsb = {error_lsb(base, trim.TRIM_CODE):.4f}")
    print(f"verify_lsb = {verify_lsb:.4f}")
    print(f"offset_only_lsb = {offset_only:.4f}")
    report_three(three, chosen, trimmed)


def gain():
    """The three trims against the nominal line from vrefl to NOMINAL_RAIL, for a part whose rail
    is off, each read back at the corner beside the offset trim alone."""
    line = (VREFL, NOMINAL_RAIL)
    _, _, word, chosen = trim_part(gain_probes=True, target=line)
    offset_only = verify(Words(word), GAIN_CODES, line)
    three = Words(chosen.trim, chosen.fine, chosen.gain)
    trimmed = verify(three, GAIN_CODES, line)
    print(f"trim_code = {word}")
    print(f"rail_error_pct = {100 * (RAIL / NOMINAL_RAIL - 1):.3f}")
    print(f"offset_only_lsb = {offset_only:.4f}")
    report_three(three, chosen, trimmed)


def report_three(three, chosen, trimmed):
    print(f"three_trim_code = {three.trim}")
    print(f"fine_code = {three.fine}")
    print(f"gain_code = {three.gain}")
    print(f"predicted_lsb = {chosen.predicted_lsb:.4f}")
    print(f"trimmed_lsb = {trimmed:.4f}")
    print(f"input_drop_lsb = {readings.worst(DROPS):.4f}")
    print(f"retried_readings = {len(RETRIES)}")


MODES = {(): main, ("reading",): reading_only, ("window",): window, ("gain",): gain}

if __name__ == "__main__":
    if tuple(sys.argv[1:]) not in MODES:
        sys.exit("usage: python3 benches/trim.py [reading | window | gain]")
    MODES[tuple(sys.argv[1:])]()
