"""ngspice decks for one arc or for the leakage of one cell at one corner."""
import math

from .logic import states

# The kit's own table axes
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

# Thresholds as fractions of VDD
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

START_NS = 0.02
SETTLED = 0.02  # largest distance from the rail at the end of a window, as a fraction of VDD

# Fields echoed for each input edge
EDGE_FIELDS = ("delay", "transition", "supply_charge", "ground_charge", "input_charge", "settled")
FIELDS = tuple(f"{edge}_{field}" for edge in ("rise", "fall") for field in EDGE_FIELDS)


# Close of every deck's loop over its points, after the point's echo line
LOOP_END = ("destroy all", "let k = k + 1", "end", ".endc", ".end")


def point(slew_ns, load_pf):
    """Ramp, settling time after the ramp and largest step for one table point, in ns.

    The settling time allows 8 ns/pF of output slew, more than the weakest cell at the slow corner needs,
    six times over; a window that is still too short fails the settled test instead of giving a figure.
    """
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    output = 0.02 + 8.0 * load_pf
    settle = 0.2 + 6.0 * output
    step = min(max(min(ramp, output) / 20.0, 0.001), 0.05)
    return ramp, settle, step


def preamble(cell, corner, title):
    """Title, corner models, temperature, the cell's netlist and the supplies."""
    return [
        f"* {title}",
        *corner.models(),
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f'.include "{cell.netlist.name}"',
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
    ]


def header(cell, corner, title):
    return preamble(cell, corner, title) + [f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}"]


def numbers(name, values):
    # ngspice will not index a vector of one value, so a lone value is repeated; the loop never reads the copy.
    # A negative value is bracketed, or the control language reads it as a subtraction from the one before.
    values = list(values) * 2 if len(values) == 1 else values
    return f"compose {name} values {' '.join(f'({value:.6e})' if value < 0 else f'{value:.6e}' for value in values)}"


def table_vectors(slews, loads, step=None):
    """The ramps of every table point, and the compose lines of its ramps, settling times, steps and loads.

    step(load) gives the time step in ns where the point's own step does not fit.
    """
    ramps, settles, steps, farads = [], [], [], []
    for slew in slews:
        for load in loads:
            ramp, settle, own = point(slew, load)
            ramps.append(ramp * 1e-9)
            settles.append(settle * 1e-9)
            steps.append((own if step is None else step(load)) * 1e-9)
            farads.append(load * 1e-12)
    return ramps, [numbers("ramps", ramps), numbers("settles", settles), numbers("steps", steps),
                   numbers("loads", farads)]


def edge_measures(pin, output, edge, sense, vdd, start, end):
    """measure lines for one input edge, the window running from start to end."""
    out_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    half = DELAY * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if out_edge == "rise" else (high, low)
    prefix = edge[0]
    return [
        f"meas tran {prefix}d trig v({pin}) val={half} {edge}=1 targ v({output}) val={half} {out_edge}=1",
        f"meas tran {prefix}t trig v({output}) val={first} {out_edge}=1 targ v({output}) val={second} {out_edge}=1",
        f"meas tran {prefix}q integ i(vvdd) from=$&{start} to=$&{end}",
        f"meas tran {prefix}g integ i(vvss) from=$&{start} to=$&{end}",
        f"meas tran {prefix}i integ i(v{pin}) from=$&{start} to=$&{end}",
        f"meas tran {prefix}v find v({output}) at=$&{end}",
    ], out_edge


