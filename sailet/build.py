# ------------------------------------------------------------------
# build.py                  write the netlist and layout of cells
# ------------------------------------------------------------------
import argparse
import sys

from sailet import kit
from sailet.cell import run_magic
from sailet.cells import CELLS, SCHEMATICS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--list", action="store_true", help="print the drawn cells' names")
    parser.add_argument("--schematics", action="store_true", help="print the names of cells with no layout yet")
    args = parser.parse_args(argv)

    if args.list:
        print(" ".join(CELLS))
        return 0
    if args.schematics:
        print(" ".join(SCHEMATICS))
        return 0
    names = args.cells or list(CELLS) + list(SCHEMATICS)
    unknown = [name for name in names if name not in CELLS and name not in SCHEMATICS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")

    for name in names:
        try:
            paths = (CELLS.get(name) or SCHEMATICS[name]).write(args.out)
        except kit.KitError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        if name in SCHEMATICS:
            print(f"{name}: {paths['netlist']}")
            continue
        run_magic(paths["script"], paths["script"].with_suffix(".log"), paths["gds"])
        print(f"{name}: {paths['netlist']} {paths['script']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
