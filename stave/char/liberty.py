"""Liberty files of the STAVE cells, one per corner, written from the characterisation results."""
import argparse
import math
import os
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .cells import STORED, unquoted
from .logic import Function, when
from .tables import load_corner

MAX_TRANSITION_NS = 2.5074
MAX_CAPACITANCE_PF = 0.3
MAX_PIN_CAPACITANCE_PF = 0.1
DIGITS = 6
SENSES = ("positive_unate", "negative_unate", "non_unate")


def edge_tables(arc, edge):
    """Delay, transition and internal energy tables of one output edge of an arc."""
    return getattr(arc, f"cell_{edge}"), getattr(arc, f"{edge}_transition"), getattr(arc, f"{edge}_power")


def number(value):
    return f"{value:.{DIGITS}g}"


def templates(slews, loads):
    size = f"{len(slews)}x{len(loads)}"
    return f"TIMING_DELAY_{size}", f"POWER_{size}"


def flop_templates(slews, constraint_slews):
    size = len(constraint_slews)
    return f"CONSTRAINT_{size}x{size}", f"MPW_CONSTRAINT_{size}", f"PASSIVE_POWER_{len(slews)}"


# CHECKS
def check_axis(values, what, where):
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"{where}: {what} axis {values} is not a list of finite numbers")
    if values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{where}: {what} axis {values} is not positive and rising")


def check_table(table, rows, columns, what, where, positive=False):
    if not isinstance(table, list) or len(table) != rows or any(
            not isinstance(row, list) or len(row) != columns for row in table):
        raise ValueError(f"{where}: {what} is not a {rows}x{columns} table")
    for i, row in enumerate(table):
        for j, value in enumerate(row):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{where}: {what} at [{i}][{j}] is {value!r}, not a finite number")
            if positive and value <= 0:
                raise ValueError(f"{where}: {what} at [{i}][{j}] is {value:g}, not positive")


def check_capacitance(value, what, where):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {what} is {value!r}, not a finite number")
    if not 0 < value <= MAX_PIN_CAPACITANCE_PF:
        raise ValueError(f"{where}: {what} is {value:g} pF, outside (0, {MAX_PIN_CAPACITANCE_PF}] pF")


def check_cell(cell, corner, slews, loads):
    where = f"{cell.name} {corner['name']}"
    if cell.corner != corner:
        raise ValueError(f"{where}: corner {cell.corner} differs from the other cells' {corner}")
    if cell.slews_ns != slews or cell.loads_pf != loads:
        raise ValueError(f"{where}: table axes {cell.slews_ns} x {cell.loads_pf} differ from {slews} x {loads}")
    if not isinstance(cell.area_um2, (int, float)) or not math.isfinite(cell.area_um2) or cell.area_um2 <= 0:
        raise ValueError(f"{where}: area {cell.area_um2!r} um2 is not positive")

    if cell.sequential is not None:
        check_flop(cell, where)
    else:
        try:
            named = Function(cell.function).inputs
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if sorted(named) != sorted(cell.inputs) or cell.output in cell.inputs:
            raise ValueError(f"{where}: function {cell.output} = {cell.function} does not match inputs {cell.inputs}")

    pins = [arc.pin for arc in cell.arcs]
    for pin in [] if cell.sequential is not None else cell.inputs:
        if pins.count(pin) != 1:
            raise ValueError(f"{where}: {pins.count(pin)} arcs from input {pin}, not one")
    for pin in pins:
        if pin not in cell.inputs:
            raise ValueError(f"{where}: arc from {pin}, which is not an input")

    rows, columns = len(slews), len(loads)
    for arc in cell.arcs:
        if arc.sense not in SENSES:
            raise ValueError(f"{where}: arc from {arc.pin} has sense {arc.sense!r}")
        for edge in ("rise", "fall"):
            delay, transition, energy = edge_tables(arc, edge)
            check_table(delay, rows, columns, f"cell_{edge} from {arc.pin}", where)
            check_table(transition, rows, columns, f"{edge}_transition from {arc.pin}", where, positive=True)
            check_table(energy, rows, columns, f"{edge}_power from {arc.pin}", where)

    for pin in cell.inputs:
        if pin not in cell.capacitance:
            raise ValueError(f"{where}: no capacitance for {pin}")
        figures = cell.capacitance[pin]
        for edge in ("rise", "fall"):
            check_capacitance(figures[edge], f"{edge}_capacitance of {pin}", where)
            for end in figures[f"{edge}_range"]:
                check_capacitance(end, f"{edge}_capacitance_range of {pin}", where)

    if not cell.leakage:
        raise ValueError(f"{where}: no leakage")
    for state, power in cell.leakage:
        if not isinstance(power, (int, float)) or not math.isfinite(power) or power <= 0:
            raise ValueError(f"{where}: leakage when {when(state)} is {power!r} pW, not positive")


