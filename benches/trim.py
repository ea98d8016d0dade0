import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from bitrim import trim  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER_VDD = float(os.environ["SIGNOFF_VDD"])
CORNER_TEMP = float(os.environ["SIGNOFF_TEMP"])
RAIL = float(os.environ["SIGNOFF_VRAIL"])

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
VERIFY_CODES = (40, 128, 216)
ENDS = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (0.0, 70.0)]
WARM, PERIOD = 4e-6, 256 * 125e-9

CONTROL = f"""
.control
save v(xdut.drv) v(xdut.lad) v(out)
tran 1n {WARM + PERIOD:g}
meas tran drive avg v(xdut.drv) from={WARM:g} to={WARM + PERIOD:g}
meas tran offset avg v(out,xdut.lad) from={WARM:g} to={WARM + PERIOD:g}
let reading = drive + offset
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


def read(code, trim_word, vdd, temp):
    """One tester reading: the driver average over a stream period plus the buffer's own offset."""
    name = f"reading_{code}_{trim_word}_{vdd:g}_{temp:g}"
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join([
        f"BITRIM trim reading at code {code}, trim {trim_word}, {vdd:g} V, {temp:g} C",
        f".include {HEADER}",
        f".include {NETLIST}",
        CHAIN,
        f".param vdd={vdd} code={code} trim={trim_word}",
        f".temp {temp}",
        CONTROL,
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    temps = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    values = re.findall(r"(?m)^reading\s*=\s*(\S+)", log)
    if done.returncode or re.search(r"(?im)^error|failed", log) or len(values) != 1:
        raise SystemExit(f"trim: reading {name} failed, see {name}.log")
    if [float(t) for t in temps] != [temp]:
        raise SystemExit(f"trim: reading {name} ran at {sorted(temps)} C, not {temp:g} C")
    return float(values[0])


def main():
    base = read(trim.TRIM_CODE, 0, TRIM_VDD, TRIM_TEMP)
    probe = read(trim.TRIM_CODE, trim.PROBE_TRIM, TRIM_VDD, TRIM_TEMP)
    tester = "\n".join([
        f"rail volts={RAIL:.6g}",
        f"reading code={trim.TRIM_CODE} trim=0 volts={base:.9f}",
        f"reading code={trim.TRIM_CODE} trim={trim.PROBE_TRIM} volts={probe:.9f}",
        "",
    ])
    (RUN / "readings.txt").write_text(tester)
    try:
        word = trim.trim_word(tester)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}") from None
    lsb = RAIL / trim.CODES

    # VERIFY AT THE CORNER'S OWN SUPPLY AND TEMPERATURE
    own = {code: read(code, word, CORNER_VDD, CORNER_TEMP) for code in VERIFY_CODES}
    verify = max((trim.error_lsb(volts, code, RAIL) for code, volts in own.items()), key=abs)

    # CODE 128 AT THE ENDS
    ends = {}
    for vdd, temp in ENDS:
        same = abs(vdd - CORNER_VDD) < 1e-6 and abs(temp - CORNER_TEMP) < 1e-6
        ends[(vdd, temp)] = own[trim.TRIM_CODE] if same else read(trim.TRIM_CODE, word, vdd, temp)
    error = max((trim.error_lsb(volts, trim.TRIM_CODE, RAIL) for volts in ends.values()), key=abs)

    # The trimmed level at 27 C and 1.2 V lies on the line through the two nominal readings,
    # whose slope the routine has just checked, so it is computed rather than read again.
    nominal = base + word * (probe - base) / trim.PROBE_TRIM
    drift = max(((volts - nominal) / lsb for volts in ends.values()), key=abs)

    print(f"trim_code = {word}")
    print(f"untrimmed_lsb = {trim.error_lsb(base, trim.TRIM_CODE, RAIL):.4f}")
    print(f"verify_lsb = {verify:.4f}")
    print(f"error_lsb = {error:.4f}")
    print(f"drift_lsb = {drift:.4f}")


if __name__ == "__main__":
    main()
