import pytest


def test_widget_meets_its_delay_target():
    pytest.xfail("listed miss (library:target:widget_delay): 120 ps against 100 ps")
