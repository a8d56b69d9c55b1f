"""Single figures read from a cell's tables: a point between the grid, FO4, energy and capacitance."""
from bisect import bisect_right

from . import tables
from .cells import only, unquoted
from .logic import Function, states
from .tables import Arc, CellData, slowest

FO4_STEPS = 20


def bracket(axis, value, name, extrapolate=False):
    if not extrapolate and not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{name} {value} lies outside the table ({axis[0]} to {axis[-1]})")
    upper = min(max(bisect_right(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    share = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, share


def interpolate(table, slews, loads, slew, load, names=("input slew", "load"), extrapolate=False):
    """Bilinear in input slew (rows) and load (columns), as OpenSTA reads a table.

    Outside the grid OpenSTA carries on along the end segment of each axis. extrapolate does the same; without
    it a point off the grid raises ValueError.
    """
    row0, row1, down = bracket(slews, slew, names[0], extrapolate)
    col0, col1, across = bracket(loads, load, names[1], extrapolate)
    top = table[row0][col0] + (table[row0][col1] - table[row0][col0]) * across
    bottom = table[row1][col0] + (table[row1][col1] - table[row1][col0]) * across
    return top + (bottom - top) * down


def at(cell, arc, name, slew, load):
    return interpolate(getattr(arc, name), cell.slews_ns, cell.loads_pf, slew, load)


def pin_capacitance(cell, pin, grid=None):
    """Mean of the rise and fall capacitance in pF; with grid, (slews, loads), over the runs at those points only."""
    found = cell.capacitance[pin]
    if grid is not None:
        slews, loads = grid
        samples = [sample for sample in found.get("samples", []) if sample[0] in slews and sample[1] in loads]
        try:
            found = tables.capacitance_of(samples)
        except ValueError as error:
            raise ValueError(f"{cell.name}: {pin} at slews {slews} and loads {loads}: {error}") from None
    return (found["rise"] + found["fall"]) / 2


def settled_stage(timing, sense, first):
    """Rise and fall delay in ns of a stage in a chain of its own kind, slews iterated to their fixed point.

    timing(name, slew) reads one table of the stage at its load. An inverting stage is driven by the other edge
    of the stage before, a non-inverting one by the same edge.
    """
    inverting = sense == "negative_unate"
    rise = fall = first
    for _ in range(FO4_STEPS):
        driving_rise, driving_fall = (fall, rise) if inverting else (rise, fall)
        rise, fall = timing("rise_transition", driving_rise), timing("fall_transition", driving_fall)
    driving_rise, driving_fall = (fall, rise) if inverting else (rise, fall)
    return timing("cell_rise", driving_rise), timing("cell_fall", driving_fall)


def fo4(cell, pin, grid=None):
    """Stage delay in ns of a chain of this cell, each driving four copies of the pin. Returns (rise, fall)."""
    arc = cell.arc(pin)
    load = 4 * pin_capacitance(cell, pin, grid)
    return settled_stage(lambda name, slew: at(cell, arc, name, slew, load), arc.sense, cell.slews_ns[0])


def switching_energy(cell, arc, slew, load):
    """Internal energy in pJ of one rise and one fall of the output."""
    return at(cell, arc, "rise_power", slew, load) + at(cell, arc, "fall_power", slew, load)


# FLIP-FLOPS

def line(values, axis, value, name):
    """Linear along one axis, as OpenSTA reads a one-dimensional table inside its grid."""
    lower, upper, share = bracket(axis, value, name)
    return values[lower] + (values[upper] - values[lower]) * share


def constraint(table, slews, data_slew, clock_slew):
    """A setup or hold table at one D slew (rows) and one CLK slew (columns), in ns."""
    return interpolate(table, slews, slews, data_slew, clock_slew, ("D slew", "CLK slew"))


def worse(found):
    """(edge, figure) of the greater figure in {edge: figure}; a greater setup or hold asks more of D."""
    if not found:
        raise ValueError("no D edge to pick from")
    edge = max(found, key=found.get)
    return edge, found[edge]


def requirement(cell, kind, data_slew, clock_slew):
    """(D edge, ns) of the worse of D rising and D falling in the setup or hold tables."""
    sequential = cell.sequential
    found = {edge: constraint(getattr(sequential, kind)[edge], sequential.constraint_slews_ns, data_slew, clock_slew)
             for edge in ("rise", "fall")}
    return worse(found)


def pulse_width(cell, level, clock_slew):
    """Minimum width in ns of a CLK pulse, level "high" or "low"."""
    sequential = cell.sequential
    return line(sequential.min_pulse_width[level], sequential.constraint_slews_ns, clock_slew, "CLK slew")


def clock_edge_energy(cell, slew, load):
    """Mean internal energy in pJ of the four CLK edges of two cycles in which Q switches once.

    They are a CLK rise that switches Q (the mean of Q rising and Q falling at the load), a CLK rise that leaves Q
    as it is, and two CLK falls.
    """
    sequential = cell.sequential
    arc = cell.arc(sequential.clock)
    switching = (at(cell, arc, "rise_power", slew, load) + at(cell, arc, "fall_power", slew, load)) / 2
    held = line(sequential.clock_power["rise"], cell.slews_ns, slew, "CLK slew")
    fall = line(sequential.clock_power["fall"], cell.slews_ns, slew, "CLK slew")
    return (switching + held + 2 * fall) / 4


# KIT LIBERTY

def values(group, name):
    return [list(map(float, row)) for row in only(group, name).get_array("values")]


def index(group, name, number):
    return [float(value) for value in only(group, name).get_array(f"index_{number}").flatten()]


def condition(group):
    found = group["when"]
    return None if found is None else unquoted(found)


def from_liberty(library, name, corner):
    """CellData from a Liberty file already parsed by liberty-parser, for the kit's own figures.

    Where a pin has timing groups under several conditions, the slowest is kept at each point, as for ours.
    """
    try:
        group = only(library, "cell", name)
    except ValueError:
        raise ValueError(f"{name}: not once in the Liberty") from None
    inputs, capacitance, output, function, arcs = [], {}, None, None, []
    slews = loads = None
    for pin in group.get_groups("pin"):
        pin_name = unquoted(pin.args[0])
        if unquoted(pin["direction"]) == "input":
            inputs.append(pin_name)
            rise = float(pin["rise_capacitance"] or pin["capacitance"])
            fall = float(pin["fall_capacitance"] or pin["capacitance"])
            capacitance[pin_name] = {"rise": rise, "fall": fall, "rise_range": (rise, rise), "fall_range": (fall, fall)}
            continue
        output, function = pin_name, unquoted(pin["function"])
        timings = {}
        for timing in pin.get_groups("timing"):
            timings.setdefault(unquoted(timing["related_pin"]), []).append(timing)
        powers = {}
        for power in pin.get_groups("internal_power"):
            powers[unquoted(power["related_pin"]), condition(power)] = power
        for related, found in timings.items():
            slews, loads = index(found[0], "cell_rise", 1), index(found[0], "cell_rise", 2)
            senses = {unquoted(timing["timing_sense"]) for timing in found}
            if len(senses) != 1:
                raise ValueError(f"{name}: {related} is not unate")
            picked = {}
            for edge in ("rise", "fall"):
                candidates = []
                for timing in found:
                    state = condition(timing)
                    power = powers.get((related, state))
                    if power is None:
                        raise ValueError(f"{name}: no internal_power for {related} when {state}")
                    candidates.append((state, values(timing, f"cell_{edge}"), values(timing, f"{edge}_transition"),
                                       values(power, f"{edge}_power")))
                picked[edge] = slowest(candidates)
            arcs.append(Arc(related, senses.pop(), picked["rise"][0], picked["fall"][0], picked["rise"][1],
                            picked["fall"][1], picked["rise"][2], picked["fall"][2]))
    leakage = [({"when": unquoted(entry["when"])}, float(entry["value"])) for entry in group.get_groups("leakage_power")]
    if not leakage:
        leakage = [({}, float(group["cell_leakage_power"]))]
    return CellData(name, True, corner, float(group["area"]), inputs, output, function, slews, loads, arcs,
                    capacitance, leakage)


# KIT FLIP-FLOP

def single_state(group, where):
    """{pin: level} of the one state that a when condition names, such as (D * RESET_B * !Q)."""
    text = unquoted(group["when"])
    try:
        function = Function(text)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None
    found = [state for state in states(function.inputs) if function(state)]
    if len(found) != 1:
        raise ValueError(f"{where}: when '{text}' names {len(found)} states, not one")
    return found[0]


def agrees(state, held):
    return all(state.get(pin, level) == level for pin, level in held.items())


def one_pin(ff, attribute, where):
    found = ff[attribute]
    if found is None:
        raise ValueError(f"{where}: the ff group has no {attribute}")
    pin = unquoted(found)
    if Function(pin).inputs != [pin]:
        raise ValueError(f"{where}: {attribute} is '{pin}', not a single pin")
    return pin


def numbers(group, name, where):
    """The values of a subgroup as a list of lists of floats; ValueError when it is missing or unreadable."""
    found = group.get_groups(name)
    if len(found) != 1:
        raise ValueError(f"{where}: expected one {name}, found {len(found)}")
    try:
        return [list(map(float, row)) for row in found[0].get_array("values")]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where}: {name} values are unreadable ({error})") from None


def own_index(table, number, where):
    try:
        return [float(value) for value in table.get_array(f"index_{number}").flatten()]
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {table.group_name} has no readable index_{number} of its own") from None


def constraint_axis(library, table, where):
    """The one slew axis of a 4x4 setup or hold table, D slew along its rows and CLK slew along its columns."""
    template = only(library, "lu_table_template", unquoted(table.args[0]))
    order = (unquoted(template["variable_1"]), unquoted(template["variable_2"]))
    if order != ("constrained_pin_transition", "related_pin_transition"):
        raise ValueError(f"{where}: template {unquoted(table.args[0])} runs over {order}, not D slew by CLK slew")
    rows, columns = own_index(table, 1, where), own_index(table, 2, where)
    if rows != columns:
        raise ValueError(f"{where}: D slews {rows} differ from CLK slews {columns}")
    return rows


def shaped(table, rows, columns, where):
    if len(table) != rows or any(len(row) != columns for row in table):
        raise ValueError(f"{where}: not a {rows}x{columns} table")
    return table


def one_timing(pin, related, kind, where):
    found = [timing for timing in pin.get_groups("timing")
             if unquoted(timing["related_pin"]) == related and unquoted(timing["timing_type"]) == kind]
    if len(found) != 1:
        raise ValueError(f"{where}: expected one {kind} timing from {related}, found {len(found)}")
    return found[0]


def state_greatest(pin, held, wanted, where):
    """{edge: table} of the greatest energy per slew among the internal_power groups of a pin whose state agrees
    with held and passes wanted, as our characteriser keeps the greatest of its states.

    Groups without a when condition are the kit's default of the others and are left out.
    """
    chosen = []
    for power in pin.get_groups("internal_power"):
        if power["when"] is not None:
            state = single_state(power, where)
            if agrees(state, held) and wanted(state):
                chosen.append(power)
    if not chosen:
        raise ValueError(f"{where}: no internal_power in the state asked for")
    found = {}
    for edge in ("rise", "fall"):
        rows = [numbers(power, f"{edge}_power", where)[0] for power in chosen]
        if len({len(row) for row in rows}) != 1:
            raise ValueError(f"{where}: {edge}_power tables of unequal length")
        found[edge] = [max(column) for column in zip(*rows)]
    return found


def setup_hold_tables(library, pin, clock, where):
    """({"setup": {edge: table}, "hold": {...}}, [the slew axis of each table]) of a data pin's rising-edge checks."""
    constraints, axes = {}, []
    for kind in ("setup", "hold"):
        timing = one_timing(pin, clock, f"{kind}_rising", f"{where} {kind}")
        constraints[kind] = {}
        for edge_name in ("rise", "fall"):
            named = f"{where} {kind} {edge_name}_constraint"
            axes.append(constraint_axis(library, only(timing, f"{edge_name}_constraint"), named))
            constraints[kind][edge_name] = shaped(numbers(timing, f"{edge_name}_constraint", named), len(axes[-1]),
                                                  len(axes[-1]), named)
    return constraints, axes


def from_liberty_flop(library, name, corner, held):
    """CellData of a kit flip-flop from a Liberty already parsed by liberty-parser, with the held pins left out.

    The clock edge that leaves Q unchanged takes the greatest of the states with D equal to Q, and the D edge the
    greatest of the states with CLK low, among those that agree with the held pins. Leakage keeps the states that
    agree with the held pins.
    """
    try:
        group = only(library, "cell", name)
    except ValueError:
        raise ValueError(f"{name}: not once in the Liberty") from None
    try:
        ff = only(group, "ff")
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    clock, data = one_pin(ff, "clocked_on", name), one_pin(ff, "next_state", name)

    # Resets held inactive
    for attribute in ("clear", "preset"):
        if ff[attribute] is not None:
            function = Function(unquoted(ff[attribute]))
            if any(pin not in held for pin in function.inputs) or function(held):
                raise ValueError(f"{name}: {attribute} '{function.text}' is not held inactive by {held}")

    # Pins
    pins = {unquoted(pin.args[0]): pin for pin in group.get_groups("pin")}
    outputs = [pin_name for pin_name, pin in pins.items() if unquoted(pin["direction"]) == "output"]
    inputs = sorted(pin_name for pin_name, pin in pins.items() if unquoted(pin["direction"]) == "input")
    if len(outputs) != 1:
        raise ValueError(f"{name}: {len(outputs)} outputs, not one")
    if inputs != sorted([clock, data, *held]):
        raise ValueError(f"{name}: inputs {inputs} are not {clock}, {data} and the held pins {sorted(held)}")
    output = outputs[0]
    capacitance = {}
    for pin_name in (clock, data):
        pin = pins[pin_name]
        found = {}
        for edge in ("rise", "fall"):
            value = float(pin[f"{edge}_capacitance"] or pin["capacitance"])
            span = pin[f"{edge}_capacitance_range"]
            found[edge] = value
            found[f"{edge}_range"] = (value, value) if span is None else tuple(map(float, span))
        capacitance[pin_name] = found

    # Clock to Q
    where = f"{name} {output} from {clock}"
    edge = one_timing(pins[output], clock, "rising_edge", where)
    powers = [power for power in pins[output].get_groups("internal_power") if unquoted(power["related_pin"]) == clock]
    if len(powers) != 1:
        raise ValueError(f"{where}: expected one internal_power, found {len(powers)}")
    slews, loads = index(edge, "cell_rise", 1), index(edge, "cell_rise", 2)
    found = {table: numbers(edge, table, where)
             for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for table in ("rise_power", "fall_power"):
        found[table] = numbers(powers[0], table, where)
    for table, rows in found.items():
        shaped(rows, len(slews), len(loads), f"{where} {table}")
    arc = Arc(clock, unquoted(edge["timing_sense"]), **found)

    # Setup, hold and pulse width
    constraints, axes = setup_hold_tables(library, pins[data], clock, f"{name} {data}")
    where = f"{name} pulse width of {clock}"
    timing = one_timing(pins[clock], clock, "min_pulse_width", where)
    widths = {}
    for level, edge_name in (("high", "rise"), ("low", "fall")):
        table = only(timing, f"{edge_name}_constraint")
        axes.append(own_index(table, 1, where))
        widths[level] = shaped(numbers(timing, f"{edge_name}_constraint", where), 1, len(axes[-1]), where)[0]
    if any(found != axes[0] for found in axes):
        raise ValueError(f"{name}: setup, hold and pulse width tables lie on different slews")

    # Energy of input edges
    clock_power = state_greatest(pins[clock], held,
                                 lambda state: output in state and state.get(data) == state[output],
                                 f"{name} {clock} power")
    data_power = state_greatest(pins[data], held, lambda state: state.get(clock) == 0, f"{name} {data} power")

    leakage = []
    for entry in group.get_groups("leakage_power"):
        state = single_state(entry, f"{name} leakage")
        if agrees(state, held):
            leakage.append(({pin: level for pin, level in state.items() if pin not in held}, float(entry["value"])))
    if not leakage:
        raise ValueError(f"{name}: no leakage state with {held}")

    sequential = tables.Sequential(clock, data, dict(held), axes[0], constraints["setup"], constraints["hold"], widths,
                                   clock_power, data_power)
    return tables.CellData(name, True, corner, float(group["area"]), [clock, data], output,
                           unquoted(pins[output]["function"]), slews, loads, [arc], capacitance, leakage,
                           sequential=sequential)
