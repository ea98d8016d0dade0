#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bitrim import model  # noqa: E402

DESIGN = ROOT / "rtl/bitrim_modulator.sv"
STREAM_TOP = "bitrim_modulator_tb"
RESET_TOP = "bitrim_modulator_reset_tb"
CLOCKS = model.CODES + 4

# CASES
# Code and trim pairs at both ends of code plus trim, where the clamp and the trim's sign bit
# matter most, then the agreement codes at a few trims each.
ENDS = [
    (0, -16), (0, -1), (0, 0), (0, 1), (0, 15), (1, -1), (1, 0), (5, -10), (16, -16), (17, -16),
    (128, -16), (128, -1), (128, 0), (128, 15), (129, -1),
    (240, 15), (241, 15), (250, 10), (254, 1), (255, -16), (255, -1), (255, 0), (255, 15),
]
MIDDLE = [
    (40, -16), (40, 3), (40, 15), (96, -7), (96, 0), (96, 12),
    (160, -1), (160, 8), (160, -16), (216, -16), (216, 0), (216, 15),
]
# Gain and fine words as code, trim, gain and fine. A halfway case puts gain (code - 128) + 64 fine
# at 512 modulo 1024, where the rounding takes the half up whatever the sign.
GAINS = [
    (200, 0, -33, 5), (224, -7, -17, 3), (32, 15, -63, 8), (96, 5, -31, 15), (0, 0, -1, 8),
    (0, 0, -64, 0), (255, 0, -64, 0), (64, -16, -64, 15), (255, 0, 63, 0), (128, 3, 63, 15),
    (128, 0, 0, 7), (128, 0, 0, 8), (128, 0, 0, 15), (17, -16, 0, 15),
    (192, 0, 8, 0), (64, 0, -24, 0), (192, 0, -8, 0), (192, 0, -24, 0), (160, 0, -8, 12),
    (0, 0, 63, 0), (3, 0, 63, 0), (2, 4, 63, 0), (252, 0, 63, 0), (250, 2, 62, 15),
]
CASES = [(code, trim_word, 0, 0) for code, trim_word in ENDS + MIDDLE] + GAINS


class BenchError(RuntimeError):
    pass


def count(log, name):
    """The number on the one `name = N` line of a testbench log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*[=:]", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines give {name} in the log, where one is expected")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"unreadable line: {lines[0]}")
    return int(found.group(1))


def write_streams(path, cases=CASES, clocks=CLOCKS):
    """The model's bits for each case, as a header line of code, trim, gain, fine and clocks and then
    the bits."""
    with open(path, "w") as out:
        for code, trim_word, gain, fine in cases:
            bits = [str(bit) for bit in model.stream(code, trim_word, clocks, gain, fine)]
            out.write(f"{code} {trim_word} {gain} {fine} {clocks}\n")
            for start in range(0, clocks, 64):
                out.write(" ".join(bits[start:start + 64]) + "\n")


def simulate(run, top, arguments=()):
    """Compile one testbench with the modulator and run it, returning what it printed."""
    binary = run / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    sources = [str(DESIGN), str(ROOT / "rtl/tb" / f"{top}.sv")]
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl/tb"), "-s", top, "-o", str(binary), *sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (run / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=run)
    (run / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top} with status {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def misses(log):
    return [line for line in log.splitlines() if line.startswith(("miss:", "unknown:"))]


def main():
    parser = argparse.ArgumentParser(description="Run the modulator's stream and reset testbenches in Icarus.")
    parser.add_argument("folder", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic"),
                        help="run folder, $SIGNOFF_DIR under the sign-off, else build/logic")
    run = parser.parse_args().folder.resolve()
    run.mkdir(parents=True, exist_ok=True)

    try:
        # STREAM AGAINST THE MODEL
        streams = run / "streams.txt"
        write_streams(streams)
        log = simulate(run, STREAM_TOP, [f"+streams={streams}"])
        failures = count(log, "failures")

        # A testbench that read fewer cases than were written would report no failures.
        read = (count(log, "cases"), count(log, "checked"))
        if read != (len(CASES), len(CASES) * CLOCKS):
            raise BenchError(f"the testbench read {read[0]} cases and {read[1]} clocks of "
                             f"{len(CASES)} and {len(CASES) * CLOCKS}")

        # RESET
        reset_log = simulate(run, RESET_TOP)
        unknown_outputs = count(reset_log, "unknown_outputs")
        if count(reset_log, "sampled") == 0:
            raise BenchError("the reset test sampled no clock")
    except (BenchError, OSError, model.ModelError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in misses(log) + misses(reset_log):
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
