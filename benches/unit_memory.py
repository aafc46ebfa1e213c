# ------------------------------------------------------------------
# unit_memory.py    runs unit_memory.sp on a given unit netlist
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("unit_memory.sp")
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s+=\s+(\S+)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("unit", type=Path, help="netlist holding the sflash_unit subcircuit")
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    args = parser.parse_args()

    # Deck with the unit's include and the kit's models from PDK_ROOT
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = DECK.read_text().splitlines()
    found = set()
    for index, line in enumerate(lines):
        if line.lower().startswith(".include"):
            lines[index] = f".include {args.unit.resolve()}"
            found.add("include")
        elif line.lower().startswith(".lib"):
            lines[index] = f".lib {models} tt"
            found.add("lib")
    if found != {"include", "lib"}:
        sys.exit("unit_memory.sp needs one .include and one .lib line")

    args.run.mkdir(parents=True, exist_ok=True)
    deck = args.run / "unit_memory.sp"
    deck.write_text("\n".join(lines) + "\n")

    # Simulation
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=args.run,
        capture_output=True,
        text=True,
    )
    (args.run / "unit_memory.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {args.run / 'unit_memory.log'}")

    # Figures after the results marker
    output = result.stdout.split("unit_memory results", 1)
    if len(output) < 2:
        sys.exit(f"no results, see {args.run / 'unit_memory.log'}")
    for line in output[1].splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")


if __name__ == "__main__":
    main()
