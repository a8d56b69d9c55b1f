# Registers the STAVE PCell library in KLayout: klayout -e -rm klayout/stave_library.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from stave.library import library  # noqa: E402

library()
