"""Second simulations of the figures that the kit comparison report reads from our tables."""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import deck, figures, run, tables
from .cells import corners, make_cell, subckt_ports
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

# A flip-flop is compared at grid points of its tables, where no interpolation stands between them and a deck on
# the same netlist with the same ramps and thresholds, so the two should agree to 1 or 2 %. Moving D here from
# 0.39 to 1.5 ns ahead of the clock edge changed clock to Q by less than 0.1 %, so 2 % is enough for clock to Q.
# That catches a factor of 2 and, as edges_apart asks, exchanged edges: at 18.6 ps and 300 fF the rise and fall
# of the extracted stave_dff_1 lie 4.8 % apart at the slow corner and 9 % at typical, and the kit's 11 to 15 %.
# No other point that the kit's reduced grid holds parts the edges of both cells at both corners by 4 %.
# Setup gets 5 %. The characteriser's bisection ends on the capturing side of a step of about 3 ps at this
# point, and its 20 ps time step moved boundaries by up to one such step, together 4 % of the 156 ps of
# stave_dff_1 for D falling. On the extracted layouts of both flip-flops at both corners, clock to Q differed
# by -1.2 to +0.2 % and setup by -4.3 to 0 %.
CLOCK_Q_TOLERANCE = 0.02
SETUP_TOLERANCE = 0.05

TOLERANCES = {
    "fo4_rise": FO4_TOLERANCE,
    "fo4_fall": FO4_TOLERANCE,
    "cell_rise": DELAY_TOLERANCE,
    "cell_fall": DELAY_TOLERANCE,
    "rise_transition": TRANSITION_TOLERANCE,
    "fall_transition": TRANSITION_TOLERANCE,
    "clock_q_rise": CLOCK_Q_TOLERANCE,
    "clock_q_fall": CLOCK_Q_TOLERANCE,
    "setup_rise": SETUP_TOLERANCE,
    "setup_fall": SETUP_TOLERANCE,
}

POINT_SLEW_NS = 0.04
POINT_LOAD_PF = 0.01

# Flip-flop points, each on the grid of its tables. Setup is taken at a slow D ramp because at the fastest one
# it lay between 11 and 34 ps on the schematic of stave_dff_1, where a picosecond is several per cent.
CLOCK_Q_SLEW_NS = 0.0186
CLOCK_Q_LOAD_PF = 0.3
SETUP_DATA_SLEW_NS = 0.51636
SETUP_CLOCK_SLEW_NS = 0.0186
SETUP_LOAD_PF = 0.001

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


# FLIP-FLOP DECKS
# Each deck starts with a CLK rise that loads D's first level, so that Q is known before the edge that counts.
# Q is judged a full high phase after that edge, by when the master has left any metastable state it was caught in,
# so the setup found is the lead at which capture fails rather than one at which clock to Q has grown.
FIRST_EDGE_NS = 0.5
HIGH_NS = 3.0
LOW_NS = 3.0
# ngspice stopped with "timestep too small" at a PWL corner or a stop time that lay on a whole number of steps, so
# every corner is moved to the middle between two steps and the runs go on past the last measure by such a tail.
FLOP_STEP_NS = 0.001
TAIL_NS = 0.0505
RAIL = 0.1  # Q counts as at a rail within this fraction of VDD
# Lead of the D edge over the CLK edge at which Q must keep its level, and at which it must take D
SETUP_BRACKET_NS = (-0.3, 0.8)
SETUP_STEPS = 11  # 0.54 ps, below the step of the PWL corners


@dataclass
class Flop:
    name: str
    netlist: Path
    nodes: list  # deck node of each subcircuit port, in port order


