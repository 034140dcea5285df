# ============================================================================
# ports.py                port names of netlist, GDS labels and LEF
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

from matchcells.views.gds import read_cell
from matchcells.views.lef import read_pins
from matchcells.views.spice import read_bodies, read_instances, read_nets, read_ports

TEXT_DATATYPE = 25
PIN_DATATYPE  = 2


class PortError(RuntimeError):
    pass


def gds_labels(path, cell_name):
    """Port and inner-net labels of the cell; a port's text lies on a pin shape of its own metal."""
    layout, cell = read_cell(path, cell_name, PortError)
    ports, inner = set(), set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        pin_index = layout.find_layer(info.layer, PIN_DATATYPE)
        pins = [] if pin_index is None else list(db.Region(cell.shapes(pin_index)).each())
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            where = db.Point(shape.text.x, shape.text.y)
            on_pin = any(pin.inside(where) for pin in pins)
            (ports if on_pin else inner).add(shape.text.string)
    return ports, inner


def inner_nets(text):
    """Flat names (X1_NET) of the nets inside each instance of the first subcircuit.

    The extraction names a net of an instance so, and a label of that name in the top
    cell keeps it under a layout fault. Nets that are ports of the instance's
    subcircuit are left out, as they carry the top cell's name.
    """
    bodies = read_bodies(text)
    found = set()
    for instance, subcircuit in read_instances(text):
        if subcircuit in bodies:
            ports, nets = bodies[subcircuit]
            found.update(f"{instance}_{net}" for net in nets - ports)
    return found


def examine(netlist, gds, lef, cell_name):
    """Differences between the three views, and the inner-net labels of the GDS."""
    try:
        text = Path(netlist).read_text()
        spice_ports = read_ports(text)
        nets = read_nets(text) | inner_nets(text)
        lef_pins = read_pins(Path(lef).read_text())
    except (OSError, ValueError) as error:
        raise PortError(str(error)) from None
    labels, inner = gds_labels(gds, cell_name)
    if not spice_ports:
        raise PortError(f"{netlist}: the subcircuit has no ports")

    # ports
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

    # inner nets, matched without case as SPICE does
    port_names = {port.upper() for port in spice_ports}
    net_names = {net.upper() for net in nets}
    for name in sorted(inner):
        if name.upper() in port_names:
            problems.append(f"GDS inner label {name} names a port")
        elif name.upper() not in net_names:
            problems.append(f"GDS inner label {name} names no net of the netlist")
    return problems, sorted(inner)


def compare(netlist, gds, lef, cell_name):
    """Return a list of differences; empty when the three views carry the same ports."""
    return examine(netlist, gds, lef, cell_name)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.ports")
    parser.add_argument("build", help="folder holding gds/, netlist/ and lef/")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    build = Path(args.build)
    failed = 0
    for cell in args.cells:
        try:
            problems, inner = examine(build / "netlist" / f"{cell}.spice", build / "gds" / f"{cell}.gds",
                                      build / "lef" / f"{cell}.lef", cell)
        except PortError as error:
            problems = [str(error)]
        if problems:
            print(f"{cell}: FAIL {'; '.join(problems)}")
        elif inner:
            print(f"{cell}: ports agree, inner labels {' '.join(inner)}")
        else:
            print(f"{cell}: ports agree")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
