"""Single figures read from a cell's tables: a point between the grid, FO4, energy and capacitance."""
from bisect import bisect_right

from .cells import only, unquoted
from .tables import Arc, CellData, slowest

FO4_STEPS = 20


def bracket(axis, value, name):
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{name} {value} lies outside the table ({axis[0]} to {axis[-1]})")
    upper = min(bisect_right(axis, value), len(axis) - 1)
    lower = upper - 1
    share = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, share


def interpolate(table, slews, loads, slew, load):
    """Bilinear in input slew (rows) and load (columns), as OpenSTA reads a table inside its grid."""
    row0, row1, down = bracket(slews, slew, "input slew")
    col0, col1, across = bracket(loads, load, "load")
    top = table[row0][col0] + (table[row0][col1] - table[row0][col0]) * across
    bottom = table[row1][col0] + (table[row1][col1] - table[row1][col0]) * across
    return top + (bottom - top) * down


def at(cell, arc, name, slew, load):
    return interpolate(getattr(arc, name), cell.slews_ns, cell.loads_pf, slew, load)


def pin_capacitance(cell, pin):
    found = cell.capacitance[pin]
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


def fo4(cell, pin):
    """Stage delay in ns of a chain of this cell, each driving four copies of the pin. Returns (rise, fall)."""
    arc = cell.arc(pin)
    load = 4 * pin_capacitance(cell, pin)
    return settled_stage(lambda name, slew: at(cell, arc, name, slew, load), arc.sense, cell.slews_ns[0])


def switching_energy(cell, arc, slew, load):
    """Internal energy in pJ of one rise and one fall of the output."""
    return at(cell, arc, "rise_power", slew, load) + at(cell, arc, "fall_power", slew, load)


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