def arc(cell, corner, pin, side, sense, slews=SLEWS_NS, loads=LOADS_PF):
    """One deck that sweeps the whole table for one input and one state of the others."""
    lower = pin.lower()
    output = cell.output.lower()
    side_text = " ".join(f"{name}={value}" for name, value in side.items()) or "no side inputs"
    lines = header(cell, corner, f"{cell.name} {pin} to {cell.output} at {corner.name}, {side_text}")
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.vdd if value else 0}")
    lines += [
        f"v{lower} {lower} 0 pulse(0 {corner.vdd} 20p 10p 10p 1n 10u)",
        f"cload {output} 0 1f",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]

    ramps, vectors = table_vectors(slews, loads)
    lines += vectors

    rise, out_rise = edge_measures(lower, output, "rise", sense, corner.vdd, "t0", "t1")
    fall, out_fall = edge_measures(lower, output, "fall", sense, corner.vdd, "t1", "t2")
    values = " ".join(f"$&{prefix}{field}" for prefix in "rf" for field in "dtqgiv")
    lines += [
        "let k = 0",
        f"while k < {len(ramps)}",
        "let ramp = ramps[k]",
        "let settle = settles[k]",
        "let step = steps[k]",
        "let load = loads[k]",
        f"let t0 = {START_NS}n",
        "let t1 = t0 + ramp + settle",
        "let t2 = t1 + ramp + settle",
        "let period = 2 * t2",
        "let stop = t2 + 10 * step",
        f"alter @v{lower}[pulse] = [ 0 {corner.vdd} $&t0 $&ramp $&ramp $&settle $&period ]",
        "alter cload $&load",
        "tran $&step $&stop 0 $&step",
        *rise,
        *fall,
        f'echo "stave $&k {values}"',
        *LOOP_END,
    ]
    return "\n".join(lines) + "\n", {"rise": out_rise, "fall": out_fall}


def leakage(cell, corner):
    """One deck that settles every input state in turn and reads the current of every source.

    An input held at VDD feeds the gate leakage of its devices, so its source counts as a supply too.
    """
    lines = header(cell, corner, f"{cell.name} leakage at {corner.name}")
    for name in cell.inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 0")
    every = list(states(cell.inputs))
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for name in cell.inputs:
        lines.append(numbers(f"s_{name.lower()}", [corner.vdd * state[name] for state in every]))
    lines += ["let k = 0", f"while k < {len(every)}"]
    for name in cell.inputs:
        lines += [f"let level = s_{name.lower()}[k]", f"alter @v{name.lower()}[dc] = $&level"]
    lines += [
        "op",
        "let supply = i(vvdd)",
        *[f"let input_{name.lower()} = i(v{name.lower()})" for name in cell.inputs],
        'echo "stave $&k $&supply ' + " ".join(f"$&input_{name.lower()}" for name in cell.inputs) + '"',
        *LOOP_END,
    ]
    return "\n".join(lines) + "\n", every


# FLIP-FLOPS
# Setup and hold bend most below 0.5 ns, where the kit's 4x4 axes hold no point between 18.6 ps and 516 ps and a
# bilinear reading at 40 ps came out 2 to 7 times short of a simulation there. The delay axes hold four points.
CONSTRAINT_SLEWS_NS = SLEWS_NS

# The flip-flop is put into a known state by a clock pulse with fast edges before each measured event.
FAST_NS = 0.02
INIT_RISE_NS = 0.05
INIT_HIGH_NS = 0.5
BEGIN_NS = 0.7
LEAD_NS = 0.3
# Quiet time before a clock edge whose delay, width or energy is measured. At LEAD_NS the kit's flip-flop at the
# slow corner, whose setup is near 0.2 ns, was still settling: its clock to Q came out 7.7 ps long (220.9 ps
# against 213.2 ps) and its minimum high pulse 5.2 ps wide. At 0.5 ns both lay within 0.1 ps of their values at 1 ns.
SETTLE_NS = 0.5

# A trial captures when Q lies within CAPTURED x VDD of the new rail CAPTURE_NS after the last ramp has ended.
# A setup or hold trial works when it captures with a clock to Q at most PUSH_OUT longer than the settled one,
# which each point takes first with D far from the clock edge (search()).
CAPTURED = 0.1
CAPTURE_NS = 0.5
PUSH_OUT = 0.1
STEPS = 8
# Clock to Q on the PUSH_OUT line to echo's six digits works: ngspice reads the echoed figures into numbers that
# differ from Python's in the last bits, so a tie went one way in the deck and the other in the replay.
TIE_S = 1e-16

# The quiescent state is reached by a long transient with gear integration, whose end point matches an
# operating point to the last digit; trapezoidal steps ring at the pA level and a plain op cannot pick a state.
LEAKAGE_STOP_NS = 100000.0
LEAKAGE_STEP_NS = 5000.0

CONSTRAINTS = ("setup", "hold")


