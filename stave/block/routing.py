"""Routing figures of the central block from the detailed router's log, the routed DEF and the DRC report."""
import re
from pathlib import Path

from . import BlockError
from .pinaccess import counters

# A pass may be an optimization iteration or, once the router widens its search, a guides tiles iteration.
PASS_START = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) (?:optimization|guides tiles) iteration\.")
PASS_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TOTAL_WIRE = re.compile(r"Total wire length = (\d+) um\.")
LAYER_WIRE = re.compile(r"Total wire length on LAYER (\S+) = (\d+) um\.")
TOTAL_VIAS = re.compile(r"Total number of vias = (\d+)\.")

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"\tsrcs:(?: .*)?")
COORDINATE = r"\(-?\d+\.\d+, -?\d+\.\d+\)"
DRC_BOX = re.compile(rf"\tbbox = {COORDINATE} - {COORDINATE} on Layer \S+")

NUMBER = re.compile(r"-?\d+")
NAME = re.compile(r"[A-Za-z_][\w.\[\]\\/$-]*")
# DEF 5.8 path words that the flow's DEF does not write; a path holding one stops the sum rather than be misread.
UNHANDLED_PATH_WORDS = {"MASK", "VIRTUAL", "STYLE", "TAPERRULE", "N", "S", "E", "W", "FN", "FS", "FE", "FW"}
NET_ATTRIBUTES_WITH_VALUE = {"USE", "NONDEFAULTRULE"}

# drt prints whole micrometres cut down, not rounded, and leaves out RECT patches as we do,
# so our exact sum lies in [log, log + 1).
LOG_WIRE_RESOLUTION_UM = 1


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BlockError(f"{path}: no {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: cannot read the {what}: {error}") from None


def read_route_log(path):
    """Violations per pass, wiring and pin-access counters of one detailed_route run."""
    lines = read_text(path, "detailed-routing log").splitlines()
    violations = []
    pass_has_count = True
    pin_access = None
    section = None
    complete = None

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.strip()

        # pin access
        if text.startswith("[INFO DRT-0165]"):
            if pin_access is not None or section is not None:
                raise BlockError(f"{where}: a second pin-access section")
            section = []
            continue
        if text.startswith("[INFO DRT-0166]"):
            if section is None:
                raise BlockError(f"{where}: pin access completes without a start")
            pin_access = counters("\n".join(section), f"{path}:{number - len(section)}-{number}")
            section = None
            continue
        if section is not None:
            section.append(text)
            continue

        # optimization passes
        if text.startswith("[INFO DRT-0195]"):
            match = PASS_START.fullmatch(text)
            if not match:
                raise BlockError(f"{where}: pass start does not parse: {text!r}")
            if complete is not None:
                raise BlockError(f"{where}: a pass after the complete detail routing section")
            if not pass_has_count:
                raise BlockError(f"{path}: pass {len(violations) - 1} has no violation count")
            if int(match.group(1)) != len(violations):
                raise BlockError(f"{where}: pass {match.group(1)} where pass {len(violations)} was due")
            violations.append(None)
            pass_has_count = False
            continue
        if text.startswith("[INFO DRT-0199]"):
            match = PASS_COUNT.fullmatch(text)
            if not match:
                raise BlockError(f"{where}: violation count does not parse: {text!r}")
            if not violations or pass_has_count:
                raise BlockError(f"{where}: a violation count outside a pass")
            violations[-1] = int(match.group(1))
            pass_has_count = True
            continue

        # final wiring
        if text.startswith("[INFO DRT-0198]"):
            if complete is not None:
                raise BlockError(f"{where}: a second complete detail routing section")
            if not pass_has_count:
                raise BlockError(f"{path}: pass {len(violations) - 1} has no violation count")
            complete = {"layers": {}}
            continue
        if complete is not None and "end" not in complete:
            if text.startswith("[INFO"):
                complete["end"] = number
            elif text.startswith("Total"):
                read_total(text, complete, where)

    if section is not None:
        raise BlockError(f"{path}: the pin-access section does not complete (DRT-0166)")
    if pin_access is None:
        raise BlockError(f"{path}: no pin-access section (DRT-0165)")
    if not violations:
        raise BlockError(f"{path}: no optimization pass (DRT-0195)")
    if not pass_has_count:
        raise BlockError(f"{path}: pass {len(violations) - 1} has no violation count")
    if complete is None:
        raise BlockError(f"{path}: no complete detail routing section (DRT-0198)")
    for key, label in (("wirelength", "total wire length"), ("vias", "total number of vias")):
        if key not in complete:
            raise BlockError(f"{path}: no {label} after DRT-0198")
    if not complete["layers"]:
        raise BlockError(f"{path}: no wire length per layer after DRT-0198")
    if violations[-1] != 0:
        raise BlockError(f"{path}: routing did not converge, {violations[-1]} violations "
                         f"after the last of {len(violations)} passes")

    return {
        "violations": violations,
        "first_pass_violations": violations[0],
        "passes_to_zero": violations.index(0) + 1,
        "wirelength_um": complete["wirelength"],
        "layer_wirelength_um": complete["layers"],
        "vias": complete["vias"],
        "pin_access": pin_access,
    }


