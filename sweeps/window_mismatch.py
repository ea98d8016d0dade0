#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

from sweep import NUMBER, PointError, point, table

CONFIG = "signoff/bitrim.toml"
CORNERS = ("ss_cold", "ff_hot")
VRAIL, VREFL = 0.6, 0.3
LSB = (VRAIL - VREFL) / 256
CODE_128_RATE = 128 / (256 * 125e-9)  # rising edges a second at code 128

# WINDOW BUDGET
# The after-trim terms fixed in volts, each at its limit: offset drift over the 43 K from the
# trim point to 70 C, the OTA's input current through the ladder's 17.2 MOhm, the supply's
# 0.12 V step from 1.2 V against the PSRR, and the edge drift at code 128.
LIMITS = {
    "offset_drift": (2.5, "uV/K", lambda value: value * 1e-6 * 43),
    "input_current": (5.0, "pA", lambda value: value * 1e-12 * 17.2e6),
    "psrr": (66.0, "dB", lambda value: 0.12 * 10 ** (-value / 20)),
    "edge_drift": (0.05, "ns", lambda value: (VRAIL - VREFL) * value * 1e-9 * CODE_128_RATE),
}
ROUNDING_LSB = 0.5


class MismatchError(RuntimeError):
    pass


def samples(runs):
    """Each mismatch sample's drift_lsb, from the trim bench's own output in its run folder."""
    found = {}
    for log in sorted(Path(runs).glob("*sample*/command.log")):
        values = re.findall(rf"(?m)^drift_lsb = ({NUMBER})$", log.read_text())
        if len(values) != 1:
            raise MismatchError(f"{log}: {len(values)} drift_lsb lines, not one")
        found[log.parent.name] = float(values[0])
    if not found:
        raise MismatchError(f"no mismatch sample of the trim bench in {runs}")
    return found


def statistic(output, row="trim_drift"):
    """signoff's own verdict line for the row: its value and whether it was met."""
    lines = re.findall(rf"(?m)^row {row}, (met|missed)(?: on the schematic)?: ({NUMBER}) (.*)$", output)
    if len(lines) != 1:
        raise MismatchError(f"expected one verdict of row {row}, found {len(lines)}")
    verdict, value, rest = lines[0]
    return verdict, float(value), rest


def worst_edge_drift(text):
    """The worst drift line of make driver-skew's table, in ns."""
    match = re.search(rf"(?m)^Worst drift ({NUMBER}) ns at (.*) \(budget", text)
    if not match:
        raise MismatchError("the driver skew table has no worst drift line")
    return float(match[1]), match[2]


def term_volts(name, value):
    return LIMITS[name][2](value)


def main():
    parser = argparse.ArgumentParser(description="Tabulate the window's 3-sigma change of trimmed code 128 and its budget.")
    parser.add_argument("trim_log", help="signoff sim output of the trim bench at vrefl 0.3 V over mismatch")
    parser.add_argument("runs", help="that run's folder of trim bench runs, one a sample")
    parser.add_argument("skew_table", help="make driver-skew's table at vrefl 0.3 V")
    parser.add_argument("output", help="table to write")
    arguments = parser.parse_args()

    output = Path(arguments.trim_log).read_text()
    drifts = samples(arguments.runs)
    verdict, three_sigma, where = statistic(output)
    edge, edge_place = worst_edge_drift(Path(arguments.skew_table).read_text())

    # OTA TERMS AT CODE 128 OF THE WINDOW
    ota = {}
    for corner in CORNERS:
        try:
            ota[corner] = point(CONFIG, "ota_loop", corner, f"build/window_mismatch/ota_{corner}", ("vin=0.45",))
        except PointError as error:
            raise MismatchError(f"ota_loop at {corner}: {error}") from None
    drift_uv = max((abs(found["drift_uv_per_k"]), corner) for corner, found in ota.items())
    current_pa = abs(ota["ff_hot"]["input_pa"])
    psrr = min((found["psrr_db"], corner) for corner, found in ota.items())

    lines = [f"Change of trimmed code 128 to the worst supply and temperature end, vrefl {VREFL:g} V through 300 Ohm,",
             f"in LSB of the window ({LSB * 1e3:.4f} mV), from signoff sim of the trim bench over 10 mismatch samples",
             "at ss_cold and ff_hot on the extracted cells.",
             "",
             f"{'sample':<40} {'drift_lsb':>9}"]
    lines += [f"{name:<40} {value:>9.4f}" for name, value in sorted(drifts.items())]
    lines += ["", f"signoff's verdict on row trim_drift: {verdict}, {three_sigma:.4f} {where}", ""]

    # BUDGET
    measured = {
        "offset_drift": (drift_uv[0], f"ota_loop at 450 mV, {drift_uv[1]}"),
        "input_current": (current_pa, "ota_loop at 450 mV, ff_hot (70 C)"),
        "psrr": (psrr[0], f"ota_loop at 450 mV, {psrr[1]}"),
        "edge_drift": (abs(edge), f"make driver-skew at vrefl 0.3 V, {edge_place}"),
    }
    lines.append(f"{'term':<14} {'measured':>10} {'limit':>8} {'unit':<5} {'volts_uV':>9} {'limit_uV':>9} "
                 f"{'lsb':>7}  source")
    total, total_limit, over = 0.0, 0.0, []
    for name, (value, source) in measured.items():
        limit, unit, _ = LIMITS[name]
        volts, limit_volts = term_volts(name, value), term_volts(name, limit)
        total += volts
        total_limit += limit_volts
        if volts > limit_volts:
            over.append(name)
        lines.append(f"{name:<14} {value:>10.4g} {limit:>8g} {unit:<5} {volts * 1e6:>9.2f} {limit_volts * 1e6:>9.2f} "
                     f"{volts / LSB:>7.4f}  {source}")
    lines += [f"{'rounding':<14} {'':>10} {'':>8} {'':<5} {'':>9} {'':>9} {ROUNDING_LSB:>7.4f}  the trim word's half count",
              "",
              f"Sum of the terms in volts {total * 1e6:.1f} uV ({total / LSB:.3f} LSB) against {total_limit * 1e6:.1f} uV at "
              f"their limits; with rounding {total / LSB + ROUNDING_LSB:.3f} LSB against 1 LSB of the window."]
    if over:
        lines.append("Over its limit: " + ", ".join(over) + ".")
    return table(arguments.output, lines, over or verdict != "met")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MismatchError as error:
        sys.exit(f"window_mismatch: {error}")