def flop_header(cell, corner, title):
    """Header with the held pins tied to the rails, as tie cells hold them in a block.

    Through sources of their own, the charge that the held pins' gates couple in counted with no supply, which moved
    2 to 3 % of the kit's flip-flop energy between its CLK rise and fall.
    """
    rails = {pin: "vdd" if level else "vss" for pin, level in cell.flop.held.items()}
    nodes = " ".join(rails.get(port, port.lower()) for port in cell.ports)
    return preamble(cell, corner, title) + [f"xdut {nodes} {cell.name}"]


def pwl(points):
    """A PWL of (time, level) pairs given as control-language names or numbers, for alter."""
    return "[ " + " ".join(f"{time} {level}" for time, level in points) + " ]"


def ramp(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def output_step(load_pf):
    """Largest step in ns while Q moves. The clock ramp reaches Q through inner stages and is held exactly
    by the breakpoints of its PWL, so only Q's own slew sets the step, unlike point()."""
    return min(max((0.02 + 8.0 * load_pf) / 20.0, 0.001), 0.05)


def clock_arc(cell, corner, slews=SLEWS_NS, loads=LOADS_PF):
    """One deck over the whole table: a clock rise that sets Q and a clock rise that clears Q.

    The clock falls and D moves with fast edges between them, so that each measured rise stores a new value.
    """
    clock, data, output = cell.flop.clock.lower(), cell.flop.data.lower(), cell.output.lower()
    vdd = corner.vdd
    lines = flop_header(cell, corner, f"{cell.name} {cell.flop.clock} to {cell.output} at {corner.name}")
    lines += [
        f"v{clock} {clock} 0 pwl(0 0 1n 0)",
        f"v{data} {data} 0 pwl(0 0 1n 0)",
        f"cload {output} 0 1f",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    ramps, vectors = table_vectors(slews, loads, output_step)
    lines += vectors

    half, low, high = DELAY * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    measures = []
    for prefix, start, end, out_edge, first, second in (("r", "t1", "e1", "rise", low, high),
                                                        ("f", "t4", "e4", "fall", high, low)):
        measures += [
            f"meas tran {prefix}d trig v({clock}) val={half} td=$&{start} rise=1 "
            f"targ v({output}) val={half} td=$&{start} {out_edge}=1",
            f"meas tran {prefix}t trig v({output}) val={first} td=$&{start} {out_edge}=1 "
            f"targ v({output}) val={second} td=$&{start} {out_edge}=1",
            f"meas tran {prefix}q integ i(vvdd) from=$&{start} to=$&{end}",
            f"meas tran {prefix}g integ i(vvss) from=$&{start} to=$&{end}",
            f"meas tran {prefix}i integ i(v{clock}) from=$&{start} to=$&{end}",
            f"meas tran {prefix}v find v({output}) at=$&{end}",
        ]
    measures.append(f"meas tran kept find v({output}) at=$&t4")
    values = " ".join(f"$&{prefix}{field}" for prefix in "rf" for field in "dtqgiv") + " $&kept"
    clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", 0), ("$&t1", 0), ("$&u1", vdd),
                      ("$&t2", vdd), ("$&u2", 0), ("$&t4", 0), ("$&u4", vdd), ("$&stop", vdd)])
    data_wave = pwl([(0, 0), ("$&b0", 0), ("$&b1", vdd), ("$&t3", vdd), ("$&u3", 0), ("$&stop", 0)])
    lines += [
        "let k = 0",
        f"while k < {len(ramps)}",
        "let ramp = ramps[k]",
        "let settle = settles[k]",
        "let step = steps[k]",
        "let load = loads[k]",
        *init_times(),
        "let b0 = a3 + settle",
        f"let b1 = b0 + {FAST_NS}n",
        f"let t1 = b1 + {SETTLE_NS}n",
        "let u1 = t1 + ramp",
        "let e1 = u1 + settle",
        "let t2 = e1",
        f"let u2 = t2 + {FAST_NS}n",
        f"let t3 = u2 + {LEAD_NS}n",
        f"let u3 = t3 + {FAST_NS}n",
        f"let t4 = u3 + {SETTLE_NS}n",
        "let u4 = t4 + ramp",
        "let e4 = u4 + settle",
        "let stop = e4 + 10 * step",
        f"alter @v{clock}[pwl] = {clock_wave}",
        f"alter @v{data}[pwl] = {data_wave}",
        "alter cload $&load",
        "tran $&step $&stop 0 $&step",
        *measures,
        f'echo "stave $&k {values}"',
        *LOOP_END,
    ]
    return "\n".join(lines) + "\n"


