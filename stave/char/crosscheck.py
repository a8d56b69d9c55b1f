"""Second simulations of the figures that the kit comparison report reads from our tables."""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck, figures, run, tables
from .cells import corners, make_cell
from .logic import Function
from .run import CharError

# TOLERANCES
# Each is just above the largest difference seen on stave_inv_1 and sg13g2_inv_1 at both corners. The point
# figures differ from the tables by the bilinear error alone, which at this point runs to +7 % on delay
# and -8 % on transition; the chain differs by the ramp stimulus and the fixed pin capacitance as well.
# An inverter's FO4 rise and fall lie only 2 to 9 % apart, so the chain catches a factor of 2 but not, in
# general, exchanged FO4 edges; exchanged tables are caught by the point figures, 11 % and more apart.
FO4_TOLERANCE = 0.045
DELAY_TOLERANCE = 0.075
TRANSITION_TOLERANCE = 0.09

TOLERANCES = {
    "fo4_rise": FO4_TOLERANCE,
    "fo4_fall": FO4_TOLERANCE,
    "cell_rise": DELAY_TOLERANCE,
    "cell_fall": DELAY_TOLERANCE,
    "rise_transition": TRANSITION_TOLERANCE,
    "fall_transition": TRANSITION_TOLERANCE,
}

POINT_SLEW_NS = 0.04
POINT_LOAD_PF = 0.01

# FO4 CHAIN
SHAPING = 2
LOADED = 6
MEASURED = SHAPING + 4
FANOUT = 4
RAMP_NS = 0.05
START_NS = 0.1
WIDTH_NS = 1.5
STEP_NS = 0.002


def stage(cell, name, node_in, node_out):
    nodes = {cell.inputs[0]: node_in, cell.output: node_out, "VDD": "vdd", "VSS": "vss"}
    return f"{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def chain(cell, corner):
    """Deck of a ramp into a chain of the cell; echoes the rise and fall delays of stage MEASURED."""
    lines = deck.preamble(cell, corner, f"{cell.name} FO4 chain at {corner.name}")
    lines += [
        f"vin n0 0 pulse(0 {corner.vdd} {START_NS}n {RAMP_NS}n {RAMP_NS}n {WIDTH_NS}n {4 * WIDTH_NS}n)",
    ]

    # Shaping and loaded stages
    # Each side copy drives four copies of its own. Left open, its output swings early and fast and puts the
    # whole Miller charge of its input on the stage being measured, which made the FO4 fall 13 to 19 % slow.
    last = SHAPING + LOADED
    for k in range(1, last + 1):
        lines.append(stage(cell, f"xs{k}", f"n{k - 1}", f"n{k}"))
        if k <= SHAPING:
            continue
        for j in range(FANOUT if k == last else FANOUT - 1):
            lines.append(stage(cell, f"xl{k}_{j}", f"n{k}", f"l{k}_{j}"))
            for m in range(FANOUT):
                lines.append(stage(cell, f"xm{k}_{j}_{m}", f"l{k}_{j}", f"m{k}_{j}_{m}"))

    half = deck.DELAY * corner.vdd
    node_in, node_out = f"n{MEASURED - 1}", f"n{MEASURED}"
    stop = START_NS + 2 * (RAMP_NS + WIDTH_NS)
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n",
        f"meas tran rd trig v({node_in}) val={half} fall=1 targ v({node_out}) val={half} rise=1",
        f"meas tran fd trig v({node_in}) val={half} rise=1 targ v({node_out}) val={half} fall=1",
        'echo "stave 0 $&rd $&fd"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_chain(log, where):
    """(rise delay, fall delay) in ns from a chain run's log."""
    rows = run.result_lines(log, 1, where)
    rise, fall = run.numbers(rows[0], 2, where)
    if rise <= 0 or fall <= 0:
        raise CharError(*where, f"stage delays {rise:.4g} s and {fall:.4g} s are not both positive")
    return rise * 1e9, fall * 1e9


# RUNS
def single_arc(cell):
    arcs = cell.arcs()
    if len(arcs) != 1 or arcs[0][2] != "negative_unate":
        raise ValueError(f"{cell.name}: the cross-check needs an inverter, found arcs {arcs}")
    return arcs[0]


def fo4_chain(cell, corner, folder):
    where = (cell.name, corner.name, "FO4 chain")
    folder = run.prepare(cell, folder, chain(cell, corner))
    return parse_chain(run.simulated(folder, where), where)


def one_point(cell, corner, folder):
    """{output edge: (delay, transition)} in ns at POINT_SLEW_NS and POINT_LOAD_PF."""
    pin, side, sense = single_arc(cell)
    where = (cell.name, corner.name, f"{pin} at {POINT_SLEW_NS} ns, {POINT_LOAD_PF} pF")
    slews, loads = [POINT_SLEW_NS], [POINT_LOAD_PF]
    text, out_edges = deck.arc(cell, corner, pin, side, sense, slews=slews, loads=loads)
    folder = run.prepare(cell, folder, text)
    result = run.parse_arc(run.simulated(folder, where), where, corner.vdd, out_edges, slews=slews, loads=loads)

    found = {}
    for edge in result["edges"].values():
        found[edge["output"]] = (edge["delay"][0][0], edge["transition"][0][0])
    if sorted(found) != ["fall", "rise"]:
        raise CharError(*where, f"output edges {sorted(found)}, not one rise and one fall")
    return found


