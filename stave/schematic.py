"""SPICE schematics written from PCell parameters alone, for signing off variants against their layout."""

from . import tech
from .cells.dff import NARROW, OUTPUT_P
from .library import values
from .primitives.mos import Stack


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def device(name, drain, gate, source, body, type, w, l, fingers=1):
    return f"X{name} {drain} {gate} {source} {body} {tech.device[type]} w={um(w)} l={um(l)} ng={fingers}"


# ROW CELLS
def inv(f, w_n, w_p):
    return ["Y A VDD VSS",
            device("N0", "Y", "A", "VSS", "VSS", "n", f * w_n, tech.gate_length, f),
            device("P0", "Y", "A", "VDD", "VDD", "p", f * w_p, tech.gate_length, f)]


def nand2(f, w_n, w_p):
    return ["Y A B VDD VSS",
            device("N0", "n1", "A", "VSS", "VSS", "n", f * w_n, tech.gate_length, f),
            device("N1", "Y", "B", "n1", "VSS", "n", f * w_n, tech.gate_length, f),
            device("P0", "Y", "A", "VDD", "VDD", "p", f * w_p, tech.gate_length, f),
            device("P1", "Y", "B", "VDD", "VDD", "p", f * w_p, tech.gate_length, f)]


def aoi21(f, w_n, w_p):
    return ["Y A1 A2 B VDD VSS",
            device("N0", "Y", "A1", "n1", "VSS", "n", f * w_n, tech.gate_length, f),
            device("N1", "n1", "A2", "VSS", "VSS", "n", f * w_n, tech.gate_length, f),
            device("N2", "Y", "B", "VSS", "VSS", "n", f * w_n, tech.gate_length, f),
            device("P0", "n2", "A1", "VDD", "VDD", "p", f * w_p, tech.gate_length, f),
            device("P1", "n2", "A2", "VDD", "VDD", "p", f * w_p, tech.gate_length, f),
            device("P2", "Y", "B", "n2", "VDD", "p", f * w_p, tech.gate_length, f)]


def maj3(f, w_n, w_p):
    """The mirror carry gate drives the inner node; the output inverter alone takes f fingers."""
    length = tech.gate_length
    return ["Y A B C VDD VSS",
            device("N0", "n2", "A", "VSS", "VSS", "n", w_n, length),
            device("N1", "n2", "B", "VSS", "VSS", "n", w_n, length),
            device("N2", "inner", "C", "n2", "VSS", "n", w_n, length),
            device("N3", "inner", "A", "n1", "VSS", "n", w_n, length),
            device("N4", "n1", "B", "VSS", "VSS", "n", w_n, length),
            device("N5", "Y", "inner", "VSS", "VSS", "n", f * w_n, length, f),
            device("P0", "p2", "A", "VDD", "VDD", "p", w_p, length),
            device("P1", "p2", "B", "VDD", "VDD", "p", w_p, length),
            device("P2", "inner", "C", "p2", "VDD", "p", w_p, length),
            device("P3", "inner", "A", "p1", "VDD", "p", w_p, length),
            device("P4", "p1", "B", "VDD", "VDD", "p", w_p, length),
            device("P5", "Y", "inner", "VDD", "VDD", "p", f * w_p, length, f)]


def dff(f, w_n, w_p):
    """The clock inverters take two fingers of w_n and w_p, and the output pMOS its own width; the master inverter and
    slave gate take w_n and w_p, and the rest are narrow."""
    length = tech.gate_length
    return ["Q CLK D VDD VSS",
            device("N0", "clkb", "CLK", "VSS", "VSS", "n", 2 * w_n, length, 2),
            device("P0", "clkb", "CLK", "VDD", "VDD", "p", 2 * w_p, length, 2),
            device("N1", "clkp", "clkb", "VSS", "VSS", "n", 2 * w_n, length, 2),
            device("P1", "clkp", "clkb", "VDD", "VDD", "p", 2 * w_p, length, 2),
            device("N2", "m", "clkb", "D", "VSS", "n", NARROW, length),
            device("P2", "m", "clkp", "D", "VDD", "p", NARROW, length),
            device("N3", "mb", "m", "VSS", "VSS", "n", w_n, length),
            device("P3", "mb", "m", "VDD", "VDD", "p", w_p, length),
            device("N4", "m", "clkp", "n1", "VSS", "n", NARROW, length),
            device("N5", "n1", "mb", "VSS", "VSS", "n", NARROW, length),
            device("P4", "m", "clkb", "p1", "VDD", "p", NARROW, length),
            device("P5", "p1", "mb", "VDD", "VDD", "p", NARROW, length),
            device("N6", "s", "clkp", "mb", "VSS", "n", w_n, length),
            device("P6", "s", "clkb", "mb", "VDD", "p", w_p, length),
            device("N7", "sb", "s", "VSS", "VSS", "n", NARROW, length),
            device("P7", "sb", "s", "VDD", "VDD", "p", NARROW, length),
            device("N8", "s", "clkb", "n2", "VSS", "n", NARROW, length),
            device("N9", "n2", "sb", "VSS", "VSS", "n", NARROW, length),
            device("P8", "s", "clkp", "p2", "VDD", "p", NARROW, length),
            device("P9", "p2", "sb", "VDD", "VDD", "p", NARROW, length),
            device("N10", "Q", "s", "VSS", "VSS", "n", f * w_n, length, f),
            device("P10", "Q", "s", "VDD", "VDD", "p", f * OUTPUT_P, length, f)]


# PRIMITIVES IN A TIE
def mos_stack(type="n", w=0.90, l=tech.gate_length, gates="A", contacts="", f=1, **_):
    """One device per finger. A contacted column is port C<i>; a shared column and every gate stay inside."""
    stack = Stack(type, w, l, gates, contacts, f)
    body = "VSS" if type == "n" else "VDD"
    nets = [f"C{index}" if slots else f"S{index}" for index, slots in enumerate(stack.slots)]
    ports = [net for net in nets if net.startswith("C")] + [body]
    lines = [" ".join(ports)]
    for index in range(len(stack.gate_names)):
        lines.append(device(f"M{index}", nets[index], f"G{index}", nets[index + 1], body, type, w, l))
    return lines


def tap(type="substrate", **_):
    return ["VSS" if type == "substrate" else "VDD"]


WRITERS = {"Inv": inv, "Nand2": nand2, "Aoi21": aoi21, "Maj3": maj3, "Dff": dff, "MosStack": mos_stack, "Tap": tap}


def subckt(pcell, params, name):
    """The .subckt of a PCell variant, from its parameters and the PCell's declared defaults."""
    lines = WRITERS[pcell](**values(pcell, params))
    header, devices = lines[0], lines[1:]
    return "\n".join([f"* {name}: {pcell} {params}", f".subckt {name} {header}", *devices, ".ends", ""])