def init_times():
    """Corners of the fast clock pulse that stores the data held at the start."""
    return [
        f"let a0 = {INIT_RISE_NS}n",
        f"let a1 = a0 + {FAST_NS}n",
        f"let a2 = a1 + {INIT_HIGH_NS}n",
        f"let a3 = a2 + {FAST_NS}n",
    ]


# Events of the quiet deck: (pin, edge, Q) in order, each in a window of its own
QUIET_EVENTS = (
    ("clock", "rise", 0), ("clock", "fall", 0), ("data", "rise", 0), ("data", "fall", 0),
    ("clock", "rise", 1), ("clock", "fall", 1), ("data", "fall", 1), ("data", "rise", 1),
)
QUIET_FIELDS = ("supply_charge", "ground_charge", "input_charge", "settled")
QUIET_LOAD_PF = LOADS_PF[0]


def quiet(cell, corner, slews=SLEWS_NS):
    """Clock edges that leave Q as it is and data edges with the clock low, for each slew at the least load.

    Q is stored as 0 first and as 1 halfway, by fast clock pulses that lie outside every window.
    """
    clock, data, output = cell.flop.clock.lower(), cell.flop.data.lower(), cell.output.lower()
    vdd = corner.vdd
    lines = flop_header(cell, corner, f"{cell.name} clock and data edges with Q held at {corner.name}")
    lines += [
        f"v{clock} {clock} 0 pwl(0 0 1n 0)",
        f"v{data} {data} 0 pwl(0 0 1n 0)",
        f"cload {output} 0 {QUIET_LOAD_PF}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    ramps, settles, steps = [], [], []
    for slew in slews:
        edge, settle, _ = point(slew, QUIET_LOAD_PF)
        ramps.append(edge * 1e-9)
        settles.append(settle * 1e-9)
        steps.append(TRIAL_STEP_NS * 1e-9)
    lines += [numbers("ramps", ramps), numbers("settles", settles), numbers("steps", steps)]

    # Window k runs from s{k} to e{k}; the pulse that stores 1 sits between windows 3 and 4.
    # The first window keeps a quiet lead from the pulse that stores 0. At 0.11 ns the kit's flip-flop at the slow
    # corner drew 3.8 % more on that CLK rise.
    times = [f"let s0 = {BEGIN_NS + SETTLE_NS}n"]
    for index in range(len(QUIET_EVENTS)):
        if index == 4:
            times += [
                "let p0 = e3",
                f"let p1 = p0 + {FAST_NS}n",
                f"let p2 = p1 + {LEAD_NS}n",
                f"let p3 = p2 + {FAST_NS}n",
                f"let p4 = p3 + {INIT_HIGH_NS}n",
                f"let p5 = p4 + {FAST_NS}n",
                f"let s4 = p5 + {SETTLE_NS}n",
            ]
        elif index:
            times.append(f"let s{index} = e{index - 1}")
        times += [f"let e{index} = s{index} + ramp + settle"]
    times.append("let stop = e7 + 10 * step")

    # clock: rise 0, fall 1, storing pulse p2 to p5, rise 4, fall 5; data: rise 2, fall 3, rise p0, fall 6, rise 7
    clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", 0), ("$&s0", 0), ("$&r0", vdd),
                      ("$&s1", vdd), ("$&r1", 0), ("$&p2", 0), ("$&p3", vdd), ("$&p4", vdd), ("$&p5", 0),
                      ("$&s4", 0), ("$&r4", vdd), ("$&s5", vdd), ("$&r5", 0), ("$&stop", 0)])
    data_wave = pwl([(0, 0), ("$&s2", 0), ("$&r2", vdd), ("$&s3", vdd), ("$&r3", 0), ("$&p0", 0), ("$&p1", vdd),
                     ("$&s6", vdd), ("$&r6", 0), ("$&s7", 0), ("$&r7", vdd), ("$&stop", vdd)])
    measures, values = [], []
    for index, (pin, _, _) in enumerate(QUIET_EVENTS):
        source = clock if pin == "clock" else data
        measures += [
            f"meas tran q{index} integ i(vvdd) from=$&s{index} to=$&e{index}",
            f"meas tran g{index} integ i(vvss) from=$&s{index} to=$&e{index}",
            f"meas tran i{index} integ i(v{source}) from=$&s{index} to=$&e{index}",
            f"meas tran v{index} find v({output}) at=$&e{index}",
        ]
        values += [f"$&q{index}", f"$&g{index}", f"$&i{index}", f"$&v{index}"]
    lines += [
        "let k = 0",
        f"while k < {len(ramps)}",
        "let ramp = ramps[k]",
        "let settle = settles[k]",
        "let step = steps[k]",
        *times,
        *[f"let r{index} = s{index} + ramp" for index in range(len(QUIET_EVENTS))],
        *init_times(),
        f"alter @v{clock}[pwl] = {clock_wave}",
        f"alter @v{data}[pwl] = {data_wave}",
        "tran $&step $&stop 0 $&step",
        *measures,
        f'echo "stave $&k {" ".join(values)}"',
        *LOOP_END,
    ]
    return "\n".join(lines) + "\n"


