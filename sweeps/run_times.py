#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TimeError(RuntimeError):
    pass


def runs(spec):
    """(bench, run, start, end, chain_us) of every run under a sign-off run's spec folder.

    signoff writes a run's command line (run.log.cmd for a deck, command.log.cmd for a
    command) as it starts it and its log (run.log or command.log) until it ends, so their
    modification times bound the run. chain_us is the simulated chain time that a chain deck
    prints, or None."""
    found = []
    commands = sorted(Path(spec).glob("*/*/run.log.cmd")) + sorted(Path(spec).glob("*/*/command.log.cmd"))
    for command in commands:
        folder = command.parent
        log = command.with_suffix("")
        if not log.is_file():
            raise TimeError(f"{folder} has no {log.name}")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise TimeError(f"{folder} ends before it starts")
        printed = re.findall(r"(?m)^chain_us\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
        if len(printed) > 1:
            raise TimeError(f"{folder} prints chain_us {len(printed)} times")
        chain_us = None
        if printed:
            if not re.fullmatch(NUMBER, printed[0]) or float(printed[0]) <= 0:
                raise TimeError(f"{folder} prints chain_us = {printed[0]}")
            chain_us = float(printed[0])
        found.append((folder.parent.name, folder.name, start, end, chain_us))
    if not found:
        raise TimeError(f"no runs under {spec}")
    return found


def summary(found):
    """The table's lines: every run from the group's first start, each bench's total, and the group."""
    first = min(start for _, _, start, _, _ in found)
    last = max(end for _, _, _, end, _ in found)
    lines = [f"{'bench':<14}{'run':<28}{'start_s':>9}{'end_s':>9}{'duration_s':>12}"]
    for bench, run, start, end, _ in sorted(found, key=lambda item: item[2]):
        lines.append(f"{bench:<14}{run:<28}{start - first:>9.0f}{end - first:>9.0f}{end - start:>12.0f}")

    lines += ["", f"{'bench':<14}{'runs':>6}{'summed_s':>10}{'longest_s':>11}"]
    for bench in sorted({item[0] for item in found}):
        times = [end - start for name, _, start, end, _ in found if name == bench]
        lines.append(f"{bench:<14}{len(times):>6}{sum(times):>10.0f}{max(times):>11.0f}")

    durations = [(end - start, f"{bench} {run}") for bench, run, start, end, _ in found]
    longest = max(durations)
    lines += ["", f"summed run time {sum(d for d, _ in durations):.0f} s, wall time {last - first:.0f} s",
              f"longest run {longest[0]:.0f} s ({longest[1]})"]

    chain = [(end - start, chain_us) for _, _, start, end, chain_us in found if chain_us]
    if chain:
        seconds, microseconds = sum(d for d, _ in chain), sum(us for _, us in chain)
        lines.append(f"chain decks: {seconds / microseconds:.2f} s of run time a simulated microsecond "
                     f"over {len(chain)} runs and {microseconds:.0f} us")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run times of a sign-off run's simulations.")
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/bitrim/spec")
    parser.add_argument("output", help="table to write")
    arguments = parser.parse_args()
    try:
        lines = summary(runs(arguments.spec))
    except TimeError as error:
        sys.exit(f"run_times: {error}")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
