# ------------------------------------------------------------------
# build.py                  write the netlist and layout of cells
# ------------------------------------------------------------------
import argparse
import sys

from sailet import kit
from sailet.cell import run_magic
from sailet.cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--list", action="store_true", help="print the cell names")
    args = parser.parse_args(argv)

    if args.list:
        print(" ".join(CELLS))
        return 0
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")

    for name in names:
        try:
            paths = CELLS[name].write(args.out)
        except kit.KitError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        run_magic(paths["script"], paths["script"].with_suffix(".log"), paths["gds"])
        print(f"{name}: {paths['netlist']} {paths['script']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