def bracket(kind, clock_ramp, data_ramp):
    """Search interval in ns of a setup, hold or pulse width for ramps of the given length."""
    if kind == "pulse":
        return 0.0, clock_ramp + PULSE_MARGIN_NS
    # A slow data ramp delays the capture, so setup grows with it and hold falls; a slow clock does the reverse.
    sign = 1 if kind == "setup" else -1
    centre = sign * (DATA_SHARE * data_ramp - CLOCK_SHARE * clock_ramp)
    spread = BRACKET_NS + BRACKET_SHARE * (clock_ramp + data_ramp)
    return centre - spread, centre + spread


BRACKET_NS = 0.4
BRACKET_SHARE = 0.3
DATA_SHARE = 0.1
CLOCK_SHARE = 0.05
PULSE_MARGIN_NS = 0.3


# Largest step of a pulse trial and of the quiet deck
TRIAL_STEP_NS = 0.02

# Largest step, truncation-error tolerance and bisection width of a setup or hold trial. Near the 10 % line clock
# to Q moves only about 0.2 ps per ps of offset, so a boundary hangs on clock to Q to a fraction of a picosecond.
# At ngspice's default trtol of 7 the 20 ps largest step set the accuracy (trtol 1 left the settled clock to Q where
# it was), and boundaries of stave_dff_1 moved by up to 107 ps against a fixed 2 ps step. At trtol 0.005 the steps
# shrink wherever the cell switches; a 50 ps largest step left a hold with a slow clock 2.6 ps short.
CONSTRAINT_STEP_NS = 0.02
TRUNCATION = 0.005
RESOLUTION_NS = 0.001

# Neither ramp of a setup trial starts before READY_NS, SETTLE_NS after the storing pulse. Neither ramp of a hold
# trial starts before D has stood KEPT_NS at the level that the hold keeps: after 0.5 ns the kit's flip-flop at the
# slow corner held 1.8 ps less hold than after 1.5 ns and 2.7 ps less than after 3 ns.
READY_NS = BEGIN_NS + FAST_NS + SETTLE_NS
KEPT_NS = 2.0


def constraint_points(kind, slews=CONSTRAINT_SLEWS_NS):
    """The points of one bisection run: for setup and hold data slew by clock slew, for pulses clock slew by data level."""
    if kind in CONSTRAINTS:
        return [{"data_slew": data, "clock_slew": clock} for data in slews for clock in slews]
    return [{"clock_slew": clock, "data": level} for clock in slews for level in (1, 0)]


def search(kind, clock_ramp, data_ramp):
    """Bracket of a point and the offset of its settled trial (None for a pulse), in ns.

    The settled trial keeps the whole D ramp SETTLE_NS clear of the whole clock ramp, and lies beyond the bracket.
    """
    low, high = bracket(kind, clock_ramp, data_ramp)
    if kind == "pulse":
        return low, high, None
    return low, high, max(high, (clock_ramp + data_ramp) / 2) + SETTLE_NS


