"""Via access points per pin, from OpenROAD's pin access on the routed block's own placement."""
import math
import os
import re
import subprocess
from pathlib import Path

from stave import tech
from stave.block import BlockError

COUNTER = re.compile(r"^#(\w+(?:\s+\w+)?)\s*=\s*(\S+)\s*$")
NEEDED = ("stdCellPinCnt", "stdCellValidViaAp", "stdCellPinNoAp", "unique instances")
TIME_OUT = 900

# Pin access spends much of its time in malloc and free. A larger thread cache in openroad's static glibc saves
# about a sixth of its time and gave the same counts on every pin of the comparison.
MALLOC_TUNABLES = "glibc.malloc.tcache_count=65535"


def counters(text, where):
    found = {}
    for line in text.splitlines():
        if not line.startswith("#"):
            continue
        match = COUNTER.match(line)
        if not match:
            raise BlockError(f"{where}: unreadable pin-access line: {line!r}")
        name = " ".join(match.group(1).split())
        if name in found:
            raise BlockError(f"{where}: pin-access counter {name} is printed twice")
        try:
            found[name] = int(match.group(2))
        except ValueError:
            raise BlockError(f"{where}: pin-access counter {name} is not a count: {match.group(2)!r}") from None
    for name in NEEDED:
        if name not in found:
            raise BlockError(f"{where}: no pin-access counter {name}")
    return found


def run_openroad(tcl, log, what):
    """Runs openroad on tcl in its folder, keeps stdout and stderr in log and returns stdout."""
    tunables = ":".join(filter(None, (os.environ.get("GLIBC_TUNABLES"), MALLOC_TUNABLES)))
    try:
        result = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(Path(tcl).resolve())],
                                cwd=Path(tcl).parent, capture_output=True, text=True, timeout=TIME_OUT,
                                env=dict(os.environ, GLIBC_TUNABLES=tunables))
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{tcl}: {what} did not end within {TIME_OUT} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{tcl}: openroad exited with {result.returncode}, see {log}")
    return result.stdout


def openroad(tcl, log):
    return counters(run_openroad(tcl, log, "pin access"), log)


# LIBRARY PIN ACCESS

SITE = 0.48
ROW = 3.78
SLOT_SITES = 17  # coprime to 7, so the slots take every phase of a cell against the 0.42 um Metal2 tracks
GAP_SITES = 4  # least space between neighbouring copies
X_PHASES = 7
Y_PHASES = 8  # rows 3.78 um apart take every phase against the 0.48 um Metal3 tracks
ORIENTATIONS = ("R0", "MX")
EVERY_CLASS = 1000


def platform():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so the ihp-sg13g2 platform of OpenROAD-flow-scripts is not found")
    folder = Path(flow) / "platforms/ihp-sg13g2"
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl"):
        if not (folder / name).is_file():
            raise BlockError(f"{folder / name} is missing")
    return folder


def lefs(stave_lef):
    """The tech LEF, the kit's cell LEF (which defines CoreSite) and ours, in the order OpenROAD needs."""
    folder = platform()
    return [folder / "lef/sg13g2_tech.lef", folder / "lef/sg13g2_stdcell.lef", Path(stave_lef)]


def macro_text(lef_text, macro, where):
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not match:
        raise BlockError(f"{where}: no MACRO {macro}")
    return match.group(1)


def signal_pins(lef_text, macro, where):
    pins = re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro_text(lef_text, macro, where), re.M | re.S)
    signals = [name for name, body in pins if re.search(r"USE SIGNAL", body)]
    if not signals:
        raise BlockError(f"{where}: MACRO {macro} has no signal pin")
    return signals


def vertical_metal2_closed(lef_text, macro, where):
    """Width of the macro in um over which a minimum-width vertical Metal2 wire would come closer than Mn_b to the
    macro's own Metal2, pins and OBS alike, and the macro's width."""
    text = macro_text(lef_text, macro, where)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise BlockError(f"{where}: MACRO {macro} has no SIZE")
    width = float(size.group(1))
    reach = tech.Mn_b + tech.Mn_a / 2
    spans = []
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1] if len(words) == 3 and words[2] == ";" else "?"
        elif words[:1] == ["END"]:
            layer = None
        elif layer == "Metal2":
            if len(words) != 6 or words[0] != "RECT" or words[5] != ";":
                raise BlockError(f"{where}: MACRO {macro}: unreadable Metal2 line {line.strip()!r}")
            try:
                x1, _, x2, _ = (float(word) for word in words[1:5])
            except ValueError:
                raise BlockError(f"{where}: MACRO {macro}: unreadable Metal2 line {line.strip()!r}") from None
            spans.append((max(0.0, min(x1, x2) - reach), min(width, max(x1, x2) + reach)))
    closed = 0.0
    end = 0.0
    for left, right in sorted(spans):
        left = max(left, end)
        if right > left:
            closed += right - left
            end = right
    return round(closed, 4), width


