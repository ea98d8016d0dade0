import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

import effective_table  # noqa: E402

LIBRARY = ROOT / "build/cosim/bitrim_modulator_cosim.so"
VDD = 1.2

# The bit is integrated from the middle of its first slot over 256 slots, which counts one whole
# stream period because the stream repeats every 256 clocks.
DECK = """bitrim logic co-simulation
{logic}
.param vdd={vdd}
xlogic clk rst_n bit vddd 0 bitrim_logic code={code} trim={trim} gain={gain} fine={fine}
vddd vddd 0 {{vdd}}
vclock clk 0 pulse(0 {{vdd}} 60n 1n 1n 61.5n 125n)
vreset rst_n 0 pwl(0 0 20n 0 21n {{vdd}})
.control
save bit
tran 1n 32.5u 0 20n
meas tran area integ v(bit) from=100n to=32.1u
let ones = area / ({vdd} * 125n)
print ones
.endc
.end
"""

PICKS = {
    "positive gain": lambda code, trim, gain, fine, eff: gain > 0 and 0 < eff < 255 and eff != code + trim,
    "odd negative gain": lambda code, trim, gain, fine, eff: gain < 0 and gain % 2 and 0 < eff < 255 and eff != code + trim,
    "half a count of fine": lambda code, trim, gain, fine, eff: gain == 0 and fine == 8 and eff == code + trim + 1,
    "low clamp": lambda code, trim, gain, fine, eff: eff == 0 < code + trim,
    "high clamp": lambda code, trim, gain, fine, eff: eff == 255 > code + trim,
}


def rows():
    table = effective_table.read(effective_table.TABLE.read_text())
    return {name: next(row for row in table if pick(*row)) for name, pick in PICKS.items()}


def ones(folder, code, trim, gain, fine):
    logic = (ROOT / "spice/bitrim_logic.spice").read_text().replace("$ROOT", str(ROOT))
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(logic=logic, vdd=VDD, code=code, trim=trim, gain=gain, fine=fine))
    ran = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    found = re.findall(r"^ones = (\S+)$", ran.stdout, re.M)
    assert ran.returncode == 0 and len(found) == 1, ran.stdout + ran.stderr
    return float(found[0])


@pytest.mark.parametrize("name", PICKS)
def test_ones_over_a_period_give_the_table(name, tmp_path):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: make cosim builds it"
    code, trim, gain, fine, eff = rows()[name]
    counted = ones(tmp_path, code, trim, gain, fine)
    assert counted == pytest.approx(eff, abs=0.1), f"code {code} trim {trim} gain {gain} fine {fine}"
