import argparse
import sys
from pathlib import Path

from .library import CELLS, write


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the STAVE library cells as flat GDS.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="library cells (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        if name not in CELLS:
            sys.exit(f"{name}: not a STAVE library cell ({', '.join(CELLS)})")
        pcell, params = CELLS[name]
        write(pcell, params, out / f"{name}.gds", name)
        print(f"{out / name}.gds")


if __name__ == "__main__":
    main()
