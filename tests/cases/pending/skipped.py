import pytest


@pytest.mark.skip(reason="widget not drawn yet")
def test_widget_is_drawn():
    assert False
