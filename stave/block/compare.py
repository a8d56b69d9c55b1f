"""The central block's figures, and reports/route_compare.md from its STAVE and kit variants."""
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stave.char.cells import PAIRS, library_cells

from . import BlockError, antennas, netlist, pinaccess, routing, timing

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "block/central"
STAVE_LEF = ROOT / "lef/stave.lef"
SEED = 7
TIME_OUT = 900

SOURCES = {"stave": [BLOCK / "stave_central.v"], "kit": [BLOCK / "stave_central.v", BLOCK / "kit_map.v"]}

# Kit pins named apart from ours
KIT_PIN = {("stave_aoi21_1", "B"): "B1"}

# The majority's kit counterpart is several cells; its output is the last NAND2's.
MAP_CELLS = {"stave_maj3_1": ("sg13g2_nand2_1", "sg13g2_o21ai_1")}
MAP_OUTPUT = {"stave_maj3_1": ("sg13g2_nand2_1", "Y")}

GENERATOR = "`python -m stave.block compare` (`make route_compare`)"


# BLOCK FIGURES

def logs(run):
    return Path(run) / "logs" / timing.PLATFORM / timing.DESIGN / "base"


def lef_areas(paths):
    areas = {}
    for path in paths:
        text = Path(path).read_text()
        for name, width, height in re.findall(r"^MACRO (\S+)\s*$.*?^\s*SIZE (\S+) BY (\S+) ;", text, re.M | re.S):
            areas[name] = float(width) * float(height)
    return areas


def logic_area(source_counts, areas):
    missing = sorted(cell for cell in source_counts if cell not in areas)
    if missing:
        raise BlockError(f"no LEF SIZE for {', '.join(missing)}")
    return sum(areas[cell] * count for cell, count in source_counts.items())


def block_figures(run, variant, out):
    """Routing, cells and timing of one routed variant; every reader fails on what it cannot read."""
    results = timing.results(run)
    figures = {"variant": variant}

    log = routing.read_route_log(logs(run) / "5_2_route.log")
    routing.cross_check(log, routing.read_def_routing(results / "6_final.def"))
    figures["routing"] = log

    figures["cells"] = netlist.audit(results / "6_final.v", SOURCES[variant])
    source = figures["cells"]["source"]
    figures["logic_area_um2"] = logic_area(source, lef_areas(pinaccess.lefs(STAVE_LEF)[1:]))

    figures["timing"] = {}
    for corner in timing.CORNERS:
        found = timing.corner_timing(run, variant, corner, Path(out) / "timing")
        found["stages"] = [stage._asdict() for stage in found["stages"]]
        figures["timing"][corner] = found
    return figures


def check_slack(figures):
    """Our block must meet its own clock at both corners."""
    for corner, found in figures["timing"].items():
        for kind in ("setup", "hold"):
            slack = found[f"{kind}_slack_ns"]
            if slack < 0:
                raise BlockError(f"{figures['variant']} block, {corner}: {kind} slack {slack} ns at "
                                 f"{found['clock_period_ns']} ns")


def check_one_pass(figures):
    if figures["one_pass"] != figures["routing"]["first_pass_violations"]:
        raise BlockError(f"{figures['variant']} block: the one-pass rerun left {figures['one_pass']} violations, "
                         f"the flow's log {figures['routing']['first_pass_violations']} after its first pass")


def block_side(run, variant, out):
    figures = block_figures(run, variant, out)
    figures["one_pass"] = one_pass(run, Path(out) / "one_pass")
    check_one_pass(figures)
    figures["antennas"] = antennas.run(run, Path(out) / "antennas")
    return figures