def read_total(text, complete, where):
    match = LAYER_WIRE.fullmatch(text)
    if match:
        if match.group(1) in complete["layers"]:
            raise BlockError(f"{where}: wire length of {match.group(1)} twice")
        complete["layers"][match.group(1)] = int(match.group(2))
        return
    for key, pattern in (("wirelength", TOTAL_WIRE), ("vias", TOTAL_VIAS)):
        match = pattern.fullmatch(text)
        if match:
            if key in complete:
                raise BlockError(f"{where}: a second {text.split(' =')[0].lower()!r}")
            complete[key] = int(match.group(1))
            return
    raise BlockError(f"{where}: total does not parse: {text!r}")


def read_def_routing(path):
    """Our own sum of the routed signal wiring in the NETS section of a DEF."""
    lines = read_text(path, "DEF").splitlines()
    units = None
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            if units is not None:
                raise BlockError(f"{path}:{index + 1}: a second UNITS DISTANCE MICRONS")
            if len(words) != 5 or words[4] != ";" or not words[3].isdigit() or int(words[3]) == 0:
                raise BlockError(f"{path}:{index + 1}: UNITS DISTANCE MICRONS does not parse: {line.strip()!r}")
            units = int(words[3])
        elif words[:1] == ["NETS"]:
            if start is not None:
                raise BlockError(f"{path}:{index + 1}: a second NETS section")
            if len(words) != 3 or words[2] != ";" or not words[1].isdigit():
                raise BlockError(f"{path}:{index + 1}: NETS header does not parse: {line.strip()!r}")
            start, declared = index, int(words[1])
        elif words == ["END", "NETS"] and start is not None and end is None:
            end = index
    if units is None:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")
    if start is None:
        raise BlockError(f"{path}: no NETS section")
    if end is None:
        raise BlockError(f"{path}: the NETS section has no END NETS")

    tokens = " ".join(lines[start + 1:end]).split()
    layers = {}
    totals = {"vias": 0, "patches": 0, "nets": 0}
    position = 0
    while position < len(tokens):
        position = read_net(tokens, position, layers, totals, path)
    if totals["nets"] != declared:
        raise BlockError(f"{path}: NETS declares {declared} nets, the section holds {totals['nets']}")

    return {
        "units": units,
        "wirelength_um": sum(layers.values()) / units,
        "layer_wirelength_um": {layer: length / units for layer, length in layers.items()},
        "vias": totals["vias"],
        "patches": totals["patches"],
        "nets": totals["nets"],
    }


def read_net(tokens, position, layers, totals, path):
    if tokens[position] != "-" or position + 1 >= len(tokens):
        raise BlockError(f"{path}: net starts with {tokens[position]!r}, not '- name'")
    net = tokens[position + 1]
    where = f"{path}: net {net}"
    position += 2

    # connections
    while position < len(tokens) and tokens[position] == "(":
        if tokens[position + 3:position + 4] != [")"]:
            raise BlockError(f"{where}: connection does not parse near {' '.join(tokens[position:position + 5])!r}")
        position += 4

    # attributes and wiring
    while position < len(tokens) and tokens[position] != ";":
        if tokens[position] != "+" or position + 1 >= len(tokens):
            raise BlockError(f"{where}: unrecognised token {tokens[position]!r}")
        keyword = tokens[position + 1]
        if keyword in NET_ATTRIBUTES_WITH_VALUE:
            if position + 2 >= len(tokens) or tokens[position + 2] in ("+", ";"):
                raise BlockError(f"{where}: + {keyword} has no value")
            position += 3
        elif keyword == "ROUTED":
            position = read_wiring(tokens, position + 2, layers, totals, where)
        else:
            raise BlockError(f"{where}: unhandled net attribute + {keyword}")
    if position >= len(tokens):
        raise BlockError(f"{where}: no ';' closes the net")
    totals["nets"] += 1
    return position + 1


def read_wiring(tokens, position, layers, totals, where):
    while True:
        position = read_path(tokens, position, layers, totals, where)
        if position < len(tokens) and tokens[position] == "NEW":
            position += 1
            continue
        return position