def flop_of(data, netlist):
    """The flip-flop of a CellData on its netlist, the held pins tied to a rail."""
    sequential = data.sequential
    nodes = {sequential.clock: "clk", sequential.data: "d", data.output: "q", "VDD": "vdd", "VSS": "vss"}
    nodes.update({pin: "vdd" if level else "vss" for pin, level in sequential.held.items()})
    ports = subckt_ports(netlist, data.name)
    if sorted(ports) != sorted(nodes):
        raise ValueError(f"{data.name}: netlist ports {ports} are not {sorted(nodes)}")
    return Flop(data.name, Path(netlist), [nodes[port] for port in ports])


def off_grid(time):
    return (math.floor(time / FLOP_STEP_NS) + 0.5) * FLOP_STEP_NS


def ramps(name, vdd, first, edges, ramp):
    """PWL source from level first (0 or 1) with a straight ramp of about ramp ns centred on each edge time in ns.

    Each ramp starts half a step off the step grid and lasts a whole number of steps.
    """
    points, level = [(0.0, first)], first
    for time in edges:
        start = off_grid(time - ramp / 2)
        if not start > points[-1][0]:
            raise ValueError(f"{name}: the edge at {time} ns begins before the one ahead of it has ended")
        points += [(start, level), (start + max(round(ramp / FLOP_STEP_NS), 1) * FLOP_STEP_NS, 1 - level)]
        level = 1 - level
    return f"v{name} {name} 0 pwl({' '.join(f'{time:.6f}n {vdd * value:g}' for time, value in points)})"


