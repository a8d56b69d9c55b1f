from pathlib import Path

import pytest

from stave.block import BlockError
from stave.block.compare import MAP_CELLS
from stave.block.pinaccess import lefs, vertical_metal2_closed
from stave.char.cells import PAIRS

STAVE_LEF = Path(__file__).resolve().parent.parent / "lef/stave.lef"

# Mn_b + Mn_a / 2 either side of a Metal2 shape
REACH = 0.31


def macro(*lines, size="SIZE 4 BY 3.78 ;"):
    body = "\n".join(f"    {line}" for line in lines)
    return f"MACRO cell\n  {size}\n{body}\nEND cell\n"


def closed(text):
    return vertical_metal2_closed(text, "cell", "case")


def obs(*rects):
    return ["OBS", "  LAYER Metal1 ;", "    RECT 0 0 4 0.2 ;", "  LAYER Metal2 ;",
            *(f"    RECT {x1} 1 {x2} 2 ;" for x1, x2 in rects), "END"]


# HAND CALCULATION
def test_one_shape_closes_its_width_and_the_reach_either_side():
    assert closed(macro(*obs((1.0, 1.5)))) == (pytest.approx(0.5 + 2 * REACH), 4.0)


def test_metal1_closes_nothing():
    assert closed(macro("OBS", "  LAYER Metal1 ;", "    RECT 1 1 3 2 ;", "END")) == (0.0, 4.0)


def test_the_reach_is_clipped_at_the_cell_edges():
    assert closed(macro(*obs((0.1, 0.3), (3.8, 3.9))))[0] == pytest.approx(0.3 + REACH + 4.0 - (3.8 - REACH))


@pytest.mark.parametrize("rects", [((1.0, 1.5), (1.8, 2.0)), ((1.8, 2.0), (1.0, 1.5))])
def test_overlapping_reaches_count_once_in_either_order(rects):
    assert closed(macro(*obs(*rects)))[0] == pytest.approx(2.0 + REACH - (1.0 - REACH))


def test_shapes_just_more_than_two_reaches_apart_leave_a_gap():
    apart = closed(macro(*obs((1.0, 1.2), (1.2 + 2 * REACH + 0.01, 2.0))))[0]
    touching = closed(macro(*obs((1.0, 1.2), (1.2 + 2 * REACH, 2.0))))[0]
    assert touching - apart == pytest.approx(0.01)


def test_metal2_of_a_pin_counts():
    pin = ["PIN A", "  PORT", "    LAYER Metal2 ;", "      RECT 2 1 2.2 2 ;", "  END", "END A"]
    assert closed(macro(*pin))[0] == pytest.approx(0.2 + 2 * REACH)


# GARBLED OR MISSING
@pytest.mark.parametrize("line", ["RECT 1 1 x 2 ;", "RECT 1 1 2 ;", "POLYGON 1 1 2 1 2 2 1 2 ;"])
def test_an_unreadable_metal2_line_fails(line):
    with pytest.raises(BlockError, match="unreadable Metal2 line"):
        closed(macro("OBS", "  LAYER Metal2 ;", f"    {line}", "END"))


def test_a_macro_without_size_fails():
    with pytest.raises(BlockError, match="has no SIZE"):
        closed(macro(*obs((1.0, 1.5)), size="CLASS CORE ;"))


def test_a_missing_macro_fails():
    with pytest.raises(BlockError, match="no MACRO nokit_inv_1"):
        vertical_metal2_closed(macro(), "nokit_inv_1", "case")


# LIBRARY
def kit_text():
    return lefs(STAVE_LEF)[1].read_text()


def test_the_committed_dff_closes_7_78_of_its_10_08_um():
    assert vertical_metal2_closed(STAVE_LEF.read_text(), "stave_dff_1", "STAVE LEF") == (7.78, 10.08)


def test_no_other_cell_closes_vertical_metal2_and_nor_do_their_kit_sides():
    ours = STAVE_LEF.read_text()
    kit = kit_text()
    cells = [cell for cell in [*PAIRS, *MAP_CELLS] if cell != "stave_dff_1"]
    assert all(vertical_metal2_closed(ours, cell, "STAVE LEF")[0] == 0 for cell in cells)
    kit_cells = [PAIRS[cell] for cell in PAIRS] + [name for names in MAP_CELLS.values() for name in names]
    assert all(vertical_metal2_closed(kit, cell, "kit LEF")[0] == 0 for cell in kit_cells)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:dff_metal2): stave_dff_1 runs its clock phases in Metal2 "
                          "under OBS, which closes 7.78 of its 10.08 um to vertical Metal2, against none of "
                          "sg13g2_dfrbpq_1")
def test_the_dff_leaves_vertical_metal2_as_open_as_the_kits_flip_flop():
    ours = vertical_metal2_closed(STAVE_LEF.read_text(), "stave_dff_1", "STAVE LEF")
    kit = vertical_metal2_closed(kit_text(), "sg13g2_dfrbpq_1", "kit LEF")
    assert ours[0] / ours[1] <= kit[0] / kit[1]