# COMPARISON
def compare(name, table, simulated, tolerance):
    """Difference of simulated from table in %; ValueError naming the figure when it exceeds tolerance, a fraction."""
    if not table > 0:
        raise ValueError(f"{name}: table figure {table} is not positive")
    difference = (simulated - table) / table
    if not abs(difference) <= tolerance:
        raise ValueError(f"{name}: tables give {table:.5g}, second simulation {simulated:.5g}, "
                         f"{100 * difference:+.2f} % against ±{100 * tolerance:g} %")
    return 100 * difference


def corner_of(data):
    for corner in corners():
        if corner.name == data.corner["name"]:
            if vars(corner) != data.corner:
                raise ValueError(f"{data.name}: tables made at {data.corner}, the limits now say {vars(corner)}")
            return corner
    raise ValueError(f"{data.name}: no corner {data.corner['name']} in the limits")


def pairs(data, netlist, out):
    """(figure, from tables, from second simulation, tolerance) for one cell at one corner, both runs under out."""
    corner = corner_of(data)
    cell = make_cell(data.name, netlist, data.output, data.inputs, Function(data.function), data.area_um2, data.kit)
    pin = single_arc(cell)[0]
    arc = data.arc(pin)
    out = Path(out)

    # Figures from the tables
    fo4_rise, fo4_fall = figures.fo4(data, pin)
    expected = {"fo4_rise": fo4_rise, "fo4_fall": fo4_fall}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        expected[name] = figures.at(data, arc, name, POINT_SLEW_NS, POINT_LOAD_PF)

    # Second simulations
    chain_rise, chain_fall = fo4_chain(cell, corner, out / "fo4")
    point = one_point(cell, corner, out / "point")
    simulated = {
        "fo4_rise": chain_rise,
        "fo4_fall": chain_fall,
        "cell_rise": point["rise"][0],
        "cell_fall": point["fall"][0],
        "rise_transition": point["rise"][1],
        "fall_transition": point["fall"][1],
    }
    return [(name, expected[name], simulated[name], TOLERANCES[name]) for name in expected]


def check_cell(data, netlist, out):
    """Rows (figure, from tables, from second simulation, difference in % or None, failure or None).

    Every figure gets its row, so that a report shows them all; CharError for a run that gave no figure.
    """
    rows = []
    for name, table, simulated, tolerance in pairs(data, netlist, out):
        try:
            difference, failure = compare(f"{data.name} {data.corner['name']} {name}", table, simulated, tolerance), None
        except ValueError as error:
            difference = 100 * (simulated - table) / table if table > 0 else None
            failure = str(error)
        rows.append((name, table, simulated, difference, failure))
    return rows


# COMMAND LINE
CELLS = ("stave_inv_1", "sg13g2_inv_1")


def task(work):
    """Rows (figure, from tables, from second simulation, difference in %, failure or None) and a run failure or None."""
    char, netlists, out, corner, name = work
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.exists():
        return [], f"no extracted netlist {netlist}"
    try:
        return check_cell(tables.load_cell(Path(char) / corner / name), netlist, Path(out) / corner / name), None
    except (ValueError, KeyError, CharError) as error:
        return [], f"{type(error).__name__}: {error}"


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.crosscheck")
    parser.add_argument("--char", default="build/char", help="folder of the characterisation results")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--jobs", type=int, default=2, help="cells checked at once, each running one ngspice at a time")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()

    begin = time.monotonic()
    work = [(args.char, args.netlists, args.out, corner.name, name) for corner in corners() for name in args.cells]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(task, work))

    failed = 0
    record = []
    for (_, _, _, corner, name), (rows, error) in zip(work, outcomes):
        record += [{"cell": name, "corner": corner, "figure": figure, "tables_ns": table, "simulated_ns": simulated,
                    "difference_pct": difference, "tolerance_pct": 100 * TOLERANCES[figure]}
                   for figure, table, simulated, difference, _ in rows]
        print(f"{name} at {corner}, one point at {POINT_SLEW_NS} ns and {POINT_LOAD_PF} pF")
        for figure, table, simulated, difference, failure in rows:
            shown = "" if difference is None else f"{difference:+7.2f} %"
            mark = f"FAILED: {failure}" if failure else "ok"
            print(f"  {figure:<16} {table:9.5f} ns {simulated:9.5f} ns {shown}  {mark}")
        if error:
            print(f"  FAILED {error}")
        if error or any(row[4] for row in rows):
            failed += 1
    print(f"{len(outcomes) - failed} of {len(outcomes)} cross-checks passed in {time.monotonic() - begin:.0f} s")
    summary = Path(args.out) / "rows.json"
    summary.unlink(missing_ok=True)
    if failed:
        return 1
    summary.write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
