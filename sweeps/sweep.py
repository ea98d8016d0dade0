import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PointError(RuntimeError):
    pass


def result_head(bench, corner):
    """The start of the result line that signoff sim prints for a bench and corner, with any settings."""
    return re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: [\w.=]+)*: ")


def figures(output, bench, corner, folder=None):
    """The name=value figures of the one result line that signoff sim prints for a bench and corner.
    signoff shortens a long line to its first figures and a count of the rest, which are then read
    from the bench's own log in the run folder."""
    head = result_head(bench, corner)
    lines = [line for line in output.splitlines() if head.match(line)]
    if len(lines) != 1:
        raise PointError(f"expected one result line of {bench} at {corner}, found {len(lines)}")
    shortened = re.search(r" and (\d+) more$", lines[0])
    found = shown(lines[0][:shortened.start()] if shortened else lines[0], bench, corner)
    if not shortened:
        return found
    if folder is None:
        raise PointError(f"the result line of {bench} at {corner} is shortened and no run folder is given")
    logged = log_figures(folder, bench)
    rest = int(shortened[1])
    if len(logged) != len(found) + rest or any(logged.get(name) != value for name, value in found.items()):
        raise PointError(f"the log of {bench} at {corner} does not hold the figures of its result line")
    return logged


def log_figures(folder, bench):
    """The name = value lines that a command bench printed, from its one log under the run folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise PointError(f"expected one log of {bench} under {folder}, found {len(logs)}")
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", logs[0].read_text()):
        if name in found:
            raise PointError(f"{logs[0]} gives {name} twice")
        found[name] = float(value)
    return found


def shown(line, bench, corner):
    """The figures written out on a result line."""
    found = {}
    for field in line.split(": ", 1)[1].split(","):
        field = field.strip()
        if not field:
            continue
        match = re.fullmatch(rf"(\w+)=({NUMBER})", field)
        if not match:
            raise PointError(f"cannot read '{field}' of {bench} at {corner}")
        found[match[1]] = float(match[2])
    if not found:
        raise PointError(f"{bench} at {corner} printed no figure")
    return found


def point(config, bench, corner, out, at=(), extra=()):
    """Run one bench at one corner and return its figures."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), *extra]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(output)
    if done.returncode and not rows_missed_only(output, bench, corner):
        raise PointError(f"signoff sim exited with {done.returncode}: {output.strip()[-300:]}")
    return figures(output, bench, corner, out)


def rows_missed_only(output, bench, corner):
    """True when signoff sim failed only because it judged a row missed at this point: it printed
    the bench's result line, its row verdicts and its closing line, and nothing else. A sweep
    tabulates and judges such a point itself."""
    head = result_head(bench, corner)
    verdict = re.compile(r"row \w+, (met|missed)(?: on the schematic)?: ")
    lines = [line for line in output.splitlines() if line.strip()]
    others = [line for line in lines
              if not (head.match(line) or verdict.match(line) or line.startswith("Not a sign-off."))]
    missed = [line for line in lines if (found := verdict.match(line)) and found[1] == "missed"]
    results = [line for line in lines if head.match(line)]
    return len(results) == 1 and bool(missed) and not others


def table(path, lines, failed):
    """Write and print a result table, and give the exit status for its failed points."""
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    print(text)
    return 1 if failed else 0


def largest(values):
    """The (value, place) pair of largest magnitude, or None when there is none."""
    return max(values, key=lambda item: abs(item[0]), default=None)
