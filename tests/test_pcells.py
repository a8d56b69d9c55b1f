import math
from pathlib import Path

import klayout.db as db
import pytest

from stave import tech
from stave.library import CELLS, PCELLS, library, make, write

ROOT = Path(__file__).resolve().parent.parent


def outline(pcell, params):
    layout, top = make(pcell, params)
    box = db.Region(top.begin_shapes_rec(layout.layer(*tech.prBoundary))).bbox()
    return layout, top, box.width() * layout.dbu


def rule_sites(gates):
    return math.ceil(round((gates + 1) * 0.51 / 0.48, 6))


# SIZING RULE
@pytest.mark.parametrize("f", range(1, 9))
def test_inverter_width_follows_the_rule(f):
    assert outline("Inv", {"f": f})[2] == pytest.approx(rule_sites(f) * 0.48)


@pytest.mark.parametrize("f", [1, 2, 4, 6, 8])
def test_nand2_width_follows_the_rule(f):
    assert outline("Nand2", {"f": f})[2] == pytest.approx(rule_sites(2 * f) * 0.48)


def test_aoi21_width_follows_the_rule():
    assert outline("Aoi21", {"f": 1})[2] == pytest.approx(rule_sites(3) * 0.48)


def test_fifteen_gates_leave_exactly_act_b_to_the_neighbour():
    layout, top, width = outline("Inv", {"f": 15})
    assert width == pytest.approx(rule_sites(15) * 0.48) == pytest.approx(17 * 0.48)
    rows = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*tech.Activ))).merged().each()
            if polygon.bbox().height() != 300]
    assert rows
    for box in rows:
        assert box.left * layout.dbu + (width - box.right * layout.dbu) == pytest.approx(tech.Act_b)
        assert box.left * layout.dbu == pytest.approx(width - box.right * layout.dbu)


@pytest.mark.parametrize("f", [1, 2, 3, 4])
def test_maj3_width_counts_its_five_gates_and_the_inverter(f):
    assert outline("Maj3", {"f": f})[2] == pytest.approx(rule_sites(5 + f) * 0.48)


@pytest.mark.parametrize("f, sites", [(1, 21), (2, 22)])
def test_dff_width_counts_its_columns_and_breaks(f, sites):
    assert outline("Dff", {"f": f})[2] == pytest.approx(sites * 0.48)


# The kit has no majority cell: two nand2_1 and an o21ai_1 take 13 sites, and our target is 8.
@pytest.mark.parametrize("cell, sites", [("stave_inv_1", 3), ("stave_inv_2", 4), ("stave_nand2_1", 4),
                                         ("stave_nand2_2", 6), ("stave_aoi21_1", 5), ("stave_maj3_1", 8),
                                         ("stave_dff_1", 21)])
def test_no_cell_is_wider_than_its_kit_counterpart(cell, sites):
    pcell, params = CELLS[cell]
    assert outline(pcell, params)[2] <= sites * 0.48 + 1e-9



# RAIL VIAS
# The power grid lands via stacks on the rails whose Metal2 spans 0.145 um either side of each rail's centre line, so
# a cell's Metal2 keeps M2.b = 0.21 um inside that.
METAL2_BAND = (0.355, 3.425)


def metal2_past_the_band(layout, top):
    """Bottom and top, in um above the cell's prBoundary, of every Metal2 shape that leaves the band."""
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.prBoundary))).bbox()
    if boundary.empty():
        raise ValueError(f"{top.name}: no prBoundary")
    low, high = METAL2_BAND
    found = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal2))).merged().each():
        box = polygon.bbox()
        bottom = round((box.bottom - boundary.bottom) * layout.dbu, 3)
        top_edge = round((box.top - boundary.bottom) * layout.dbu, 3)
        if bottom < low - 1e-9 or top_edge > high + 1e-9:
            found.append((bottom, top_edge))
    return found


@pytest.mark.parametrize("pcell, params", [CELLS[name] for name in sorted(CELLS)] + [("Dff", {"f": 2})])
def test_metal2_stays_clear_of_the_rail_vias(pcell, params):
    layout, top = make(pcell, params)
    if pcell == "Dff":
        assert not db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal2))).is_empty()
    assert metal2_past_the_band(layout, top) == []


@pytest.mark.parametrize("bottom, top_edge, past", [(0.350, 0.550, True), (0.355, 0.555, False),
                                                    (3.230, 3.430, True), (3.225, 3.425, False)])
