import pytest


@pytest.mark.xfail(strict=True, reason="listed miss (library:target:widget_delay)"
def test_widget_meets_its_delay_target():
    assert False
