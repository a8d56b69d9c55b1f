"""reports/kit_compare.md: each library cell beside its kit counterpart, both run through our characteriser."""
import argparse
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .cells import MAPPED, PAIRS, kit_liberty
from .deck import SLEWS_NS
from .figures import at, fo4, from_liberty, pin_capacitance, settled_stage, switching_energy
from .mapped import Timed, from_summary
from .tables import load_corner, read_json

SLEW_NS = 0.04
LOAD_PF = 0.01


def worst_arc(cell):
    """The input whose mean of rise and fall delay is greatest at the report's point."""
    return max(cell.arcs, key=lambda arc: at(cell, arc, "cell_rise", SLEW_NS, LOAD_PF) + at(cell, arc, "cell_fall", SLEW_NS, LOAD_PF))


def figures(cell):
    arc = worst_arc(cell)
    stage = max(sum(fo4(cell, each.pin)) / 2 for each in cell.arcs)
    return {
        "area_um2": cell.area_um2,
        "input_ff": max(pin_capacitance(cell, pin) for pin in cell.inputs) * 1e3,
        "delay_rise_ps": at(cell, arc, "cell_rise", SLEW_NS, LOAD_PF) * 1e3,
        "delay_fall_ps": at(cell, arc, "cell_fall", SLEW_NS, LOAD_PF) * 1e3,
        "slew_rise_ps": at(cell, arc, "rise_transition", SLEW_NS, LOAD_PF) * 1e3,
        "slew_fall_ps": at(cell, arc, "fall_transition", SLEW_NS, LOAD_PF) * 1e3,
        "fo4_ps": stage * 1e3,
        "leakage_pw": cell.leakage_pw,
        "energy_fj": switching_energy(cell, arc, SLEW_NS, LOAD_PF) * 1e3,
        "pin": arc.pin,
    }


def composite_figures(timed):
    """The report's figures for a composite, timed through its cells' kit Liberty at the report's point."""
    def point(pin, edge, slew=SLEW_NS, load=LOAD_PF):
        return timed.point(pin, edge, slew, load)

    def stage(pin):
        load = 4 * timed.input_capacitance(pin)
        names = {"cell_rise": ("rise", 0), "cell_fall": ("fall", 0), "rise_transition": ("rise", 1),
                 "fall_transition": ("fall", 1)}

        def timing(name, slew):
            edge, column = names[name]
            return point(pin, edge, slew, load)[column]
        return sum(settled_stage(timing, timed.sense(pin), SLEWS_NS[0])) / 2

    inputs = timed.mapping.inputs
    pin = max(inputs, key=lambda each: point(each, "rise")[0] + point(each, "fall")[0])
    rise, fall = point(pin, "rise"), point(pin, "fall")
    return {
        "area_um2": timed.area_um2(),
        "input_ff": max(timed.input_capacitance(each) for each in inputs) * 1e3,
        "delay_rise_ps": rise[0] * 1e3,
        "delay_fall_ps": fall[0] * 1e3,
        "slew_rise_ps": rise[1] * 1e3,
        "slew_fall_ps": fall[1] * 1e3,
        "fo4_ps": max(stage(each) for each in inputs) * 1e3,
        "leakage_pw": timed.leakage_pw(),
        "energy_fj": None,
        "pin": pin,
    }


ROWS = [
    ("area_um2", "Area (um2)"),
    ("input_ff", "Input capacitance, largest pin (fF)"),
    ("delay_rise_ps", "Delay, output rising (ps)"),
    ("delay_fall_ps", "Delay, output falling (ps)"),
    ("slew_rise_ps", "Slew, output rising (ps)"),
    ("slew_fall_ps", "Slew, output falling (ps)"),
    ("fo4_ps", "FO4 stage delay (ps)"),
    ("leakage_pw", "Leakage, mean of input states (pW)"),
    ("energy_fj", "Switching energy, one rise and one fall (fJ)"),
]


def number(value):
    if value is None:
        return "n/a"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if theirs else "n/a"


def counted(mapping):
    words = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
    parts = [f"{words.get(count, count)} {cell}" for cell, count in mapping.counts().items()]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def mapped_note(kit, record):
    mapping = from_summary(record)
    wiring = "; ".join(f"{each.name} {each.cell} ({', '.join(f'{pin}={net}' for pin, net in each.pins.items())})"
                       for each in mapping.instances)
    return [
        f"The kit has no cell for {mapping.function.liberty()}, so {kit} is the function of {record['rtl']} as "
        f"{record['yosys'].split(' (')[0]} maps it onto the cells of {Path(record['liberty']).stem}: "
        f"{counted(mapping)}, {record['area_um2']:.4g} um2 by the kit's LEF. Its instances are {wiring}. Our characteriser ran it as "
        "one subcircuit of the kit cells' extracted netlists, joined without wires. Its kit Liberty column is "
        "timed through those cells' own tables, input to output, with each inner net loaded by the Liberty "
        "capacitance of the pins it drives. The Liberty has no switching energy for the composite, because its "
        "internal power leaves out the charge of the inner nets, so that row reads n/a.",
        "",
    ]


