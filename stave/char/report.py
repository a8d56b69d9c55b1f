"""reports/kit_compare.md: each library cell beside its kit counterpart, both run through our characteriser."""
import argparse
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import crosscheck, kickback
from .cells import MAPPED, PAIRS, kit_liberty
from .deck import SLEWS_NS
from .figures import (at, clock_edge_energy, fo4, from_liberty, from_liberty_flop, pin_capacitance, pulse_width,
                      requirement, settled_stage, switching_energy)
from .mapped import Timed, from_summary
from .tables import load_corner, read_json

SLEW_NS = 0.04
LOAD_PF = 0.01
ROW_UM = 3.78
SITE_UM = 0.48


def worst_arc(cell):
    """The input whose mean of rise and fall delay is greatest at the report's point."""
    return max(cell.arcs, key=lambda arc: at(cell, arc, "cell_rise", SLEW_NS, LOAD_PF) + at(cell, arc, "cell_fall", SLEW_NS, LOAD_PF))


def grid(cell):
    """The slews and loads of a cell's runs, over which both cells of a pair take their input capacitance."""
    return cell.slews_ns, cell.loads_pf


def figures(cell, points=None):
    """The report's figures; points (slews, loads) limits the runs that input capacitance is taken over."""
    arc = worst_arc(cell)
    stage = max(sum(fo4(cell, each.pin, points)) / 2 for each in cell.arcs)
    return {
        "area_um2": cell.area_um2,
        "input_ff": max(pin_capacitance(cell, pin, points) for pin in cell.inputs) * 1e3,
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
        if ours[cell].sequential is not None:
            lines += flop_section(cell, kit, ours[cell], kit_ours[kit], kit_own[kit])
            continue
        own = kit_own[kit]
        points = grid(kit_ours[kit])
        left, middle = figures(ours[cell], points), figures(kit_ours[kit], points)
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


# FLIP-FLOPS

def flop_figures(cell, points=None):
    """The report's figures for a flip-flop, each at 40 ps on every input edge and 10 fF on Q; points as figures()."""
    sequential = cell.sequential
    arc = cell.arc(sequential.clock)
    rise = at(cell, arc, "cell_rise", SLEW_NS, LOAD_PF)
    fall = at(cell, arc, "cell_fall", SLEW_NS, LOAD_PF)
    setup_edge, setup = requirement(cell, "setup", SLEW_NS, SLEW_NS)
    hold_edge, hold = requirement(cell, "hold", SLEW_NS, SLEW_NS)
    return {
        "area_um2": cell.area_um2,
        "clock_q_rise_ps": rise * 1e3,
        "clock_q_fall_ps": fall * 1e3,
        "clock_q_ps": max(rise, fall) * 1e3,
        "slew_rise_ps": at(cell, arc, "rise_transition", SLEW_NS, LOAD_PF) * 1e3,
        "slew_fall_ps": at(cell, arc, "fall_transition", SLEW_NS, LOAD_PF) * 1e3,
        "setup_ps": setup * 1e3,
        "hold_ps": hold * 1e3,
        "pulse_high_ps": pulse_width(cell, "high", SLEW_NS) * 1e3,
        "pulse_low_ps": pulse_width(cell, "low", SLEW_NS) * 1e3,
        "clock_ff": pin_capacitance(cell, sequential.clock, points) * 1e3,
        "data_ff": pin_capacitance(cell, sequential.data, points) * 1e3,
        "leakage_pw": cell.leakage_pw,
        "energy_fj": clock_edge_energy(cell, SLEW_NS, LOAD_PF) * 1e3,
        "setup_edge": setup_edge,
        "hold_edge": hold_edge,
    }


FLOP_ROWS = [
    ("area_um2", "Area (um2)"),
    ("clock_q_rise_ps", "Clock to Q, output rising (ps)"),
    ("clock_q_fall_ps", "Clock to Q, output falling (ps)"),
    ("clock_q_ps", "Clock to Q, worst edge (ps)"),
    ("slew_rise_ps", "Slew of Q, rising (ps)"),
    ("slew_fall_ps", "Slew of Q, falling (ps)"),
    ("setup_ps", "Setup, worse D edge (ps)"),
    ("hold_ps", "Hold, worse D edge (ps)"),
    ("pulse_high_ps", "Minimum CLK pulse, high (ps)"),
    ("pulse_low_ps", "Minimum CLK pulse, low (ps)"),
    ("clock_ff", "CLK capacitance (fF)"),
    ("data_ff", "D capacitance (fF)"),
    ("leakage_pw", "Leakage, mean of states (pW)"),
    ("energy_fj", "Energy per clock edge (fJ)"),
]

EDGES = {"rise": "rising", "fall": "falling"}


def exact(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def positive_ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if ours > 0 and theirs > 0 else "n/a"


def sites(cell):
    """Width of a cell in sites of the row; ValueError unless its area makes a whole number of them."""
    width = cell.area_um2 / ROW_UM / SITE_UM
    if not abs(width - round(width)) < 1e-3:
        raise ValueError(f"{cell.name}: area {cell.area_um2} um2 is {width:.4f} sites, not a whole number")
    return round(width)


def held_text(held, kit):
    if not held:
        raise ValueError(f"{kit}: no pin is held, so it is no flip-flop with its reset tied off")
    return " and ".join(f"{pin} held {'high' if level else 'low'}" for pin, level in held.items())


def flop_section(cell, kit, ours, kit_ours, kit_own):
    """Lines of one flip-flop and its kit counterpart at one corner."""
    for data in (kit_ours, kit_own):
        if data.sequential is None:
            raise ValueError(f"{kit}, the counterpart of the flip-flop {cell}, has no flip-flop figures")
    points = grid(kit_ours)
    left, middle, right = flop_figures(ours, points), flop_figures(kit_ours, points), flop_figures(kit_own)
    lines = [
        f"### {cell} and {kit}",
        "",
        f"Clock to Q and the slew of Q are read at {SLEW_NS * 1e3:.0f} ps CLK slew and {LOAD_PF * 1e3:.0f} fF. Setup "
        f"and hold are read at {SLEW_NS * 1e3:.0f} ps D and CLK slew by bilinear interpolation in the tables, as "
        "OpenSTA reads them, and each row gives the greater of D rising and D falling. Our characteriser takes both "
        "flip-flops' setup and hold at a clock to Q 10 % over its settled value (Cells, section Setup and hold), "
        "and the kit's Liberty by its own criterion. The minimum pulse widths "
        f"are read at {SLEW_NS * 1e3:.0f} ps CLK slew. Energy per clock edge is the mean internal energy of the four "
        "CLK edges of two cycles in which Q switches once: a CLK rise that switches Q (the mean of Q rising and Q "
        f"falling at {LOAD_PF * 1e3:.0f} fF), a CLK rise that leaves Q as it is and two CLK falls. The last three "
        "have D equal to Q and take the greater energy of Q low and Q high, as the characteriser keeps it. All "
        f"four are read at {SLEW_NS * 1e3:.0f} ps CLK slew, and the kit's Liberty column takes the same edges from "
        "its internal_power groups. A ratio is left out where either figure is not positive, as a hold time often "
        "is not.",
        "",
        f"| Figure | {cell} | {kit}, our characteriser | {kit}, kit Liberty | STAVE / kit, same characteriser |",
        "|---|---|---|---|---|",
    ]
    for name, label in FLOP_ROWS:
        lines.append(f"| {label} | {exact(left[name])} | {exact(middle[name])} | {exact(right[name])} | "
                     f"{positive_ratio(left[name], middle[name])} |")
    lines += [
        "",
        f"The kit has no flip-flop without a reset. {kit} is the one a user of the kit would take, and it was run "
        f"with {held_text(kit_ours.sequential.held, kit)}. {cell} is {sites(ours)} sites wide against "
        f"{sites(kit_ours)} for {kit}, and most of that saving comes from having no reset devices.",
        "",
        f"The worse setup comes from D {EDGES[left['setup_edge']]} in {cell} and D {EDGES[middle['setup_edge']]} in "
        f"{kit} (D {EDGES[right['setup_edge']]} in the kit's Liberty), the worse hold from D "
        f"{EDGES[left['hold_edge']]} and D {EDGES[middle['hold_edge']]} (D {EDGES[right['hold_edge']]}).",
        "",
    ]
    return lines


FIGURES = {
    "cell_rise": "Delay, output rising",
    "cell_fall": "Delay, output falling",
    "rise_transition": "Slew, output rising",
    "fall_transition": "Slew, output falling",
    "input_capacitance": "Input capacitance",
    "switching_energy": "Switching energy, one rise and one fall",
    "fo4": "FO4 stage delay",
    "clock_q_rise": "Clock to Q, output rising",
    "clock_q_fall": "Clock to Q, output falling",
    "clock_energy": "Energy per clock edge",
    "setup_rise": "Setup, D rising",
    "setup_fall": "Setup, D falling",
    "hold_rise": "Hold, D rising",
    "hold_fall": "Hold, D falling",
    "pulse_high": "Minimum CLK pulse, high",
    "pulse_low": "Minimum CLK pulse, low",
}


def figure_label(name):
    if name.startswith("leakage_"):
        return f"Leakage, {name[len('leakage_'):-1]} at {name[-1]}"
    if name.endswith("_off_grid"):
        return f"{FIGURES[name[:-len('_off_grid')]]}, {crosscheck.OFF_GRID_SLEW_NS * 1e3:g} ps D and CLK slew"
    return FIGURES[name]


def second_row(row):
    scale, unit = crosscheck.SHOWN[row["unit"]]
    table = row["table"] * scale
    if row["simulated"] is None and row["missed"] is None:
        simulated = f"works at {row['taken'] * scale:.4g}"
        difference = "not optimistic"
        tolerance = f"+{(row['taken'] - row['table']) * scale:.3g}"
    elif row["simulated"] is None:
        simulated = f"fails at {row['missed'] * scale:.4g}, works at {row['taken'] * scale:.4g}"
        difference = "within"
        tolerance = f"-{row['tolerance'] * scale:.3g} / +{(row['taken'] - row['table']) * scale:.3g}"
    else:
        simulated = f"{row['simulated'] * scale:.4g}"
        difference = f"{row['difference'] * scale:+.3g}"
        tolerance = f"±{row['tolerance'] * scale:.3g}"
    return (f"| {row['cell']} | {row['corner']} | {figure_label(row['figure'])} ({unit}) | {table:.4g} | {simulated} | "
            f"{difference} | {tolerance} |")


def second_simulations(rows):
    if not rows:
        raise ValueError("the second simulations gave no rows")
    point = f"{crosscheck.POINT_SLEW_NS * 1e3:g} ps and {crosscheck.POINT_LOAD_PF * 1e3:g} fF"
    lines = [
        "## Second simulations",
        "",
        "signoff's arcs check runs our own cells again, so `python -m stave.char.crosscheck`, run by `make report` "
        f"before this file is written, runs only the kit's side again in decks of its own: {crosscheck.INVERTER} for "
        f"the combinational kinds and {crosscheck.FLOP} for the flip-flop's. Each kind is taken at one grid point of "
        f"the kit cell's tables, where no interpolation stands between tables and deck: delay, slew, input "
        f"capacitance and switching energy at {point}, clock to Q at "
        f"{crosscheck.CLOCK_Q_SLEW_NS * 1e3:g} ps CLK slew and {crosscheck.CLOCK_Q_LOAD_PF * 1e3:g} fF, energy per "
        f"clock edge at {crosscheck.ENERGY_SLEW_NS * 1e3:g} ps and {crosscheck.ENERGY_LOAD_PF * 1e3:g} fF, setup "
        f"and hold at {crosscheck.CONSTRAINT_DATA_SLEW_NS * 1e3:g} ps D slew and "
        f"{crosscheck.CONSTRAINT_CLOCK_SLEW_NS * 1e3:g} ps CLK slew, and pulse width at "
        f"{crosscheck.PULSE_SLEW_NS * 1e3:g} ps CLK slew. FO4 comes from a chain in which every stage drives four "
        "copies of the cell, and leakage from a DC sweep of the input. The report is not written unless each "
        "figure lies within its tolerance of the tables.",
        "",
        "Each tolerance follows from the two methods. A delay, slew or clock to Q is measured within one largest "
        "time step of each deck, and a slew has two such crossings. Input charge and supply energy are integrated "
        "by the same trapezoidal rule that conserves a capacitor's charge at any step, so the tolerance is the "
        "change of the second deck's figure from its own fine step to the characteriser's step, and twice ngspice's "
        "relative tolerance of 1e-3. Leakage takes that relative tolerance and the absolute current tolerance of "
        "1 pA for each current of both runs. FO4 adds to the chain's step the characteriser's step at the grid "
        "points around the settled slew and load, and the bilinear reading's error estimated from the curvature of "
        "the table. Setup, hold and pulse width are judged by two trials with the characteriser's own criterion "
        "(Cells, section Setup and hold): the constraint must work one bisection step and one time step above the "
        "table, and fail two bisection steps and one time step below it. The characteriser keeps the last value "
        "that worked, which takes one bisection step, and the second leaves room for the two decks' time steps, so a "
        "time step that moves a boundary further fails the check. At every "
        "point the rise and fall of a figure given per edge lie more than twice the tolerance apart, or for a "
        "constraint more than twice one bisection step and one time step, so exchanged edges fail.",
        "",
        f"Our own {crosscheck.OWN_FLOP} is run again here only between the grid points of its setup and hold "
        f"tables, at {crosscheck.OFF_GRID_SLEW_NS * 1e3:g} ps D and CLK slew, which signoff's arcs check does not "
        "reach. There a trial one bisection step and one time step above the bilinear reading must work, so that "
        "the reading is never optimistic by more than the bisection step. Its setup and hold at grid points are "
        "searched again in reports/setup_hold.md.",
        "",
        "| Cell | Corner | Figure | Tables | Second simulation | Difference | Tolerance |",
        "|---|---|---|---|---|---|---|",
    ]
    return lines + [second_row(row) for row in rows] + [""]


# D KICKBACK
DRIVER_LABELS = {kickback.INVERTER: kickback.INVERTER, kickback.RESISTOR: "10 kOhm"}


def kickback_section(data, corners):
    """Lines of the D kickback section from a kickback.json that kickback.load() has checked."""
    if [corner["name"] for corner in data["corners"]] != list(corners):
        raise kickback.KickbackError(f"D kickback: run at {[corner['name'] for corner in data['corners']]}, "
                                     f"the characterisation at {list(corners)}")
    flops, target = data["flops"], data["target"]
    runs = {(record["flop"], record["corner"], record["driver"]): record for record in data["runs"]}
    lines = [
        "## D kickback",
        "",
        "`python -m stave.char.kickback`, run by `make report` before this file is written, drives D of each "
        f"flip-flop in two ways: from {kickback.INVERTER}, on its own extracted netlist, whose input is driven "
        f"by a source with {data['slew_ns'] * 1e3:g} ps slews, and through {DRIVER_LABELS[kickback.RESISTOR]} "
        f"from an ideal source with the same slews. CLK has {data['slew_ns'] * 1e3:g} ps slews (ramps of "
        f"{data['ramp_ns'] * 1e3:.1f} ps from rail to rail), Q is loaded with {data['load_pf'] * 1e3:g} fF and "
        "held pins are tied to a rail. One transient per flip-flop, corner and driver stores 0 with a fast clock "
        f"pulse and then runs every event, each change of CLK or D followed by {data['quiet_ns']:g} ns without "
        "any other change, so that in the events of a CLK fall after D changed, D changes in the high phase "
        f"{data['quiet_ns']:g} ns before the fall. Each figure is the largest departure of V(D) from "
        "the level it is driven to, in the window from the start of the clock ramp to the next change, signed "
        "positive above that level. D must lie within "
        f"{data['settled'] * 100:g} % of VDD of its level at both ends of every window, and Q must hold the "
        f"stored value. The target is at most {target:g} of VDD with {kickback.INVERTER} driving D "
        "(STAVE architecture).",
        "",
    ]
    for corner in data["corners"]:
        name, vdd = corner["name"], corner["vdd"]
        lines += [
            f"### {name}",
            "",
            "| Driver | Event | " + " | ".join(f"{flop} (mV)" for flop in flops) + " |",
            "|---|---|" + "---|" * len(flops),
        ]
        for driver in data["drivers"]:
            for event, label in kickback.EVENTS.items():
                values = [runs[(flop, name, driver)]["events"][event]["deviation_v"] * 1e3 for flop in flops]
                lines.append(f"| {DRIVER_LABELS[driver]} | {label} | "
                             + " | ".join(f"{value:+.1f}" for value in values) + " |")
        shares = []
        for flop in flops:
            share = runs[(flop, name, kickback.INVERTER)]["worst"]["excursion_v"] / vdd
            verdict = "" if flop.startswith("sg13g2_") else (", met" if share <= target else ", missed")
            shares.append(f"{share:.3f}{verdict}")
        lines.append(f"| {kickback.INVERTER} | Worst, share of VDD (target {target:g} at most) | "
                     + " | ".join(shares) + " |")
        worst = []
        for flop in flops:
            record = runs[(flop, name, kickback.INVERTER)]["worst"]
            worst.append(f"{flop} {record['excursion_v'] * 1e3:.1f} mV ({kickback.EVENTS[record['event']]})")
        lines += ["", f"Worst with {kickback.INVERTER} driving D at {name} ({vdd:g} V): " + "; ".join(worst) + ".",
                  ""]
    return lines


def write(char, out, crosscheck_rows, kickback_record):
    char = Path(char)
    run = read_json(char / "run.json", "characterisation run")
    disturbances = kickback.load(kickback_record)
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
        "less leakage and less the CV2 that charges the load. The kit's cells were run only at the table points "
        "that these figures read, so input capacitance, and the FO4 load made from it, is the mean over those "
        "points for both cells of a pair.",
        "",
    ]
    checked = read_json(crosscheck_rows, "second simulations")
    for corner in run["corners"]:
        ours = {cell.name: cell for cell in load_corner(char / corner, kit=False)}
        kit_ours = {cell.name: cell for cell in load_corner(char / corner, kit=True)}
        records = {name: read_json(char / f"{name}.json", f"mapping of {name}")
                   for name in kit_ours if name in MAPPED.values()}
        library = parse_liberty(kit_liberty(corner).read_text())
        kit_own = {}
        for name, cell in kit_ours.items():
            if name in records:
                kit_own[name] = Timed(from_summary(records[name]), library)
            elif cell.sequential is not None:
                kit_own[name] = from_liberty_flop(library, name, {"name": corner}, cell.sequential.held)
            else:
                kit_own[name] = from_liberty(library, name, {"name": corner})
        lines += corner_section(corner, ours, kit_ours, kit_own, records)
    lines += kickback_section(disturbances, run["corners"])
    lines += second_simulations(checked)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.report")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--crosscheck", default="build/crosscheck/rows.json")
    parser.add_argument("--kickback", default="build/kickback/kickback.json")
    parser.add_argument("--out", default="reports/kit_compare.md")
    args = parser.parse_args()
    try:
        write(args.char, args.out, args.crosscheck, args.kickback)
    except (ValueError, KeyError) as error:
        print(f"kit comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
