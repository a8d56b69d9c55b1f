import argparse
import functools
import json
import os
import subprocess
import sys
import time

from liberty.parser import parse_liberty

from .cells import MAPPED, PAIRS, ROOT, corners, kit_cell, kit_liberty, library_cells, own_cell
from .mapped import DESIGNS, MappingError, composite_cell, kit_cells
from .run import characterise


@functools.cache
def kit_library():
    return parse_liberty(kit_liberty(corners()[0].name).read_text())


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--lef", default=str(ROOT / "build/lef/stave.lef"), help="LEF of the library cells, for their area")
    parser.add_argument("--list", action="store_true", help="print the cells to extract and stop")
    parser.add_argument("cells", nargs="*", help="default: the library's cells and their kit counterparts")
    args = parser.parse_args()

    counterparts = {**PAIRS, **MAPPED}
    names = args.cells or library_cells() + [counterparts[name] for name in library_cells() if name in counterparts]

    # A composite is extracted as the kit cells that yosys maps it onto.
    if args.list:
        extracted = []
        for name in names:
            try:
                extracted += kit_cells(name, kit_library()) if name in DESIGNS else [name]
            except MappingError as error:
                print(error, file=sys.stderr)
                return 1
        print(" ".join(dict.fromkeys(extracted)))
        return 0

    cells = []
    for name in names:
        if name in DESIGNS:
            try:
                os.makedirs(args.out, exist_ok=True)
                cells.append(composite_cell(name, kit_library(), args.netlists, args.out))
            except MappingError as error:
                print(error, file=sys.stderr)
                return 1
            continue
        netlist = os.path.join(args.netlists, f"{name}.spice")
        if not os.path.exists(netlist):
            print(f"{name}: no extracted netlist {netlist}", file=sys.stderr)
            return 1
        if name.startswith("sg13g2_"):
            cells.append(kit_cell(name, netlist, kit_library()))
        else:
            cells.append(own_cell(name, netlist, args.lef))

    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = [word for word in version.split() if word.startswith("ngspice-")]
    if not found:
        print(f"ngspice --version printed no version: {version.strip()}", file=sys.stderr)
        return 1

    summary_path = os.path.join(args.out, "run.json")
    if os.path.exists(summary_path):
        os.remove(summary_path)
    begin = time.monotonic()
    chosen = corners()
    try:
        count = characterise(cells, chosen, args.out, args.jobs)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    summary = {"ngspice": found[0], "cells": names, "corners": [corner.name for corner in chosen], "runs": count}
    with open(summary_path, "w") as file:
        json.dump(summary, file, indent=1)
    print(f"{count} runs for {len(cells)} cells in {time.monotonic() - begin:.0f} s on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