def corner_section(corner, ours, kit_ours, kit_own, records=None):
    records = records or {}
    counterparts = {**PAIRS, **MAPPED}
    lines = [f"## {corner}", ""]
    unpaired = sorted(set(ours) - set(counterparts))
    if unpaired:
        raise ValueError(f"{corner}: no kit counterpart named for {', '.join(unpaired)}")
    for cell in [name for name in counterparts if name in ours]:
        kit = counterparts[cell]
        if kit not in kit_ours or kit not in kit_own:
            raise ValueError(f"{corner}: no figures for {kit}, the counterpart of {cell}")
        own = kit_own[kit]
        left, middle = figures(ours[cell]), figures(kit_ours[kit])
        right = composite_figures(own) if isinstance(own, Timed) else figures(own)
        lines += [f"### {cell} and {kit}", ""]
        if kit in records:
            lines += mapped_note(kit, records[kit])
        lines += [
            f"| Figure | {cell} | {kit}, our characteriser | {kit}, kit Liberty | STAVE / kit, same characteriser |",
            "|---|---|---|---|---|",
        ]
        for name, label in ROWS:
            lines.append(f"| {label} | {number(left[name])} | {number(middle[name])} | {number(right[name])} | "
                         f"{ratio(left[name], middle[name])} |")
        lines += ["", f"Slowest input at the report's point: {left['pin']} of {cell}, {middle['pin']} of {kit} "
                      f"({right['pin']} in the kit's Liberty).", ""]
    return lines


FIGURES = {
    "fo4_rise": "FO4 stage delay, output rising",
    "fo4_fall": "FO4 stage delay, output falling",
    "cell_rise": "Delay at the point, output rising",
    "cell_fall": "Delay at the point, output falling",
    "rise_transition": "Slew at the point, output rising",
    "fall_transition": "Slew at the point, output falling",
}


def second_simulations(rows):
    if not rows:
        raise ValueError("the second simulations gave no rows")
    lines = [
        "## Second simulations",
        "",
        "`python -m stave.char.crosscheck`, run by `make report` before this file is written, simulates two "
        "inverters again in decks of their own. The FO4 figures come from a chain in which every stage drives four "
        "copies of the cell, and the point figures from one run at exactly 40 ps and 10 fF, where the tables are "
        "interpolated. The report is not written unless each figure lies within its tolerance of the tables.",
        "",
        "| Cell | Corner | Figure | Tables (ps) | Second simulation (ps) | Difference (%) | Tolerance (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {FIGURES[row['figure']]} | {row['tables_ns'] * 1e3:.1f} | "
                     f"{row['simulated_ns'] * 1e3:.1f} | {row['difference_pct']:+.1f} | {row['tolerance_pct']:g} |")
    return lines + [""]


def write(char, out, crosscheck_rows):
    char = Path(char)
    run = read_json(char / "run.json", "characterisation run")
    lines = [
        "# Comparison with the kit",
        "",
        "This file is generated by `python -m stave.char.report` (`make report`) from the characterisation run in "
        f"build/char, which `make char` made with `python -m stave.char` and {run['ngspice']} on the netlists that "
        "`signoff extract` wrote. Both columns headed by a cell name were characterised in that run, by the same "
        "decks, so they compare like with like. The kit's Liberty column is read from the kit's own Liberty file of "
        "the corner by the same interpolation, and it was made with other netlists and benches.",
        "",
        f"Delay, slew and energy are read at {SLEW_NS * 1e3:.0f} ps input slew (20 % to 80 %) and "
        f"{LOAD_PF * 1e3:.0f} fF load, on the slowest input and, where the function allows several states of the "
        "other inputs, the slowest of them. FO4 is the mean of the rise and fall stage delay of a chain in which "
        "each cell drives four copies of its own input, with slews iterated to their fixed point, for the slowest "
        "input. Switching energy is the internal energy of one rise and one fall of the output: the supply energy "
        "less leakage and less the CV2 that charges the load.",
        "",
    ]
    crosscheck = read_json(crosscheck_rows, "second simulations")
    for corner in run["corners"]:
        ours = {cell.name: cell for cell in load_corner(char / corner, kit=False)}
        kit_ours = {cell.name: cell for cell in load_corner(char / corner, kit=True)}
        records = {name: read_json(char / f"{name}.json", f"mapping of {name}")
                   for name in kit_ours if name in MAPPED.values()}
        library = parse_liberty(kit_liberty(corner).read_text())
        kit_own = {name: Timed(from_summary(records[name]), library) if name in records
                   else from_liberty(library, name, {"name": corner}) for name in kit_ours}
        lines += corner_section(corner, ours, kit_ours, kit_own, records)
    lines += second_simulations(crosscheck)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.report")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--crosscheck", default="build/crosscheck/rows.json")
    parser.add_argument("--out", default="reports/kit_compare.md")
    args = parser.parse_args()
    try:
        write(args.char, args.out, args.crosscheck)
    except (ValueError, KeyError) as error:
        print(f"kit comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