def test_a_metal2_shape_at_the_band_edge_is_judged(bottom, top_edge, past):
    layout, top = make("Dff", {"f": 1})
    unit = round(1 / layout.dbu)
    top.shapes(layout.layer(*tech.Metal2)).insert(db.Box(9 * unit, round(bottom * unit), round(9.3 * unit),
                                                         round(top_edge * unit)))
    assert metal2_past_the_band(layout, top) == ([(bottom, top_edge)] if past else [])


def test_a_cell_without_a_boundary_is_not_judged():
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*tech.Metal2)).insert(db.Box(0, 0, 300, 200))
    with pytest.raises(ValueError, match="bare: no prBoundary"):
        metal2_past_the_band(layout, top)


# PARAMETER LIMITS
LIMITS = [
    ("MosStack", {"f": 0}, "f"),
    ("MosStack", {"f": 17}, "f"),
    ("MosStack", {"w": 0.29}, "w"),
    ("MosStack", {"type": "n", "w": 0.965}, "w"),
    ("MosStack", {"type": "p", "w": 1.245}, "w"),
    ("MosStack", {"type": "x"}, "type"),
    ("MosStack", {"l": 0.125}, "l"),
    ("MosStack", {"gates": "A,B", "contacts": "cc"}, "contacts"),
    ("MosStack", {"ext_top": 0.175}, "ext_top"),
    ("Tap", {"type": "x"}, "type"),
    ("Tap", {"width": 0.47}, "width"),
    ("Inv", {"f": 0}, "f"),
    ("Inv", {"f": 17}, "f"),
    ("Inv", {"w_n": 0.29}, "w_n"),
    ("Inv", {"w_n": 0.965}, "w_n"),
    ("Inv", {"w_p": 1.245}, "w_p"),
    ("Nand2", {"f": 3}, "f"),
    ("Nand2", {"f": 10}, "f"),
    ("Aoi21", {"f": 2}, "f"),
    ("Maj3", {"f": 0}, "f"),
    ("Maj3", {"f": 5}, "f"),
    ("Dff", {"f": 0}, "f"),
    ("Dff", {"f": 3}, "f"),
    ("Dff", {"w_n": 0.745}, "w_n"),
    ("Dff", {"w_p": 1.035}, "w_p"),
    ("Inv", {"fingers": 2}, "fingers"),
]


@pytest.mark.parametrize("pcell, params, name", LIMITS)
def test_a_value_past_its_limit_is_refused_and_nothing_is_written(tmp_path, pcell, params, name):
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        write(pcell, params, path, "bad")
    assert not path.exists()


@pytest.mark.parametrize("pcell, params", [
    ("MosStack", {"f": 1}), ("MosStack", {"f": 16}), ("MosStack", {"w": 0.30}), ("MosStack", {"type": "n", "w": 0.96}),
    ("MosStack", {"type": "p", "w": 1.24}), ("Tap", {"width": 0.96}), ("Inv", {"f": 16}), ("Nand2", {"f": 8}),
    ("Dff", {"f": 2}),
])
def test_a_value_at_its_limit_is_drawn(tmp_path, pcell, params):
    path = tmp_path / "good.gds"
    write(pcell, params, path, "good")
    assert path.stat().st_size > 0


# LIBRARY
def test_the_library_registers_every_pcell():
    lib = library()
    assert lib.name() == "STAVE"
    for name in PCELLS:
        layout = db.Layout()
        cell = layout.create_cell(name, "STAVE", {})
        assert cell is not None and not cell.bbox().empty(), name


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_library_geometry_equals_build_gds(cell):
    built = ROOT / "build/gds" / f"{cell}.gds"
    assert built.exists(), f"{built} is missing; run make gds"
    reference = db.Layout()
    reference.read(str(built))
    pcell, params = CELLS[cell]
    layout = db.Layout()
    variant = layout.create_cell(pcell, "STAVE", params)
    top = reference.cell(cell)
    layers = {(info.layer, info.datatype) for info in reference.layer_infos()} | \
             {(info.layer, info.datatype) for info in layout.layer_infos()}
    for spec in sorted(layers):
        ours = db.Region(variant.begin_shapes_rec(layout.layer(*spec)))
        theirs = db.Region(top.begin_shapes_rec(reference.layer(*spec)))
        assert (ours ^ theirs).is_empty(), f"{cell} differs on layer {spec}"