def check_flop(cell, where):
    """A flip-flop's pins, function and the tables that only a flip-flop has."""
    flop = cell.sequential
    if cell.inputs != [flop.clock, flop.data] or cell.function != STORED or cell.output in cell.inputs:
        raise ValueError(f"{where}: flip-flop {cell.output} = {cell.function} with inputs {cell.inputs}, "
                         f"not {STORED} from {flop.clock} and {flop.data}")
    if [arc.pin for arc in cell.arcs] != [flop.clock] or cell.arcs[0].sense != "non_unate":
        raise ValueError(f"{where}: flip-flop arcs {[(arc.pin, arc.sense) for arc in cell.arcs]}, "
                         f"not one non_unate arc from {flop.clock}")
    if flop.held:
        raise ValueError(f"{where}: pins {sorted(flop.held)} are held, which a library cell cannot be")
    check_axis(flop.constraint_slews_ns, "constraint slew", where)
    size = len(flop.constraint_slews_ns)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            check_table(getattr(flop, kind).get(edge), size, size, f"{kind} {edge}_constraint", where)
    for level in ("high", "low"):
        check_table([flop.min_pulse_width.get(level)], 1, size, f"min_pulse_width {level}", where, positive=True)
    for name in ("clock_power", "data_power"):
        for edge in ("rise", "fall"):
            check_table([getattr(flop, name).get(edge)], 1, len(cell.slews_ns), f"{name} {edge}", where)


def check(cells):
    """Raises ValueError, naming the cell and corner, unless every cell of one corner can be written."""
    if not cells:
        raise ValueError("no cell to write")
    first = cells[0]
    check_axis(first.slews_ns, "slew", f"{first.name} {first.corner['name']}")
    check_axis(first.loads_pf, "load", f"{first.name} {first.corner['name']}")
    for cell in cells:
        check_cell(cell, first.corner, first.slews_ns, first.loads_pf)
    flops = [cell for cell in cells if cell.sequential is not None]
    for cell in flops:
        if cell.sequential.constraint_slews_ns != flops[0].sequential.constraint_slews_ns:
            raise ValueError(f"{cell.name} {cell.corner['name']}: constraint axes differ from {flops[0].name}'s")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"{first.corner['name']}: a cell appears twice in {names}")


# WRITING
def table_lines(group, template, table, slews, loads, indent):
    rows = [f'{indent}    "{", ".join(number(value) for value in row)}"' for row in table]
    return [
        f"{indent}{group} ({template}) {{",
        f'{indent}  index_1 ("{", ".join(number(value) for value in slews)}");',
        f'{indent}  index_2 ("{", ".join(number(value) for value in loads)}");',
        f"{indent}  values ( \\",
        *[line + ", \\" for line in rows[:-1]],
        rows[-1] + " \\",
        f"{indent}  );",
        f"{indent}}}",
    ]


def axis(values, position=1, indent="    "):
    return f'{indent}index_{position} ("{", ".join(number(value) for value in values)}");'


def row_lines(group, template, values, slews, indent):
    """A table over one axis, as the kit writes its pulse widths and input pin energies."""
    return [
        f"{indent}{group} ({template}) {{",
        axis(slews, 1, indent + "  "),
        f"{indent}  values ( \\",
        f'{indent}    "{", ".join(number(value) for value in values)}" \\',
        f"{indent}  );",
        f"{indent}}}",
    ]


def flop_header(slews, constraint_slews):
    constraint, pulse, passive = flop_templates(slews, constraint_slews)
    return [
        f"  lu_table_template ({constraint}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        axis(constraint_slews, 1),
        axis(constraint_slews, 2),
        "  }",
        f"  lu_table_template ({pulse}) {{",
        "    variable_1 : constrained_pin_transition;",
        axis(constraint_slews, 1),
        "  }",
        f"  power_lut_template ({passive}) {{",
        "    variable_1 : input_transition_time;",
        axis(slews, 1),
        "  }",
    ]


def header(name, corner, slews, loads):
    delay, power = templates(slews, loads)
    axes = [
        f'    index_1 ("{", ".join(number(value) for value in slews)}");',
        f'    index_2 ("{", ".join(number(value) for value in loads)}");',
    ]
    return [
        "/* Generated by python -m stave.char.liberty from the ngspice results of python -m stave.char. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_capacitance : {number(MAX_CAPACITANCE_PF)};",
        f"  default_max_transition : {number(MAX_TRANSITION_NS)};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({delay}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        *axes,
        "  }",
        f"  power_lut_template ({power}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        *axes,
        "  }",
    ]