def bisections(kind, clock_ramp, data_ramp):
    """Bisection steps of a point: STEPS for a pulse, and for a setup or hold as many as close its bracket to
    RESOLUTION_NS."""
    if kind == "pulse":
        return STEPS
    low, high = bracket(kind, clock_ramp, data_ramp)
    return math.ceil(math.log2((high - low) / RESOLUTION_NS))


def trials_per_point(kind, steps):
    return steps if kind == "pulse" else steps + 1


def pulse_times(clock_ramp, high):
    """Clock edge, check time, stop and largest step of a pulse point's trials, in ns; high is the widest pulse."""
    edge = BEGIN_NS + FAST_NS + SETTLE_NS + clock_ramp / 2
    check = edge + high + clock_ramp / 2 + CAPTURE_NS
    return edge, check, check + 10 * TRIAL_STEP_NS, TRIAL_STEP_NS


def trial_times(kind, clock_ramp, data_ramp, offset):
    """Clock edge, check time, stop and largest step of one setup or hold trial at offset, in ns.

    Neither the clock ramp nor the D ramp under test starts before READY_NS, or for a hold before KEPT_NS after D
    has stepped to the level that it keeps, and Q is checked CAPTURE_NS after the later of the two ramps.
    """
    if kind == "setup":
        edge = READY_NS + max(clock_ramp / 2, offset + data_ramp / 2)
        check = edge + max(clock_ramp / 2, data_ramp / 2 - offset) + CAPTURE_NS
    elif kind == "hold":
        edge = BEGIN_NS + FAST_NS + KEPT_NS + max(clock_ramp / 2, data_ramp / 2 - offset)
        check = edge + max(clock_ramp / 2, offset + data_ramp / 2) + CAPTURE_NS
    else:
        raise ValueError(f"{kind} is not setup or hold")
    return edge, check, check + 10 * CONSTRAINT_STEP_NS, CONSTRAINT_STEP_NS


def greater(first, second):
    """max() in the control language, which has abs but no max."""
    return f"(({first}) + ({second}) + abs(({first}) - ({second}))) / 2"