def read_path(tokens, position, layers, totals, where):
    if position >= len(tokens) or not NAME.fullmatch(tokens[position]):
        raise BlockError(f"{where}: path has no layer")
    layer = tokens[position]
    position += 1
    if position < len(tokens) and tokens[position] == "TAPER":
        position += 1

    last = None
    placed_via = False
    while position < len(tokens):
        token = tokens[position]
        if token == "(":
            point, position = read_point(tokens, position, last, where)
            if placed_via:
                raise BlockError(f"{where}: a point after a via on {layer}, whose layer the DEF alone does not give")
            if last is not None:
                length = abs(point[0] - last[0]) + abs(point[1] - last[1])
                layers[layer] = layers.get(layer, 0) + length
            last = point
        elif token == "RECT":
            if last is None:
                raise BlockError(f"{where}: RECT before any point on {layer}")
            offsets = tokens[position + 1:position + 7]
            if len(offsets) != 6 or offsets[0] != "(" or offsets[5] != ")" or \
                    not all(NUMBER.fullmatch(value) for value in offsets[1:5]):
                raise BlockError(f"{where}: RECT does not parse: {' '.join(offsets)!r}")
            totals["patches"] += 1
            position += 7
        elif token in ("NEW", ";", "+"):
            break
        elif token in UNHANDLED_PATH_WORDS or not NAME.fullmatch(token):
            raise BlockError(f"{where}: unrecognised token {token!r} in a routed path on {layer}")
        else:
            if last is None or placed_via:
                raise BlockError(f"{where}: via {token} without a point of its own on {layer}")
            totals["vias"] += 1
            placed_via = True
            position += 1
    if last is None:
        raise BlockError(f"{where}: path on {layer} has no point")
    return position


def read_point(tokens, position, last, where):
    end = position + 1
    while end < len(tokens) and tokens[end] != ")" and end - position <= 4:
        end += 1
    values = tokens[position + 1:end]
    if end >= len(tokens) or tokens[end] != ")" or len(values) not in (2, 3):
        raise BlockError(f"{where}: point does not parse: {' '.join(tokens[position:end + 1])!r}")
    point = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if last is None:
                raise BlockError(f"{where}: '*' in the first point of a path")
            point.append(last[axis])
        elif NUMBER.fullmatch(value):
            point.append(int(value))
        else:
            raise BlockError(f"{where}: coordinate {value!r} does not parse")
    if len(values) == 3 and not NUMBER.fullmatch(values[2]):
        raise BlockError(f"{where}: extension {values[2]!r} does not parse")
    return tuple(point), end + 1


def cross_check(log, def_figures):
    """The log's wiring against our DEF sum: the vias exactly, the lengths to the log's whole micrometres."""
    for figures, source in ((log, "log"), (def_figures, "DEF")):
        missing = [key for key in ("wirelength_um", "layer_wirelength_um", "vias") if key not in figures]
        if missing:
            raise BlockError(f"routing cross-check: the {source} figures lack {', '.join(missing)}")

    problems = []
    if log["vias"] != def_figures["vias"]:
        problems.append(f"vias: log {log['vias']}, DEF {def_figures['vias']}")

    pairs = [("total", log["wirelength_um"], def_figures["wirelength_um"])]
    for layer in sorted(set(log["layer_wirelength_um"]) | set(def_figures["layer_wirelength_um"])):
        if layer not in log["layer_wirelength_um"]:
            problems.append(f"{layer}: {def_figures['layer_wirelength_um'][layer]:.3f} um in the DEF, "
                            f"not in the log")
            continue
        pairs.append((layer, log["layer_wirelength_um"][layer], def_figures["layer_wirelength_um"].get(layer, 0.0)))
    for label, logged, summed in pairs:
        if not logged <= summed < logged + LOG_WIRE_RESOLUTION_UM:
            problems.append(f"{label} wire length: log {logged} um, DEF {summed:.3f} um, outside "
                            f"[{logged}, {logged + LOG_WIRE_RESOLUTION_UM}) um")

    if problems:
        raise BlockError("routing cross-check of log and DEF: " + "; ".join(problems))


def count_drc_report(path):
    """Violations in a detailed_route -output_drc report."""
    lines = read_text(path, "DRC report").splitlines()
    expected = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    labels = ("violation type", "srcs", "bbox")
    for index, line in enumerate(lines):
        step = index % 3
        if not expected[step].fullmatch(line):
            raise BlockError(f"{path}:{index + 1}: expected the {labels[step]} line of a violation, "
                             f"found {line!r}")
    if len(lines) % 3:
        raise BlockError(f"{path}: the last violation is cut short after line {len(lines)}")
    # drt leaves the report empty when the routing is clean, so an empty file counts as no violation.
    return len(lines) // 3


def one_pass_script(grt_odb, drc_report, seed):
    """OpenROAD script for a single detailed-routing pass with the flow's seed and verbosity."""
    for path in (grt_odb, drc_report):
        if re.search(r"[\s{}\\\[\]$\"]", str(path)):
            raise BlockError(f"{path}: a path with blanks or Tcl specials cannot go into the script")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise BlockError(f"one-pass script: seed {seed!r} is not a non-negative integer")
    # -droute_end_iter counts from pass 0 and includes its end, so 0 stops after the first pass.
    return (f"read_db {grt_odb}\n"
            f"set_routing_layers -signal Metal2-Metal5\n"
            f"detailed_route -droute_end_iter 0 -or_seed {seed} -output_drc {drc_report} -verbose 1\n")