def slot_sites(width_sites):
    """Pitch of the copies in sites: SLOT_SITES, or for a wider cell the least pitch that leaves GAP_SITES free
    and is no multiple of X_PHASES, so that the copies still take every track phase."""
    slot = max(SLOT_SITES, math.ceil(round(width_sites, 6)) + GAP_SITES)
    while slot % X_PHASES == 0:
        slot += 1
    return slot


def macro_sites(lef_files, master):
    """Width in sites of a macro, from the first LEF that defines it."""
    for lef in lef_files:
        text = Path(lef).read_text()
        match = re.search(rf"^MACRO {re.escape(master)}\s*$(.*?)^END {re.escape(master)}\s*$", text, re.M | re.S)
        if not match:
            continue
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise BlockError(f"{lef}: MACRO {master} has no SIZE")
        return float(size.group(1)) / SITE
    raise BlockError(f"no MACRO {master} in {', '.join(str(lef) for lef in lef_files)}")


def placements(slot_width=SLOT_SITES):
    """Instance name, x, y and orientation of every copy of the cell in the library design."""
    places = []
    for row in range(Y_PHASES):
        for slot in range(X_PHASES * len(ORIENTATIONS)):
            orientation = ORIENTATIONS[slot % len(ORIENTATIONS)]
            x = round(slot * slot_width * SITE, 3)
            y = round(row * ROW, 3)
            places.append((f"u{row}_{slot}", x, y, orientation))
    return places


def library_netlist(master, pins):
    places = placements()
    lines = ["module pin_access_top ();"]
    for name, *_ in places:
        lines.append("  wire " + ", ".join(f"n_{name}_{pin}" for pin in pins) + ";")
    for name, *_ in places:
        connections = ", ".join(f".{pin}(n_{name}_{pin})" for pin in pins)
        lines.append(f"  {master} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def library_script(netlist, lef_files, tracks, slot_width=SLOT_SITES):
    places = placements(slot_width)
    width = round(X_PHASES * len(ORIENTATIONS) * slot_width * SITE, 3)
    height = round(Y_PHASES * ROW, 3)
    lines = [f"read_lef {{{lef}}}" for lef in lef_files]
    lines += [
        f"read_verilog {{{netlist}}}",
        "link_design pin_access_top",
        f"initialize_floorplan -die_area {{0 0 {width} {height}}} -core_area {{0 0 {width} {height}}} -site CoreSite",
        f"source {{{tracks}}}",
    ]
    for name, x, y, orientation in places:
        lines.append(f"place_inst -name {name} -location {{{x} {y}}} -orientation {orientation} -status FIRM")
    # By default the router stops looking once a pin has three access points
    # that do not overlap, so a pin that finds them on the tracks reports fewer
    # than one that falls through to the off-track classes. Asking for more than
    # any pin can offer makes it enumerate every class.
    lines += ["set_routing_layers -signal Metal2-Metal5", f"pin_access -min_access_points {EVERY_CLASS}", "exit"]
    return "\n".join(lines) + "\n"


def library_run(master, pins, lef_files, folder):
    """Via access points of the connected pins with every access class enumerated, as a mean over every track
    phase and both orientations.

    Only connected pins are given access points, so one pin at a time gives that pin's own figure.
    """
    pins = [pins] if isinstance(pins, str) else list(pins)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{master}." + "_".join(pins)
    netlist = folder / f"{stem}.v"
    netlist.write_text(library_netlist(master, pins))
    tcl = folder / f"{stem}.tcl"
    slot = slot_sites(macro_sites(lef_files, master))
    tcl.write_text(library_script(netlist.resolve(), lef_files, platform() / "make_tracks.tcl", slot))
    found = openroad(tcl, folder / f"{stem}.log")
    copies = len(placements())
    # The access points are counted on unique instances only, so every copy must be unique.
    seen = (found["scanned instances"], found["unique instances"], found["stdCellPinCnt"])
    if seen != (copies, copies, copies * len(pins)):
        raise BlockError(f"{tcl}: pin access saw {seen[0]} instances, {seen[1]} unique, and {seen[2]} pins, "
                         f"not {copies}, {copies} and {copies * len(pins)}")
    found["copies"] = copies
    found["via_access_per_copy"] = found["stdCellValidViaAp"] / copies
    return found
