import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

import effective_table  # noqa: E402

CHAIN = ROOT / "benches" / "chain.inc"


def function_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".func effective(")]
    if len(lines) != 1:
        pytest.fail(f"the chain deck defines effective() {len(lines)} times, not once")
    return lines[0]


def evaluate(line, rows, folder):
    """The effective code that ngspice's parameter arithmetic gives for each row."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ["* effective codes of the chain deck's parameter arithmetic", line]
    deck += [f".csparam e{index}={{effective({code}, {trim}, {gain}, {fine})}}"
             for index, (code, trim, gain, fine, _) in enumerate(rows)]
    deck += ["vdummy node 0 1", "rdummy node 0 1", ".control"]
    deck += [f"print e{index}" for index in range(len(rows))]
    deck += [".endc", ".end", ""]
    (folder / "effective.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "effective.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"(?m)^e(\d+) = (\S+)$", done.stdout))
    if len(printed) != len(rows):
        pytest.fail(f"ngspice printed {len(printed)} of {len(rows)} codes:\n{done.stdout}{done.stderr}")
    return [float(printed[str(index)]) for index in range(len(rows))]


def test_chain_parameters_give_every_row_of_the_table(tmp_path):
    rows = effective_table.read(effective_table.TABLE.read_text())
    found = evaluate(function_line(CHAIN.read_text()), rows, tmp_path)
    missed = [(row, value) for row, value in zip(rows, found) if value != row[4]]
    assert not missed


def test_chain_takes_its_level_from_the_function():
    assert ".param eff={effective(code, trim, gain, fine)}" in CHAIN.read_text().splitlines()


def test_table_catches_a_rounding_left_out(tmp_path):
    rows = effective_table.read(effective_table.TABLE.read_text())
    line = function_line(CHAIN.read_text())
    assert line.count(" + 512) / 1024") == 1
    found = evaluate(line.replace(" + 512) / 1024", ") / 1024"), rows, tmp_path)
    assert any(value != row[4] for row, value in zip(rows, found))
