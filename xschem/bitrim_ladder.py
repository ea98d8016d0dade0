"""Type out bitrim_ladder.sch: four RC sections of unit rhigh segments and unit cap_cmim cells."""

import pathlib

UNIT_LENGTH = "91.73e-6"
PER_ROW = 25

# name, units, reason for the size
RESISTORS = [
    ("R1", 2, "R1: 2 units, 0.595 MOhm. R1/1000 sets the driver size."),
    ("R2", 6, "R2: 6 units, 1.78 MOhm, x3 taper"),
    ("R3", 16, "R3: 16 units, 4.76 MOhm"),
    ("R4", 34, "R4: 34 units, 10.1 MOhm, short of x3 so that the\nlast node stays above the resistor's own capacitance"),
]

# name, node, units, side in um, reason for the size
CAPACITORS = [
    ("C1", "n1", 8, "28.73e-6", "C1: 8 units of 28.73 um, 9.94 pF"),
    ("C2", "n2", 4, "23.67e-6", "C2: 4 units of 23.67 um, 3.38 pF"),
    ("C3", "n3", 1, "27.5e-6", "C3: 1.14 pF"),
    ("C4", "out", 1, "16.1e-6", "C4: 0.39 pF. R4 adds 0.3 pF along its length."),
]

NOTE = """Typed out by bitrim_ladder.py beside this schematic. Units are 0.5 um
by 91.73 um (0.297 MOhm) without bends. That unit puts all four sections within
1.5% of 0.60, 1.80, 4.81 and 10.0 MOhm with counts of 2, 6, 16 and 34, and the
node taps, 2, 8 and 24 units from the input, lie on one edge of the drawn units.
Each resistor's own capacitance lies along it, and the extraction adds the wiring."""


def text(body, x, y, size):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"


def label(x, y, net, count):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count} lab={net}}}"


def schematic():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(text("RC LADDER", 40, -520, 0.4))
    lines.append(text(NOTE, 40, -480, 0.2))
    lines.append("C {ipin.sym} 40 -330 0 0 {name=p1 lab=in}")
    lines.append("C {opin.sym} 40 -300 0 0 {name=p2 lab=out}")
    lines.append("C {iopin.sym} 40 -270 0 0 {name=p3 lab=vss}")

    labels = 0
    y = -100
    node = "in"
    for section, (name, units, reason) in enumerate(RESISTORS, start=1):
        lines.append(text(reason, 40, y - 70, 0.2))
        for unit in range(1, units + 1):
            x = 200 + 80 * ((unit - 1) % PER_ROW)
            if unit > 1 and (unit - 1) % PER_ROW == 0:
                y += 120
            after = f"n{section}" if unit == units else f"r{section}_{unit}"
            if section == len(RESISTORS) and unit == units:
                after = "out"
            lines.append(
                f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name}_{unit} w=0.5e-6 l={UNIT_LENGTH} "
                f"model=rhigh body=vss spiceprefix=X b=0 m=1}}"
            )
            labels += 1
            lines.append(label(x, y - 30, node, labels))
            labels += 1
            lines.append(label(x, y + 30, after, labels))
            node = after
        y += 220

    for name, net, units, side, reason in CAPACITORS:
        lines.append(text(reason, 40, y - 70, 0.2))
        for unit in range(1, units + 1):
            x = 200 + 80 * (unit - 1)
            instance = f"{name}_{unit}" if units > 1 else name
            lines.append(
                f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={instance} model=cap_cmim "
                f"w={side} l={side} m=1 spiceprefix=X}}"
            )
            labels += 1
            lines.append(label(x, y - 30, net, labels))
            labels += 1
            lines.append(label(x, y + 30, "vss", labels))
        y += 200
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = pathlib.Path(__file__).with_suffix(".sch")
    path.write_text(schematic())
