# ============================================================================
# build.py                write every view of the catalogue
# ============================================================================
import argparse
import sys

from matchcells.catalog import blocks, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.build")
    parser.add_argument("build", nargs="?", default="build", help="output folder")
    parser.add_argument("--names", action="store_true", help="print the cell names only")
    args = parser.parse_args(argv)

    for cell in cells():
        if args.names:
            print(cell.name)
            continue
        cell.write(args.build)
        print(f"built {cell.name}")
    if not args.names:
        for block in blocks():
            block.write(args.build)
            print(f"built {block.name} netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