def flop_deck(flop, corner, title, clock_edges, clock_ramp, data_first, data_edges, data_ramp, load_pf, stop, measures):
    names = " ".join(f"$&{line.split()[2]}" for line in measures)
    lines = [
        f"* {title}",
        *corner.models(),
        f".temp {corner.temp}",
        f'.include "{flop.netlist.name}"',
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
        f"xdut {' '.join(flop.nodes)} {flop.name}",
        ramps("clk", corner.vdd, 0, clock_edges, clock_ramp),
        ramps("d", corner.vdd, data_first, data_edges, data_ramp),
        f"cq q 0 {load_pf}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {FLOP_STEP_NS}n {stop + TAIL_NS}n 0 {FLOP_STEP_NS}n",
        *measures,
        f'echo "stave 0 {names}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_of(slew_ns):
    return slew_ns / (deck.SLEW_HIGH - deck.SLEW_LOW)


def clock_q_deck(flop, corner, slew, load):
    """Three CLK rises: the first loads D low, the second takes Q high and the third takes it low again."""
    period = HIGH_NS + LOW_NS
    second, third = FIRST_EDGE_NS + period, FIRST_EDGE_NS + 2 * period
    clock = [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, second, second + HIGH_NS, third]
    half = deck.DELAY * corner.vdd
    rise_from, fall_from = second - LOW_NS / 2, third - LOW_NS / 2
    measures = [
        f"meas tran qr trig v(clk) val={half} rise=1 td={rise_from}n targ v(q) val={half} rise=1 td={rise_from}n",
        f"meas tran qf trig v(clk) val={half} rise=1 td={fall_from}n targ v(q) val={half} fall=1 td={fall_from}n",
        f"meas tran low find v(q) at={second - LOW_NS / 4}n",
        f"meas tran high find v(q) at={third - LOW_NS / 4}n",
        f"meas tran last find v(q) at={third + HIGH_NS}n",
    ]
    return flop_deck(flop, corner, f"{flop.name} clock to Q at {corner.name}, {slew} ns and {load} pF", clock,
                     ramp_of(slew), 0, [rise_from, fall_from], ramp_of(slew), load, third + HIGH_NS, measures)


def setup_deck(flop, corner, edge, lead, data_slew, clock_slew):
    """Two CLK rises: the first loads the old level of D and the second comes lead ns after D's edge to the new."""
    second = FIRST_EDGE_NS + HIGH_NS + LOW_NS
    old = 0 if edge == "rise" else 1
    half = deck.DELAY * corner.vdd
    measures = [
        f"meas tran lead trig v(d) val={half} cross=1 targ v(clk) val={half} rise=2",
        f"meas tran before find v(q) at={second - LOW_NS / 2}n",
        f"meas tran after find v(q) at={second + HIGH_NS}n",
    ]
    return flop_deck(flop, corner, f"{flop.name} setup, D {edge} {lead * 1e3:.3f} ps ahead, at {corner.name}",
                     [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, second], ramp_of(clock_slew), old, [second - lead],
                     ramp_of(data_slew), SETUP_LOAD_PF, second + HIGH_NS, measures)


def at_rail(value, level, vdd):
    return abs(value - level * vdd) <= RAIL * vdd


def parse_clock_q(log, where, vdd):
    """(rise, fall) clock to Q in ns from a clock_q_deck run; CharError unless Q went low, high and low again."""
    rise, fall, low, high, last = run.numbers(run.result_lines(log, 1, where)[0], 5, where)
    levels = ((low, 0, "before the second edge"), (high, 1, "before the third edge"), (last, 0, "at the end"))
    for value, level, when in levels:
        if not at_rail(value, level, vdd):
            raise CharError(*where, f"Q is at {value:.4g} V {when}, not at {level * vdd:g} V")
    if rise <= 0 or fall <= 0:
        raise CharError(*where, f"clock to Q {rise:.4g} s and {fall:.4g} s are not both positive")
    return rise * 1e9, fall * 1e9


def parse_setup(log, where, edge, vdd):
    """(whether Q took the new level of D, lead of D over CLK in ns as run).

    CharError if Q did not start at the old level or ends between the rails.
    """
    lead, before, after = run.numbers(run.result_lines(log, 1, where)[0], 3, where)
    new = 1 if edge == "rise" else 0
    if not at_rail(before, 1 - new, vdd):
        raise CharError(*where, f"Q is at {before:.4g} V before the edge, not at {(1 - new) * vdd:g} V")
    if not (at_rail(after, new, vdd) or at_rail(after, 1 - new, vdd)):
        raise CharError(*where, f"Q is at {after:.4g} V a high phase after the edge, at neither rail")
    return at_rail(after, new, vdd), lead * 1e9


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


def clock_q(flop, corner, slew, load, folder):
    """(rise, fall) clock to Q in ns at one CLK slew and load."""
    where = (flop.name, corner.name, f"clock to Q at {slew} ns, {load} pF")
    folder = run.prepare(flop, folder, clock_q_deck(flop, corner, slew, load))
    return parse_clock_q(run.simulated(folder, where), where, corner.vdd)


def setup_search(flop, corner, edge, data_slew, clock_slew, folder):
    """Setup in ns for one D edge at one D and CLK slew: the least lead of D over CLK, both at 50 %, that Q takes.

    Bisection over SETUP_BRACKET_NS in SETUP_STEPS runs, after a run at each end of it. The lead returned is the
    one measured in the run, which the grid of the PWL corners moves by up to a step from the one asked for.
    """
    where = (flop.name, corner.name, f"setup of D {edge} at {data_slew} ns D and {clock_slew} ns CLK slew")

    def trial(lead, count):
        text = setup_deck(flop, corner, edge, lead, data_slew, clock_slew)
        folder_of_trial = run.prepare(flop, Path(folder) / f"{count:02d}", text)
        return parse_setup(run.simulated(folder_of_trial, where), where, edge, corner.vdd)

    missed, taken = SETUP_BRACKET_NS
    (early, _), (late, found) = trial(missed, 0), trial(taken, 1)
    if early or not late:
        raise CharError(*where, f"Q must miss D {missed} ns ahead of CLK and take it {taken} ns ahead")
    for count in range(SETUP_STEPS):
        middle = (missed + taken) / 2
        captured, measured = trial(middle, count + 2)
        if captured:
            taken, found = middle, measured
        else:
            missed = middle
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


def edges_apart(name, rise, fall, tolerance):
    """ValueError unless rise and fall lie far enough apart that exchanged edges fall outside the tolerance."""
    if not abs(rise - fall) > 2 * tolerance * max(rise, fall):
        raise ValueError(f"{name}: rise {rise:.5g} and fall {fall:.5g} lie within twice the ±{100 * tolerance:g} % "
                         "tolerance, so the point cannot tell exchanged edges")


def on_grid(name, value, axis, what):
    if value not in axis:
        raise ValueError(f"{name}: the {what} {value} is not on the tables' axis {axis}")


def flop_pairs(data, netlist, out):
    """(figure, from tables, from second simulation, tolerance) for one flip-flop at one corner, runs under out."""
    corner = corner_of(data)
    flop = flop_of(data, netlist)
    sequential = data.sequential
    arc = data.arc(sequential.clock)
    out = Path(out)

    # Figures from the tables
    on_grid(data.name, CLOCK_Q_SLEW_NS, data.slews_ns, "CLK slew")
    on_grid(data.name, CLOCK_Q_LOAD_PF, data.loads_pf, "load")
    for slew in (SETUP_DATA_SLEW_NS, SETUP_CLOCK_SLEW_NS):
        on_grid(data.name, slew, sequential.constraint_slews_ns, "setup slew")
    expected = {f"clock_q_{edge}": figures.at(data, arc, f"cell_{edge}", CLOCK_Q_SLEW_NS, CLOCK_Q_LOAD_PF)
                for edge in ("rise", "fall")}
    edges_apart(f"{data.name} {corner.name} clock to Q", expected["clock_q_rise"], expected["clock_q_fall"],
                CLOCK_Q_TOLERANCE)
    for edge in ("rise", "fall"):
        expected[f"setup_{edge}"] = figures.constraint(sequential.setup[edge], sequential.constraint_slews_ns,
                                                       SETUP_DATA_SLEW_NS, SETUP_CLOCK_SLEW_NS)

    # Second simulations
    rise, fall = clock_q(flop, corner, CLOCK_Q_SLEW_NS, CLOCK_Q_LOAD_PF, out / "clock_q")
    simulated = {"clock_q_rise": rise, "clock_q_fall": fall}
    for edge in ("rise", "fall"):
        simulated[f"setup_{edge}"] = setup_search(flop, corner, edge, SETUP_DATA_SLEW_NS, SETUP_CLOCK_SLEW_NS,
                                                  out / f"setup_{edge}")
    return [(name, expected[name], simulated[name], TOLERANCES[name]) for name in expected]


def judged(data, found):
    """Rows (figure, from tables, from second simulation, difference in % or None, failure or None)."""
    rows = []
    for name, table, simulated, tolerance in found:
        try:
            difference, failure = compare(f"{data.name} {data.corner['name']} {name}", table, simulated, tolerance), None
        except ValueError as error:
            difference = 100 * (simulated - table) / table if table > 0 else None
            failure = str(error)
        rows.append((name, table, simulated, difference, failure))
    return rows


def check_cell(data, netlist, out):
    """Rows of judged() for an inverter.

    Every figure gets its row, so that a report shows them all; CharError for a run that gave no figure.
    """
    return judged(data, pairs(data, netlist, out))


def check_flop(data, netlist, out):
    """Rows of judged() for a flip-flop, as check_cell."""
    return judged(data, flop_pairs(data, netlist, out))


# COMMAND LINE
CELLS = ("stave_inv_1", "sg13g2_inv_1", "stave_dff_1", "sg13g2_dfrbpq_1")


def task(work):
    """Rows (figure, from tables, from second simulation, difference in %, failure or None) and a run failure or None."""
    char, netlists, out, corner, name = work
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.exists():
        return [], f"no extracted netlist {netlist}"
    try:
        data = tables.load_cell(Path(char) / corner / name)
        check = check_cell if data.sequential is None else check_flop
        return check(data, netlist, Path(out) / corner / name), None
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
        print(f"{name} at {corner}")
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
