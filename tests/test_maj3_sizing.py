import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("maj3_sizing", ROOT / "scripts/maj3_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_delay_of_each_edge_in_either_order(order):
    points = [{"rise": 0.120, "fall": 0.150}, {"rise": 0.131, "fall": 0.140}][::order]
    assert sizing.worst(points) == (0.131, 0.150)


@pytest.mark.parametrize("points, message", [([], "no arc"), ([{"rise": 0.1}], "not one rise and one fall")])
def test_worst_refuses_a_missing_figure(points, message):
    with pytest.raises(ValueError, match=message):
        sizing.worst(points)


def test_the_library_widths_are_studied_and_fit_the_row():
    w_n, w_p, f = sizing.SIZES[0]
    assert (f, w_n, w_p) == (1, sizing.Maj3.default_w_n, sizing.Maj3.default_w_p)
    assert w_n + w_p <= sizing.Maj3.room() + 1e-9