def constraint(cell, corner, kind, edge, slews=CONSTRAINT_SLEWS_NS):
    """One deck that bisects a setup or hold (edge: the data edge) or a pulse width (edge: high or low).

    Each trial echoes its offset, Q before and after, the time at which Q crossed half VDD towards the level
    expected (-1 when it did not) and the clock edge's half swing; the verdicts and the result are drawn in Python
    from those lines, and the deck's own choice of the next offset is checked against them. A setup or hold point
    starts with its settled trial, and each of its trials takes its own times (trial_times()).
    """
    clock, data, output = cell.flop.clock.lower(), cell.flop.data.lower(), cell.output.lower()
    vdd = corner.vdd
    points = constraint_points(kind, slews)
    lines = flop_header(cell, corner, f"{cell.name} {kind} {edge} at {corner.name}")
    if kind in CONSTRAINTS:
        lines.append(f".option trtol={TRUNCATION}")
    lines += [
        f"v{clock} {clock} 0 pwl(0 0 1n 0)",
        f"v{data} {data} 0 pwl(0 0 1n 0)",
        f"cload {output} 0 {LOADS_PF[0]}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]

    # Per point: bracket, ramps, trials, and the levels of Q before the trial and after a capture
    columns = {name: [] for name in ("lows", "highs", "settles", "cramps", "dramps", "edges", "checks", "stops",
                                     "steps", "counts", "firsts", "befores", "expects", "olds", "news")}
    first = 0
    for entry in points:
        clock_ramp = ramp(entry["clock_slew"])
        data_ramp = ramp(entry["data_slew"]) if "data_slew" in entry else FAST_NS
        low, high, settle = search(kind, clock_ramp, data_ramp)
        count = bisections(kind, clock_ramp, data_ramp)
        if kind == "pulse":
            tc, check, stop, step = pulse_times(clock_ramp, high)
        else:
            tc, check, stop, step = 0.0, 0.0, 0.0, CONSTRAINT_STEP_NS
        if kind == "setup":
            old = 0 if edge == "rise" else 1
            before, expect = old, 1 - old
        elif kind == "hold":
            old = 0 if edge == "rise" else 1
            before, expect = 1 - old, old
        else:
            old = 1 - entry["data"]
            before, expect = old, entry["data"]
        entry.update(low=low, high=high, settle=settle, before=before, expect=expect, steps=count, first=first,
                     clock_ramp=clock_ramp, data_ramp=data_ramp)
        for name, value in (("lows", low), ("highs", high), ("settles", settle or 0.0), ("cramps", clock_ramp),
                            ("dramps", data_ramp), ("edges", tc), ("checks", check), ("stops", stop),
                            ("steps", step)):
            columns[name].append(value * 1e-9)
        columns["counts"].append(count)
        columns["firsts"].append(first)
        first += trials_per_point(kind, count)
        for name, value in (("befores", before), ("expects", expect), ("olds", old), ("news", 1 - old)):
            columns[name].append(value * vdd)
    lines += [numbers(name, values) for name, values in columns.items()]

    if kind == "setup":
        times = [f"let tc = {READY_NS}n + {greater('cramp / 2', 'x + dramp / 2')}",
                 f"let check = tc + {greater('cramp / 2', 'dramp / 2 - x')} + {CAPTURE_NS}n",
                 "let d0 = tc - x - dramp / 2", "let d1 = d0 + dramp"]
        clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", 0), ("$&c0", 0),
                          ("$&c1", vdd), ("$&stop", vdd)])
        data_wave = pwl([(0, "$&old"), ("$&d0", "$&old"), ("$&d1", "$&new"), ("$&stop", "$&new")])
    elif kind == "hold":
        times = [f"let tc = {BEGIN_NS + FAST_NS + KEPT_NS}n + {greater('cramp / 2', 'dramp / 2 - x')}",
                 f"let check = tc + {greater('cramp / 2', 'x + dramp / 2')} + {CAPTURE_NS}n",
                 "let d0 = tc + x - dramp / 2", "let d1 = d0 + dramp"]
        clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", 0), ("$&c0", 0),
                          ("$&c1", vdd), ("$&stop", vdd)])
        data_wave = pwl([(0, "$&new"), ("$&b0", "$&new"), ("$&b1", "$&old"), ("$&d0", "$&old"),
                         ("$&d1", "$&new"), ("$&stop", "$&new")])
    else:
        # A pulse narrower than its ramps is a clipped triangle with the same slopes, so that its width at
        # half the swing is still x; min and max are written with abs, which the control language has.
        times = [
            "let tc = edgee",
            "let check = checke",
            "let c0 = tc - cramp / 2",
            "let stop = stope",
            "let half = (x + cramp) / 2",
            "let rising = (cramp + half - abs(cramp - half)) / 2",
            "let flat = (x - cramp + abs(x - cramp)) / 2",
            "let c1 = c0 + rising",
            "let c2 = c1 + flat",
            "let c3 = c2 + rising",
            f"let top = {vdd} * rising / cramp",
            f"let bottom = {vdd} - top",
        ]
        if edge == "high":
            clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", 0), ("$&c0", 0),
                              ("$&c1", "$&top"), ("$&c2", "$&top"), ("$&c3", 0), ("$&stop", 0)])
        else:
            clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&c0", vdd), ("$&c1", "$&bottom"),
                              ("$&c2", "$&bottom"), ("$&c3", vdd), ("$&stop", vdd)])
        data_wave = pwl([(0, "$&old"), ("$&b0", "$&old"), ("$&b1", "$&new"), ("$&stop", "$&new")])
    if kind != "pulse":
        # tc is taken as echo prints it, so that the deck judges clock to Q from the figures that Python replays
        times[1:1] = ['set edgeat = "$&tc"', "let tc = $edgeat"]
        times += ["let c0 = tc - cramp / 2", "let c1 = c0 + cramp", "let stop = check + 10 * step"]

    tolerance = CAPTURED * vdd
    direction = "rise" if points[0]["expect"] else "fall"
    if any(entry["expect"] != points[0]["expect"] for entry in points) and kind != "pulse":
        raise ValueError(f"{cell.name} {kind} {edge}: Q moves both ways")

    # The settled trial sets the clock to Q that later trials may exceed by PUSH_OUT; a pulse is judged by capture.
    if kind == "pulse":
        verdict = [f"if abs(finish - expect) <= {tolerance}", "let high = x", "else", "let low = x", "end"]
    else:
        verdict = [
            "if n < 0",
            "let settled = crossing - tc",
            "else",
            "let works = 0",
            f"if abs(finish - expect) <= {tolerance}",
            "if crossing > 0",
            f"if crossing - tc <= {1 + PUSH_OUT} * settled + {TIE_S}",
            "let works = 1",
            "end",
            "end",
            "end",
            "if works > 0",
            "let high = x",
            "else",
            "let low = x",
            "end",
            "end",
        ]
    singular = {"edges": "edgee", "checks": "checke", "stops": "stope"}
    settled_first = 0 if kind == "pulse" else 1
    lines += [
        "let k = 0",
        f"while k < {len(points)}",
        *[f"let {singular.get(name, name[:-1])} = {name}[k]" for name in columns],
        *init_times(),
        f"let b0 = {BEGIN_NS}n",
        f"let b1 = b0 + {FAST_NS}n",
        f"let n = {-settled_first}",
        "while n < count",
        "let x = (low + high) / 2",
        "if n < 0",
        "let x = settle",
        "end",
        *times,
        f"alter @v{clock}[pwl] = {clock_wave}",
        f"alter @v{data}[pwl] = {data_wave}",
        "tran $&step $&stop 0 $&step",
        f"meas tran qs find v({output}) at=$&b0",
        f"meas tran qc find v({output}) at=$&check",
        "let tq = -1",
        f"meas tran tq when v({output})={vdd / 2} {direction}=1 from=$&c0",
        'set start = "$&qs"',
        'set end = "$&qc"',
        'set crossed = "$&tq"',
        "destroy all",
        f"let index = first + n + {settled_first}",
        'echo "stave $&index $&x $start $end $crossed $&tc"',
        "let finish = $end",
        "let crossing = $crossed",
        *verdict,
        "let n = n + 1",
        "end",
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", points


def flop_leakage(cell, corner):
    """One deck that sets every state of clock, data and Q in turn and reads the current of every source."""
    clock, data, output = cell.flop.clock, cell.flop.data, cell.output
    vdd = corner.vdd
    sources = [clock, data]
    lines = flop_header(cell, corner, f"{cell.name} leakage at {corner.name}")
    lines += [
        f"v{clock.lower()} {clock.lower()} 0 pwl(0 0 1n 0)",
        f"v{data.lower()} {data.lower()} 0 pwl(0 0 1n 0)",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option method=gear",
    ]
    every = list(states([clock, data, output]))
    lines += [
        numbers("clocks", [vdd * state[clock] for state in every]),
        numbers("datas", [vdd * state[data] for state in every]),
        numbers("stored", [vdd * state[output] for state in every]),
    ]

    # Q is stored by a clock rise with D at its level; D takes its own level last, with the clock settled.
    clock_wave = pwl([(0, 0), ("$&a0", 0), ("$&a1", vdd), ("$&a2", vdd), ("$&a3", "$&level"), ("$&stop", "$&level")])
    data_wave = pwl([(0, "$&kept"), ("$&b0", "$&kept"), ("$&b1", "$&given"), ("$&stop", "$&given")])
    currents = " ".join(f"$&i_{name.lower()}" for name in sources)
    lines += [
        "let k = 0",
        f"while k < {len(every)}",
        "let level = clocks[k]",
        "let given = datas[k]",
        "let kept = stored[k]",
        *init_times(),
        f"let b0 = {BEGIN_NS}n",
        f"let b1 = b0 + {FAST_NS}n",
        f"let stop = {LEAKAGE_STOP_NS}n",
        f"alter @v{clock.lower()}[pwl] = {clock_wave}",
        f"alter @v{data.lower()}[pwl] = {data_wave}",
        f"tran 1p $&stop 0 {LEAKAGE_STEP_NS}n",
        "meas tran supply find i(vvdd) at=$&stop",
        *[f"meas tran i_{name.lower()} find i(v{name.lower()}) at=$&stop" for name in sources],
        f"meas tran q find v({output.lower()}) at=$&stop",
        f'echo "stave $&k $&supply {currents} $&q"',
        *LOOP_END,
    ]
    return "\n".join(lines) + "\n", every, sources