def one_pass(run, out):
    """Violations after the first pass again, from the DRC report of a one-pass rerun with the flow's seed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = out / "one_pass_drc.rpt"
    tcl = out / "one_pass.tcl"
    tcl.write_text(routing.one_pass_script((timing.results(run) / "5_1_grt.odb").resolve(), report.resolve(), SEED)
                   + "exit\n")
    log = out / "one_pass.log"
    try:
        result = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(tcl.resolve())],
                                cwd=out, capture_output=True, text=True, timeout=TIME_OUT)
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{tcl}: the one-pass rerun did not end within {TIME_OUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{tcl}: openroad exited with {result.returncode}, see {log}")
    return routing.count_drc_report(report)


# LIBRARY PIN ACCESS

def counterpart_pins(cell, pins, kit_text):
    kit = PAIRS.get(cell)
    if kit is None:
        raise BlockError(f"{cell} has no kit counterpart for the pin access comparison")
    kit_pins = pinaccess.signal_pins(kit_text, kit, "kit LEF")
    pairs = []
    for pin in pins:
        other = KIT_PIN.get((cell, pin), pin)
        if other not in kit_pins:
            raise BlockError(f"{kit} has no pin {other} for {cell} {pin}")
        pairs.append((pin, kit, other))
    return pairs


def pin_runs(rows):
    """Every (cell, pin) to run: ours and the kit pins that the rows set them against, in the rows' order."""
    runs = {}
    for cell, pin, theirs in rows:
        runs[(cell, pin)] = None
        for name in theirs:
            kit, other = name.split(".")
            runs[(kit, other)] = None
    return list(runs)


def library_pin_access(rows, out, pool):
    """Via access points per copy of each pin in the rows, one openroad run per pin."""
    lef_files = pinaccess.lefs(STAVE_LEF)

    # Widest cells first, so that no long run starts last
    runs = sorted(pin_runs(rows), key=lambda run: -pinaccess.macro_sites(lef_files, run[0]))

    def run(job):
        master, pin = job
        return job, pinaccess.library_run(master, pin, lef_files, Path(out) / master)

    figures = {"every": {}, "no_access": {}, "copies": len(pinaccess.placements())}
    for (master, pin), found in pool.map(run, runs):
        figures["every"][f"{master}.{pin}"] = found["via_access_per_copy"]
        if found["stdCellPinNoAp"]:
            figures["no_access"][f"{master}.{pin}"] = found["stdCellPinNoAp"]
    return figures


# COMPARISON

EXPLAIN = {
    ("block", "hold_slack_ns"):
        "The worst hold path runs from an input port into its input register through no logic cell, so its "
        "slack is the input delay and the driving buffer's delay, less the clock latency that each placement gives "
        "that register and its hold time. D of stave_dff_1 enters the master through its transmission gate with "
        "no input inverter, so it needs some 30 to 50 ps of hold at a 10 % push-out of clock to Q where "
        "sg13g2_dfrbpq_1 needs a negative hold (reports/kit_compare.md).",
    ("every", "stave_inv_2", "A"):
        "The kit's pad is 0.38 um wide against our 0.32 um, so more of the Metal2 track phases cross it far "
        "enough inside for a via; ours is 0.62 um tall against 0.33 um. The two differ by 1 % (listed miss "
        "library:target:pin_access).",
    ("metal2", "stave_dff_1"):
        "Its two clock phases run in Metal2 under OBS across the master and slave, where sg13g2_dfrbpq_1 wires "
        "its clocks in Metal1 (listed miss library:target:dff_metal2).",
    ("every", "stave_maj3_1", "C"):
        "Input C is a bar 0.21 um tall between the Metal1 of inputs A and B, so only a few via positions keep "
        "their spacing to both (listed miss library:target:pin_access).",
}


def explanation(key, where):
    text = EXPLAIN.get(key)
    if text is None:
        raise BlockError(f"{where} is worse on the STAVE block and has no explanation ({key})")
    return text


def pin_rows(cells, stave_text, kit_text):
    """Each of our pins beside its kit pin, or beside the fewest of the map's inputs for a mapped cell."""
    rows = []
    for cell in cells:
        ours = pinaccess.signal_pins(stave_text, cell, "STAVE LEF")
        if cell in MAP_CELLS:
            inputs = [f"{kit}.{pin}" for kit in MAP_CELLS[cell] for pin in pinaccess.signal_pins(kit_text, kit, "kit LEF")
                      if pin != "Y"]
            for pin in ours:
                if pin == "Y":
                    theirs = [".".join(MAP_OUTPUT[cell])]
                else:
                    theirs = inputs
                rows.append((cell, pin, theirs))
        else:
            for pin, kit, other in counterpart_pins(cell, ours, kit_text):
                rows.append((cell, pin, [f"{kit}.{other}"]))
    return rows


def metal2_rows(cells, stave_text, kit_text):
    """(cell, kit side, our share, the kit's share) of width closed to vertical Metal2; a map gives its worst cell."""
    rows = []
    for cell in cells:
        closed, width = pinaccess.vertical_metal2_closed(stave_text, cell, "STAVE LEF")
        kits = MAP_CELLS.get(cell) or (PAIRS[cell],)
        shares = [pinaccess.vertical_metal2_closed(kit_text, kit, "kit LEF") for kit in kits]
        worst = max(range(len(kits)), key=lambda index: shares[index][0] / shares[index][1])
        rows.append((cell, kits[worst], closed / width, shares[worst][0] / shares[worst][1]))
    return rows


