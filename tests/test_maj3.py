from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave.char.figures import at, from_liberty
from stave.char.report import LOAD_PF, SLEW_NS

ROOT = Path(__file__).resolve().parent.parent


def delays(corner="typ_1p20V_25C"):
    """Greatest of the rise and fall delay of each input of stave_maj3_1 at 40 ps and 10 fF, from the committed Liberty."""
    library = parse_liberty((ROOT / f"lib/stave_{corner}.lib").read_text())
    cell = from_liberty(library, "stave_maj3_1", {"name": corner})
    return {arc.pin: max(at(cell, arc, "cell_rise", SLEW_NS, LOAD_PF), at(cell, arc, "cell_fall", SLEW_NS, LOAD_PF))
            for arc in cell.arcs}


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_c_beside_the_inner_node_is_the_fast_input(corner):
    found = delays(corner)
    assert sorted(found) == ["A", "B", "C"]
    assert found["C"] < min(found["A"], found["B"])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:maj3_delay): the worst arc takes 139.9 ps at typ "
                   "against the architecture's target of 100 ps")
def test_worst_arc_meets_the_delay_target():
    assert max(delays().values()) <= 0.100
