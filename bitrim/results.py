"""Block results of the model's own benches, read from ngspice's output."""
import re

import numpy as np


class ResultError(ValueError):
    pass


def ac_table(path, count):
    """Complex v(lad), v(out) and i(vin) at each frequency of an ngspice wrdata table."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ResultError(f"cannot read {path.name}: {error}") from None
    if table.ndim != 2 or table.shape != (count, 9):
        raise ResultError(f"{path.name} holds {table.shape}, not {count} rows of three complex values")
    if not np.allclose(table[:, 0], table[:, 3]) or not np.allclose(table[:, 0], table[:, 6]):
        raise ResultError(f"{path.name} has mismatched frequency columns")
    frequencies = table[:, 0]
    ladder = table[:, 1] + 1j * table[:, 2]
    output = table[:, 4] + 1j * table[:, 5]
    current = table[:, 7] + 1j * table[:, 8]
    if not np.all(np.isfinite([ladder, output, current])):
        raise ResultError(f"{path.name} holds a value that is not finite")
    return frequencies, ladder, output, current


def noise_sources(log):
    """The output noise total and each noise source's integrated output noise, in volts. Only
    the sources are read: in this ngspice the per-device sums of compiled models are wrong."""
    totals = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)\s*$", log)
    if len(totals) != 1:
        raise ResultError(f"{len(totals)} output noise totals printed, not one")
    sources = {}
    for name, value in re.findall(r"(?m)^onoise_total_(.+?)\s*=\s*(\S+)\s*$", log):
        device_sum = re.fullmatch(r"n\.[\w.]+\.(nr1|nsg13_lv_[np]mos)", name)
        if not device_sum:
            sources[name] = float(value)
    total = float(totals[0])
    if not sources or not np.isfinite(total) or total <= 0:
        raise ResultError("no output noise")
    power = sum(value ** 2 for value in sources.values())
    if abs(power - total ** 2) > 0.01 * total ** 2:
        raise ResultError(f"the noise sources add to {np.sqrt(power):.4g} V, not the total {total:.4g} V")
    return total, sources


def rhigh_sources(sources):
    """The noise sources of the rhigh resistors, in the ladder and elsewhere."""
    return {name for name in sources if re.search(r"\.nr1_", name)}