def cell_head(cell):
    """The opening of a cell group: area and leakage, overall and per state."""
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {number(cell.area_um2)};",
        f"    cell_leakage_power : {number(cell.leakage_pw)};",
    ]
    for state, power in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {number(power)};", f'      when : "{when(state)}";', "    }"]
    return lines


def cell_lines(cell):
    slews, loads = cell.slews_ns, cell.loads_pf
    delay_template, power_template = templates(slews, loads)
    lines = cell_head(cell)

    # Output pin
    lines += [
        f"    pin ({cell.output}) {{",
        '      direction : "output";',
        f'      function : "{cell.function}";',
        f"      max_capacitance : {number(MAX_CAPACITANCE_PF)};",
    ]
    arcs = [cell.arc(pin) for pin in cell.inputs]
    for arc in arcs:
        lines += [
            "      timing () {",
            f'        related_pin : "{arc.pin}";',
            f"        timing_sense : {arc.sense};",
            "        timing_type : combinational;",
        ]
        for edge in ("rise", "fall"):
            delay, transition, _ = edge_tables(arc, edge)
            lines += table_lines(f"cell_{edge}", delay_template, delay, slews, loads, " " * 8)
            lines += table_lines(f"{edge}_transition", delay_template, transition, slews, loads, " " * 8)
        lines.append("      }")
    for arc in arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
        for edge in ("rise", "fall"):
            lines += table_lines(f"{edge}_power", power_template, edge_tables(arc, edge)[2], slews, loads, " " * 8)
        lines.append("      }")
    lines.append("    }")

    # Input pins
    for pin in cell.inputs:
        lines += pin_lines(pin, cell.capacitance[pin]) + ["    }"]
    lines.append("  }")
    return lines


def pin_lines(pin, figures, extra=()):
    return [
        f"    pin ({pin}) {{",
        *extra,
        '      direction : "input";',
        f"      max_transition : {number(MAX_TRANSITION_NS)};",
        f"      capacitance : {number((figures['rise'] + figures['fall']) / 2)};",
        f"      rise_capacitance : {number(figures['rise'])};",
        f"      rise_capacitance_range ({', '.join(number(value) for value in figures['rise_range'])});",
        f"      fall_capacitance : {number(figures['fall'])};",
        f"      fall_capacitance_range ({', '.join(number(value) for value in figures['fall_range'])});",
    ]


def constraint_lines(group, template, table, slews, indent):
    """A setup or hold table, D slew by CLK slew; table_lines writes both axes from the same list."""
    return table_lines(group, template, table, slews, slews, indent)


def flop_lines(cell):
    """Cell group of a flip-flop: the clock-to-Q arc on Q, the pulse widths on the clock, setup and hold on D."""
    flop = cell.sequential
    slews, loads = cell.slews_ns, cell.loads_pf
    delay_template, power_template = templates(slews, loads)
    constraint, pulse, passive = flop_templates(slews, flop.constraint_slews_ns)
    arc = cell.arcs[0]
    indent = " " * 8
    lines = cell_head(cell)
    lines += [
        f"    ff ({STORED},{STORED}N) {{",
        f'      clocked_on : "{flop.clock}";',
        f'      next_state : "{flop.data}";',
        "    }",
    ]

    # Output pin
    lines += [
        f"    pin ({cell.output}) {{",
        '      direction : "output";',
        f'      function : "{cell.function}";',
        f"      max_capacitance : {number(MAX_CAPACITANCE_PF)};",
        "      timing () {",
        f'        related_pin : "{flop.clock}";',
        "        timing_sense : non_unate;",
        "        timing_type : rising_edge;",
    ]
    for edge in ("rise", "fall"):
        delay, transition, _ = edge_tables(arc, edge)
        lines += table_lines(f"cell_{edge}", delay_template, delay, slews, loads, indent)
        lines += table_lines(f"{edge}_transition", delay_template, transition, slews, loads, indent)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{flop.clock}";']
    for edge in ("rise", "fall"):
        lines += table_lines(f"{edge}_power", power_template, edge_tables(arc, edge)[2], slews, loads, indent)
    lines += ["      }", "    }"]

    # Clock pin
    lines += pin_lines(flop.clock, cell.capacitance[flop.clock], ["      clock : true;"])
    lines += ["      timing () {", f'        related_pin : "{flop.clock}";', "        timing_type : min_pulse_width;"]
    lines += row_lines("rise_constraint", pulse, flop.min_pulse_width["high"], flop.constraint_slews_ns, indent)
    lines += row_lines("fall_constraint", pulse, flop.min_pulse_width["low"], flop.constraint_slews_ns, indent)
    lines += ["      }", "      internal_power () {"]
    for edge in ("rise", "fall"):
        lines += row_lines(f"{edge}_power", passive, flop.clock_power[edge], slews, indent)
    lines += ["      }", "    }"]

    # Data pin
    lines += pin_lines(flop.data, cell.capacitance[flop.data], ['      nextstate_type : "data";'])
    for kind in ("hold", "setup"):
        lines += ["      timing () {", f'        related_pin : "{flop.clock}";', f"        timing_type : {kind}_rising;"]
        for edge in ("rise", "fall"):
            lines += constraint_lines(f"{edge}_constraint", constraint, getattr(flop, kind)[edge],
                                      flop.constraint_slews_ns, indent)
        lines.append("      }")
    lines.append("      internal_power () {")
    for edge in ("rise", "fall"):
        lines += row_lines(f"{edge}_power", passive, flop.data_power[edge], slews, indent)
    lines += ["      }", "    }", "  }"]
    return lines


