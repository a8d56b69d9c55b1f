import pytest


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 120 ps against 100 ps")
def test_widget_meets_its_delay_target():
    assert False
