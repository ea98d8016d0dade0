#!/usr/bin/env python3
"""Write the chain's configuration with every drawn cell back on its schematic.

The README sets the schematic figure of each row beside the extracted one. Both come from
the same benches and limits; this copy only leaves out the [[cell]] tables that point a
cell at its layout, and gives the run a name of its own so that its logs sit apart.
"""

import argparse
import re
import sys
from pathlib import Path


def schematic(text, name):
    """The configuration text without its [[cell]] tables, under a new name."""
    tables = re.split(r"(?m)^(?=\[)", text)
    kept = [table for table in tables if not table.startswith("[[cell]]")]
    if len(kept) == len(tables):
        raise ValueError("the configuration names no drawn cell")
    if re.search(r"(?m)^name\s*=", kept[0]):
        raise ValueError("the configuration already names itself")
    return f'name = "{name}"\n' + "".join(kept)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the chain's configuration")
    parser.add_argument("output", help="configuration to write")
    parser.add_argument("--name", default="bitrim_schematic")
    arguments = parser.parse_args()
    try:
        text = schematic(Path(arguments.config).read_text(), arguments.name)
    except (OSError, ValueError) as error:
        print(f"schematic_config: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