def library_name(corner):
    return f"stave_{corner['name']}"


def liberty_text(cells):
    """The Liberty file of one corner's cells; check(cells) first."""
    cells = sorted(cells, key=lambda cell: cell.name)
    first = cells[0]
    lines = header(library_name(first.corner), first.corner, first.slews_ns, first.loads_pf)
    flops = [cell for cell in cells if cell.sequential is not None]
    if flops:
        lines += flop_header(first.slews_ns, flops[0].sequential.constraint_slews_ns)
    for cell in cells:
        lines += flop_lines(cell) if cell.sequential is not None else cell_lines(cell)
    return "\n".join(lines + ["}"]) + "\n"


# READ-BACK
def same(found, expected):
    return float(found) == float(number(expected))


def compare_table(group, name, table, slews, loads, where):
    found = group.get_groups(name)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} {name} tables read back, not one")
    for key, expected in (("index_1", [slews]), ("index_2", [loads]), ("values", table)):
        values = found[0].get_array(key).tolist()
        if len(values) != len(expected) or any(
                len(row) != len(want) or not all(map(same, row, want)) for row, want in zip(values, expected)):
            raise ValueError(f"{where}: {name} {key} reads back as {values}")


def compare_row(group, name, values, slews, where):
    found = group.get_groups(name)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} {name} tables read back, not one")
    if found[0]["index_2"] is not None:
        raise ValueError(f"{where}: {name} reads back with a second axis")
    for key, expected in (("index_1", slews), ("values", values)):
        read = found[0].get_array(key).tolist()
        if len(read) != 1 or len(read[0]) != len(expected) or not all(map(same, read[0], expected)):
            raise ValueError(f"{where}: {name} {key} reads back as {read}")


def one(group, kind, where, **attributes):
    """The one subgroup of that kind whose attributes have the given values."""
    found = [entry for entry in group.get_groups(kind)
             if all(entry[name] is not None and unquoted(entry[name]) == value for name, value in attributes.items())]
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} {kind} groups with {attributes}, not one")
    return found[0]


def read_back_flop(group, pins, cell, where):
    flop = cell.sequential
    ff = one(group, "ff", where)
    if [unquoted(arg) for arg in ff.args] != [STORED, f"{STORED}N"] or unquoted(ff["clocked_on"]) != flop.clock \
            or unquoted(ff["next_state"]) != flop.data:
        raise ValueError(f"{where}: ff {ff.args} clocked_on {ff['clocked_on']} next_state {ff['next_state']}")
    one(pins[cell.output], "timing", where, related_pin=flop.clock, timing_type="rising_edge", timing_sense="non_unate")

    clock = pins[flop.clock]
    if str(clock["clock"]).lower() != "true":
        raise ValueError(f"{where}: {flop.clock} is not a clock")
    pulse = one(clock, "timing", where, related_pin=flop.clock, timing_type="min_pulse_width")
    compare_row(pulse, "rise_constraint", flop.min_pulse_width["high"], flop.constraint_slews_ns, where)
    compare_row(pulse, "fall_constraint", flop.min_pulse_width["low"], flop.constraint_slews_ns, where)
    power = one(clock, "internal_power", where)
    for edge in ("rise", "fall"):
        compare_row(power, f"{edge}_power", flop.clock_power[edge], cell.slews_ns, where)

    data = pins[flop.data]
    if data["nextstate_type"] is None or unquoted(data["nextstate_type"]) != "data":
        raise ValueError(f"{where}: {flop.data} has nextstate_type {data['nextstate_type']}")
    slews = flop.constraint_slews_ns
    for kind in ("setup", "hold"):
        timing = one(data, "timing", where, related_pin=flop.clock, timing_type=f"{kind}_rising")
        for edge in ("rise", "fall"):
            compare_table(timing, f"{edge}_constraint", getattr(flop, kind)[edge], slews, slews, f"{where} {kind}")
    power = one(data, "internal_power", where)
    for edge in ("rise", "fall"):
        compare_row(power, f"{edge}_power", flop.data_power[edge], cell.slews_ns, where)


