import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import tech
from .library import CELLS

DIRECTION = {"Y": "OUTPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}
# Inputs that may feed a transmission gate, and so reach diffusion and no gate
PASS_INPUTS = {"D"}


def ports(schematic, cell):
    """Port order of the .subckt, which the LEF follows."""
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{schematic}: no .subckt {cell}")


def rects(region):
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise ValueError(f"metal piece {piece} is not a rectangle")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def number(value, digits):
    return f"{value:.{digits}f}".rstrip("0").rstrip(".")


def um(value, dbu):
    return number(value * dbu, 3)


def um2(value, dbu):
    return number(value * dbu * dbu, 4)


def antenna(layout, top):
    """Gate and diffusion area on the net of a Metal1 point, traced through Cont, GatPoly and the diffusion."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_polygon_layer(layout.layer(*tech.Activ), "activ")
    poly = l2n.make_polygon_layer(layout.layer(*tech.GatPoly), "poly")
    cont = l2n.make_polygon_layer(layout.layer(*tech.Cont), "cont")
    metal = l2n.make_polygon_layer(layout.layer(*tech.Metal1), "metal")

    # Cut the diffusion at the gates, so that a series node without a contact stays off the pin's net.
    gate = activ & poly
    diffusion = activ - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    for layer in (metal, cont, poly, gate, diffusion):
        l2n.connect(layer)
    l2n.connect(metal, cont)
    l2n.connect(cont, poly)
    l2n.connect(cont, diffusion)
    l2n.connect(poly, gate)
    l2n.extract_netlist()

    def areas(points):
        nets = {}
        for point in points:
            net = l2n.probe_net(metal, point)
            if net is not None:
                nets[net.cluster_id] = net
        return [sum(l2n.shapes_of_net(net, layer, True).area() for net in nets.values()) for layer in (gate, diffusion)]

    return areas


def macro(gds, cell, order):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = layout.dbu
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal1))).merged()
    outline = db.Region(top.begin_shapes_rec(layout.layer(*tech.prBoundary))).bbox()
    if outline.empty():
        raise ValueError(f"{cell}: no prBoundary")
    labels = {}
    for shape in top.shapes(layout.layer(*tech.Metal1_text)).each():
        labels.setdefault(shape.text_string, []).append(db.Point(shape.text_pos.x, shape.text_pos.y))
    missing = [name for name in order if name not in labels]
    if missing or set(labels) - set(order):
        raise ValueError(f"{cell}: labels {sorted(labels)} differ from the ports {order}")

    lines = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(outline.width(), dbu)} BY {um(outline.height(), dbu)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    areas = antenna(layout, top)
    used = db.Region()
    for name in order:
        net = db.Region()
        for point in labels[name]:
            net += metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if net.is_empty():
            raise ValueError(f"{cell}: label {name} is not on Metal1")
        used += net
        direction = DIRECTION.get(name, "INPUT")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {USE.get(name, 'SIGNAL')} ;"]
        if name in USE:
            lines.append("    SHAPE ABUTMENT ;")

        # antenna
        gate, diffusion = areas(labels[name])
        if direction == "INPUT":
            if not gate and not (name in PASS_INPUTS and diffusion):
                raise ValueError(f"{cell}: input {name} reaches no gate through Cont and GatPoly")
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {um2(gate, dbu)} LAYER Metal1 ;"]
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {um2(diffusion, dbu)} LAYER Metal1 ;")
        if direction == "OUTPUT":
            if not diffusion:
                raise ValueError(f"{cell}: output {name} reaches no diffusion through Cont")
            lines.append(f"    ANTENNADIFFAREA {um2(diffusion, dbu)} LAYER Metal1 ;")

        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;" for b in rects(net)]
        lines += ["    END", f"  END {name}"]
    # Metal2 carries inner wiring only, so all of it is obstruction.
    rest = metal - used
    upper = db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal2))).merged()
    if not rest.is_empty() or not upper.is_empty():
        lines.append("  OBS")
        for name, region in (("Metal1", rest), ("Metal2", upper)):
            if not region.is_empty():
                lines.append(f"    LAYER {name} ;")
                lines += [f"      RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;" for b in rects(region)]
        lines.append("  END")
    lines.append(f"END {cell}")
    return "\n".join(lines)


def library(macros, comment):
    """A LEF file holding the macros."""
    text = [comment, "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for block in macros:
        text += [block, ""]
    return "\n".join(text + ["END LIBRARY"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of the STAVE cells from their GDS.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef/stave.lef")
    args = parser.parse_args(argv)
    macros = []
    for cell in CELLS:
        schematic = next(Path("cells").glob(f"*/{cell}.spice"), None)
        if schematic is None:
            sys.exit(f"{cell}: no schematic cells/*/{cell}.spice")
        macros.append(macro(Path(args.gds) / f"{cell}.gds", cell, ports(schematic, cell)))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library(macros, "# Generated by stave/lef.py from the GDS of the STAVE PCells."))
    print(out)


if __name__ == "__main__":
    main()