def worse_pins(rows, pins):
    """Our pins that offer fewer via access points than their kit side (its fewest, for a map)."""
    notes = []
    for cell, pin, theirs in rows:
        ours = pins["every"][f"{cell}.{pin}"]
        least = min(pins["every"][name] for name in theirs)
        if ours < least:
            notes.append((cell, pin, ours, least, explanation(("every", cell, pin), f"{cell} {pin}")))
    return notes


def block_rows(stave, kit):
    """(label, ours, theirs, lower is better, key) for each figure of the two blocks."""
    rows = [
        ("area of the netlist's cells (um2)", stave["logic_area_um2"], kit["logic_area_um2"], True, "logic_area_um2"),
        ("violations after the first pass", stave["routing"]["first_pass_violations"],
         kit["routing"]["first_pass_violations"], True, "first_pass_violations"),
        ("passes to zero violations", stave["routing"]["passes_to_zero"], kit["routing"]["passes_to_zero"], True,
         "passes_to_zero"),
        ("wire length (um)", stave["routing"]["wirelength_um"], kit["routing"]["wirelength_um"], True,
         "wirelength_um"),
        ("vias", stave["routing"]["vias"], kit["routing"]["vias"], True, "vias"),
        ("nets over an antenna ratio (check_antennas)", stave["antennas"]["net_violations"],
         kit["antennas"]["net_violations"], True, "antenna_nets"),
    ]
    for corner in timing.CORNERS:
        for kind in ("setup", "hold"):
            rows.append((f"worst {kind} slack at {corner} (ns)", stave["timing"][corner][f"{kind}_slack_ns"],
                         kit["timing"][corner][f"{kind}_slack_ns"], False, f"{kind}_slack_ns"))
    return rows


def number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}" if abs(value) < 10 else f"{value:.1f}"


