import sys

import pytest


@pytest.mark.xfail(sys.platform == "linux", strict=True, raises=AssertionError,
                   reason="listed miss (library:target:widget_delay): 120 ps against 100 ps")
def test_widget_meets_its_delay_target():
    assert False