def read_back(text, cells):
    """Parses a written Liberty with liberty-parser and compares it with the cells it was written from."""
    name = library_name(cells[0].corner)
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise ValueError(f"{name}: liberty-parser cannot read the written file ({error})") from None
    groups = {unquoted(group.args[0]): group for group in library.get_groups("cell")}
    if unquoted(library.args[0]) != name or sorted(groups) != sorted(cell.name for cell in cells):
        raise ValueError(f"{name}: library {library.args} with cells {sorted(groups)} read back")

    for cell in cells:
        where = f"{cell.name} {cell.corner['name']} read back"
        group = groups[cell.name]
        if not same(group["area"], cell.area_um2):
            raise ValueError(f"{where}: area {group['area']}, written {number(cell.area_um2)}")
        leakage = [float(entry["value"]) for entry in group.get_groups("leakage_power")]
        if len(leakage) != len(cell.leakage) or not all(map(same, leakage, [power for _, power in cell.leakage])):
            raise ValueError(f"{where}: leakage {leakage}")

        pins = {unquoted(pin.args[0]): pin for pin in group.get_groups("pin")}
        if sorted(pins) != sorted([cell.output] + cell.inputs):
            raise ValueError(f"{where}: pins {sorted(pins)}")
        output = pins[cell.output]
        timings = {unquoted(timing["related_pin"]): timing for timing in output.get_groups("timing")}
        powers = {unquoted(power["related_pin"]): power for power in output.get_groups("internal_power")}
        for arc in cell.arcs:
            if arc.pin not in timings or arc.pin not in powers:
                raise ValueError(f"{where}: no timing or internal_power from {arc.pin}")
            for edge in ("rise", "fall"):
                delay, transition, energy = edge_tables(arc, edge)
                compare_table(timings[arc.pin], f"cell_{edge}", delay, cell.slews_ns, cell.loads_pf, where)
                compare_table(timings[arc.pin], f"{edge}_transition", transition, cell.slews_ns, cell.loads_pf,
                              where)
                compare_table(powers[arc.pin], f"{edge}_power", energy, cell.slews_ns, cell.loads_pf, where)

        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                found = pins[pin][f"{edge}_capacitance"]
                if found is None or not same(found, cell.capacitance[pin][edge]):
                    raise ValueError(f"{where}: {edge}_capacitance of {pin} is {found}")
        if cell.sequential is not None:
            read_back_flop(group, pins, cell, where)
        elif group.get_groups("ff"):
            raise ValueError(f"{where}: an ff group in a combinational cell")


# FILES
def load(char):
    """The library cells of every corner folder under char, checked, as {corner: cells}."""
    char = Path(char)
    if not char.is_dir():
        raise ValueError(f"no characterisation results in {char}")
    found = {}
    for folder in sorted(path for path in char.iterdir() if path.is_dir()):
        try:
            cells = load_corner(folder)
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise ValueError(f"{folder}: malformed results ({type(error).__name__}: {error})") from None
        check(cells)
        if cells[0].corner["name"] != folder.name:
            raise ValueError(f"{folder}: results are for corner {cells[0].corner['name']}")
        found[folder.name] = cells
    if not found:
        raise ValueError(f"no corner folder in {char}")
    return found


def write_corner(cells, out):
    """Checks one corner's cells, writes out/stave_CORNER.lib and reads it back; the path written."""
    check(cells)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{library_name(cells[0].corner)}.lib"
    partial = path.with_name(path.name + ".partial")
    text = liberty_text(cells)

    # Rename only after the read-back, so that a failed corner leaves no file behind.
    try:
        partial.write_text(text)
        read_back(partial.read_text(), cells)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def write_all(char, out):
    corners = load(char)
    return [write_corner(cells, out) for cells in corners.values()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.char.liberty",
                                     description="Write one Liberty file per corner from the characterisation results.")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL/ results")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        paths = write_all(args.char, args.out)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