def markdown(stave, kit, pins, rows, metal2):
    period = stave["timing"][timing.CORNERS[0]]["clock_period_ns"]
    lines = [
        "# Routing of the central block on STAVE cells and on kit cells",
        "",
        f"Generated by {GENERATOR} from the two runs of OpenROAD-flow-scripts under build/block/; do not edit.",
        "",
        "The central block (block/central/) is a registered 4-bit ripple-carry adder. It was routed twice with the "
        "same settings, floorplan and seeds: once as drawn in STAVE cells, and once with each STAVE cell replaced by "
        "its kit counterpart (block/central/kit_map.v, the majority as two sg13g2_nand2_1 and one sg13g2_o21ai_1, "
        "and each stave_dff_1 register as an sg13g2_dfrbpq_1 with RESET_B tied high). "
        "Timing is OpenSTA on the routed netlist and its SPEF, with "
        f"our Liberty and the kit's at each corner, at a clock of {period:g} ns.",
        "",
        "## Blocks",
        "",
        "| Figure | STAVE | kit |",
        "|---|---|---|",
    ]
    worse = []
    for label, ours, theirs, lower_better, key in block_rows(stave, kit):
        lines.append(f"| {label} | {number(ours)} | {number(theirs)} |")
        if (ours > theirs) if lower_better else (ours < theirs):
            worse.append((label, ours, theirs, explanation(("block", key), label)))
    lines += [
        f"| kit cells added by the flow | {added(stave)} | {added(kit)} |",
        f"| cells of the netlist | {sum(stave['cells']['source'].values())} | {sum(kit['cells']['source'].values())} |",
        "",
        "The passes to zero count the first pass. Timing has no unconstrained endpoint at either corner in either "
        "block. On the worst setup path of the STAVE block, each STAVE stage's delay agrees with our own "
        "interpolation of our Liberty at the stage's slew and load within "
        + " and ".join(f"{100 * stave['timing'][corner]['stage_difference']:.2f} % at {corner}"
                       for corner in timing.CORNERS)
        + f". The wire length and vias of the router's log agree with our sum over the routed DEF, and a one-pass "
        f"rerun of the detailed router with the flow's seed left {stave['one_pass']} and {kit['one_pass']} "
        "violations in its DRC report, as the logs say after the first pass.",
        "",
        "The router's own pin-access counters for the blocks, which count access points on unique instances only:",
        "",
        "| Counter | STAVE | kit |",
        "|---|---|---|",
    ]
    for name in ("scanned instances", "unique instances", "stdCellGenAp", "stdCellValidViaAp", "stdCellPinCnt",
                 "stdCellPinNoAp"):
        lines.append(f"| {name} | {stave['routing']['pin_access'][name]} | {kit['routing']['pin_access'][name]} |")
    lines += [
        "",
        "## Via access points per pin",
        "",
        f"Each pin was given access points by OpenROAD's pin_access on {pins['copies']} copies of its cell, placed "
        "at every phase against the Metal2 and Metal3 tracks in both orientations, with only that pin connected. "
        "The router was asked for more points than any pin offers, so it enumerated every access class and listed "
        "every place a via fits. The figure is the mean number of via access points per copy.",
        "",
        "The router's default run is not repeated here. It stops at the end of the first class that gives a pin "
        "three points that do not overlap, taking the on-track class first, so its count says how far the router "
        "had to look rather than how reachable the pin is. The blocks' counters above are from the default run.",
        "",
        "| Cell | Pin | Kit side | STAVE | kit |",
        "|---|---|---|---|---|",
    ]
    for cell, pin, theirs in rows:
        side = theirs[0] if len(theirs) == 1 else "fewest of " + ", ".join(theirs)
        values = [pins["every"][f"{cell}.{pin}"], min(pins["every"][name] for name in theirs)]
        lines.append(f"| {cell} | {pin} | {side} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    lines.append("")
    if pins["no_access"]:
        lines.append("Pins left without an access point on some copies: "
                     + ", ".join(f"{name} ({count})" for name, count in sorted(pins["no_access"].items())) + ".")
    else:
        lines.append("No pin of either library was left without an access point on any copy.")
    lines += [
        "",
        "## Metal2 over the cells",
        "",
        "The share of each cell's width over which a vertical Metal2 wire of the least width (Mn.a) would come "
        "closer than Mn.b to the cell's own Metal2, pins and OBS alike, as the LEF draws it. A mapped cell's kit "
        "side is the worst of its map.",
        "",
        "| Cell | Kit side | STAVE (%) | kit (%) |",
        "|---|---|---|---|",
    ]
    for cell, side, ours, theirs in metal2:
        lines.append(f"| {cell} | {side} | {100 * ours:.1f} | {100 * theirs:.1f} |")
    lines += ["", "## Where the STAVE block is worse", ""]
    for label, ours, theirs, text in worse:
        lines.append(f"- {label}: {number(ours)} against {number(theirs)}. {text}")
    for cell, pin, ours, least, text in worse_pins(rows, pins):
        lines.append(f"- {cell} {pin}: {ours:.2f} against {least:.2f} via access points per copy. {text}")
    for cell, side, ours, theirs in metal2:
        if ours > theirs:
            text = explanation(("metal2", cell), f"{cell} Metal2")
            lines.append(f"- {cell} closes {100 * ours:.1f} % of its width to vertical Metal2 against "
                         f"{100 * theirs:.1f} % for {side}. {text}")
    return "\n".join(lines) + "\n"


def added(figures):
    parts = []
    for kind in ("clock_buffer", "tie", "fill", "decap"):
        for cell, count in figures["cells"][kind].items():
            parts.append(f"{count} {cell}")
    return ", ".join(parts) if parts else "none"


def compare(stave_run, kit_run, out, report, jobs):
    out = Path(out)
    cells = library_cells()
    lef_files = pinaccess.lefs(STAVE_LEF)
    stave_text, kit_text = Path(lef_files[2]).read_text(), Path(lef_files[1]).read_text()
    rows = pin_rows(cells, stave_text, kit_text)
    metal2 = metal2_rows(cells, stave_text, kit_text)

    # The one-pass reruns share the pool with the pin-access runs, so neither waits for the other.
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        sides = [pool.submit(block_side, run, variant, out / variant)
                 for variant, run in (("stave", stave_run), ("kit", kit_run))]
        pins = library_pin_access(rows, out / "pins", pool)
        stave, kit = (side.result() for side in sides)

    (out / "figures.json").write_text(json.dumps({"stave": stave, "kit": kit, "pins": pins, "metal2": metal2},
                                                 indent=1))
    text = markdown(stave, kit, pins, rows, metal2)
    Path(report).write_text(text)
    return text
