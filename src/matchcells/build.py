# ============================================================================
# build.py                write every view of the catalogue
# ============================================================================
import argparse
import sys

from matchcells.catalog import blocks, cells


def folder_name(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("the output folder needs a name")
    return text


def parser():
    options = argparse.ArgumentParser(prog="python -m matchcells.build", allow_abbrev=False,
                                      description="Write the views of every catalogued cell.")
    options.add_argument("--out", type=folder_name, default="build", metavar="FOLDER",
                         help="output folder (default: build)")
    options.add_argument("--names", action="store_true", help="print the cell names only")
    return options


def main(argv=None):
    args = parser().parse_args(argv)

    # names only
    if args.names:
        for cell in cells():
            print(cell.name)
        return 0

    # views
    for cell in cells():
        cell.write(args.out)
        print(f"built {cell.name}")
    for block in blocks():
        block.write(args.out)
        print(f"built {block.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
