import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Inputs of the tests, some of them test files that must not run themselves
collect_ignore = ["cases", "fixtures"]
