import os
import re
import subprocess
import sys
from pathlib import Path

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


def read(code, trim_word, vdd, temp):
    """One tester reading: the driver average over its window, less the window's own count of ones
    against the code and the ladder's drop, plus the buffer's own offset."""
    first = name = f"reading_{code}_{trim_word}_{vdd:g}_{temp:g}"
    log = simulate(name, code, trim_word, vdd, temp, *ATTEMPTS[0])

    # ngspice stops about one chain run in fifty on a time step below its minimum, just
    # after a d_cosim output event. The same reading on another step limit, and last with
    # trapezoidal integration, lands its time points elsewhere, so it is run again, and
    # every log is kept.
    for attempt, (limit, method) in enumerate(ATTEMPTS[1:], 1):
        if not readings.stopped(log):
            break
        RETRIES.append(name)
        name = f"{first}_retry{attempt}"
        log = simulate(name, code, trim_word, vdd, temp, limit, method)
    try:
        drive = readings.reading(log, temp)
    except readings.ReadingError as error:
        raise SystemExit(f"trim: reading {name}: {error}, see {name}.log") from None
    drop, offset = buffer(code, trim_word, vdd, temp)
    return drive - readings.correction(code, trim_word, RAIL - VREFL) - drop + offset


def ngspice(name, lines):
    """Write one deck of the given lines in the run folder, run it, and return its exit status
    and log."""
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    return done.returncode, log


def buffer(code, trim_word, vdd, temp):
    """The ladder's DC drop from the OTA's input current and the buffer's offset, from an
    operating point of the macro with its ladder input held at the reading's level."""
    name = f"buffer_{code}_{trim_word}_{vdd:g}_{temp:g}"
    level = VREFL + LSB * readings.level(code, trim_word)
    status, log = ngspice(name, [
        f"BITRIM ladder drop and buffer offset at code {code}, trim {trim_word}, {vdd:g} V, {temp:g} C",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT / 'spice' / 'bitrim.spice'}",
        f".include {ROOT / 'benches' / 'vrefl.inc'}",
        f".param vdd={vdd} vrefl={VREFL}",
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


def simulate(name, code, trim_word, vdd, temp, limit, method="gear"):
    """Run one reading deck and return its log."""
    start, stop = readings.window(code, trim_word)
    status, log = ngspice(name, [
        f"BITRIM stream path reading at code {code}, trim {trim_word}, {vdd:g} V, {temp:g} C",
        f".include {HEADER}",
        "" if method == "gear" else f".option method={method}",
        f".include {NETLIST}",
        STREAM,
        f".param vdd={vdd} code={code} trim={trim_word} vrefl={VREFL}",
        f".temp {temp}",
        CONTROL.format(start=start, stop=stop, limit=limit),
    ])
    if status and not readings.stopped(log):
        raise SystemExit(f"trim: reading {name}: ngspice exited with {status}")
    return log


def trim_part():
    """The two nominal readings at code 128 and the routine's word from them."""
    base = read(trim.TRIM_CODE, 0, TRIM_VDD, TRIM_TEMP)
    probe = read(trim.TRIM_CODE, trim.PROBE_TRIM, TRIM_VDD, TRIM_TEMP)
    tester = "\n".join([
        f"rail volts={RAIL:.6g}",
        f"vrefl volts={VREFL:.6g}",
        f"reading code={trim.TRIM_CODE} trim=0 volts={base:.9f}",
        f"reading code={trim.TRIM_CODE} trim={trim.PROBE_TRIM} volts={probe:.9f}",
        "",
    ])
    (RUN / "readings.txt").write_text(tester)
    try:
        word = trim.trim_word(tester, VREFL)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}") from None
    return base, probe, word


def error_lsb(volts, code):
    return trim.error_lsb(volts, code, RAIL, VREFL)


def main(ends_too=True):
    base, probe, word = trim_part()

    # VERIFY AT THE CORNER'S OWN SUPPLY AND TEMPERATURE
    own = {code: read(code, word, CORNER_VDD, CORNER_TEMP) for code in VERIFY_CODES}
    verify = readings.worst(error_lsb(volts, code) for code, volts in own.items())
    print(f"trim_code = {word}")
    print(f"untrimmed_lsb = {error_lsb(base, trim.TRIM_CODE):.4f}")
    print(f"verify_lsb = {verify:.4f}")

    # CODE 128 AT THE ENDS
    if ends_too:
        ends = {}
        for vdd, temp in ENDS:
            same = abs(vdd - CORNER_VDD) < 1e-6 and abs(temp - CORNER_TEMP) < 1e-6
            ends[(vdd, temp)] = own[trim.TRIM_CODE] if same else read(trim.TRIM_CODE, word, vdd, temp)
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


# The window's row needs the trim and its check at the corner, not the ends of code 128.
MODES = {(): main, ("reading",): reading_only, ("window",): lambda: main(ends_too=False)}

if __name__ == "__main__":
    if tuple(sys.argv[1:]) not in MODES:
        sys.exit("usage: python3 benches/trim.py [reading | window]")
    MODES[tuple(sys.argv[1:])]()
