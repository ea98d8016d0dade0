import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
RUN_LINE = ("signoff sim signoff/bitrim.toml dc --corner tt --at code={code} --at trim={trim} --at gain={gain} "
            "--at fine={fine} --at vrefl={vrefl} --out build/run")


def make(*arguments):
    """`make -n` in the project root, so that nothing is built or simulated whatever the check does.
    An outer make's flags are dropped because they would reach this one through the environment."""
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CODE", "TRIM", "GAIN", "FINE", "VREFL")}
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


CODE_ERROR = "CODE={} is not a whole number from 0 to 255"
TRIM_ERROR = "TRIM={} is not a whole number from -16 to 15"
GAIN_ERROR = "GAIN={} is not a whole number from -64 to 63"
FINE_ERROR = "FINE={} is not a whole number from 0 to 15"
VREFL_ERROR = "VREFL={} is not a decimal number from 0 V to 0.3 V"
REFUSED = ([("CODE", value, CODE_ERROR) for value in ["300", "256", "abc", "-1", "12.5", "", "1e2", "+5", "007", "1 2", "%"]]
           + [("TRIM", value, TRIM_ERROR) for value in ["16", "-17", "+3", "1.0", "", "a"]]
           + [("GAIN", value, GAIN_ERROR) for value in ["64", "-65", "--1", "3 4", "0x10"]]
           + [("FINE", value, FINE_ERROR) for value in ["16", "-1", "-0", "08"]]
           + [("VREFL", value, VREFL_ERROR) for value in ["0.31", "0.4", "1", "-0.1", "abc", "0.3.0", "", "'", "0.1 0.2",
                                                         "1e-1", "nan"]])


@pytest.mark.parametrize("name, value, message", REFUSED)
def test_run_refuses_a_setting_before_anything(name, value, message):
    done = make("run", f"{name}={value}")
    assert done.returncode != 0
    assert message.format(value) in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("code", ["0", "128", "255"])
def test_run_takes_code_in_range(code):
    done = make("run", f"CODE={code}")
    assert done.returncode == 0, done.stderr
    assert RUN_LINE.format(code=code, trim=0, gain=0, fine=0, vrefl=0) in done.stdout.splitlines()


def test_run_defaults_to_code_128():
    done = make("run")
    assert done.returncode == 0, done.stderr
    assert RUN_LINE.format(code=128, trim=0, gain=0, fine=0, vrefl=0) in done.stdout.splitlines()


def test_other_targets_ignore_code():
    assert make("netlists", "CODE=300").returncode == 0


@pytest.mark.parametrize("vrefl", ["0", "0.3", ".15", "0.300"])
def test_run_takes_vrefl_in_the_window(vrefl):
    done = make("run", "CODE=40", f"VREFL={vrefl}")
    assert done.returncode == 0, done.stderr
    assert RUN_LINE.format(code=40, trim=0, gain=0, fine=0, vrefl=vrefl) in done.stdout.splitlines()


@pytest.mark.parametrize("trim, gain, fine", [("-16", "-64", "0"), ("15", "63", "15"), ("-3", "-15", "9")])
def test_run_takes_the_trim_words(trim, gain, fine):
    done = make("run", "CODE=32", f"TRIM={trim}", f"GAIN={gain}", f"FINE={fine}")
    assert done.returncode == 0, done.stderr
    assert RUN_LINE.format(code=32, trim=trim, gain=gain, fine=fine, vrefl=0) in done.stdout.splitlines()
