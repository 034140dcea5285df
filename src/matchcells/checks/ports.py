# ============================================================================
# ports.py                port names of netlist, GDS labels and LEF
# ============================================================================
import argparse
import sys
from pathlib import Path

from matchcells.views.gds import read_cell
from matchcells.views.lef import read_pins
from matchcells.views.spice import read_ports


class PortError(RuntimeError):
    pass


def gds_labels(path, cell_name):
    layout, cell = read_cell(path, cell_name, PortError)
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    return labels


def compare(netlist, gds, lef, cell_name):
    """Return a list of differences; empty when the three views carry the same ports."""
    try:
        spice_ports = read_ports(Path(netlist).read_text())
        lef_pins = read_pins(Path(lef).read_text())
    except (OSError, ValueError) as error:
        raise PortError(str(error)) from None
    labels = gds_labels(gds, cell_name)
    if not spice_ports:
        raise PortError(f"{netlist}: the subcircuit has no ports")

    problems = []
    if len(set(spice_ports)) != len(spice_ports):
        problems.append(f"netlist repeats a port: {spice_ports}")
    if len(set(lef_pins)) != len(lef_pins):
        problems.append(f"LEF repeats a pin: {lef_pins}")
    for name, found in (("GDS labels", labels), ("LEF pins", set(lef_pins))):
        missing = sorted(set(spice_ports) - found)
        extra = sorted(found - set(spice_ports))
        if missing:
            problems.append(f"{name} lack {missing}")
        if extra:
            problems.append(f"{name} have extra {extra}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.ports")
    parser.add_argument("build", help="folder holding gds/, netlist/ and lef/")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    build = Path(args.build)
    failed = 0
    for cell in args.cells:
        try:
            problems = compare(build / "netlist" / f"{cell}.spice", build / "gds" / f"{cell}.gds",
                               build / "lef" / f"{cell}.lef", cell)
        except PortError as error:
            problems = [str(error)]
        print(f"{cell}: {'ports agree' if not problems else 'FAIL ' + '; '.join(problems)}")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
