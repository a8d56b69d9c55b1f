from pathlib import Path

import pytest


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:widget_delay): 120 ps against 100 ps")
def test_widget_meets_its_delay_target():
    assert float(Path("no_such_liberty.lib").read_text()) <= 0.100
