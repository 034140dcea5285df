# ============================================================================
# twins.py                routed length of each OTA net and its twin
# ============================================================================
"""Routed Metal3 and Metal4 length of every net of a block's two signal halves.

The plan asks for the two halves routed as mirror images, each net of one side
with a twin of equal length and layer on the other. The grid router draws one
net at a time, so this measure reads how far the drawn twins differ.
"""
import argparse
import sys

import klayout.db as db

from matchcells.views.maze import LAYERS, WIRE

TWINS = (("INP", "INM"), ("OUTP", "OUTM"), ("FP", "FM"), ("GAP", "GAM"), ("XSP", "XSM"), ("YSP", "YSM"))
BIQUAD_TWINS = (("S1P", "S1M"), ("S2P", "S2M"), ("T121P", "T121M"), ("T222P", "T222M"), ("V1P", "V1M"),
                ("OUTP", "OUTM"), ("INP", "INM"), ("BC1P", "BC1M"), ("BC2P", "BC2M"), ("BC3P", "BC3M"),
                ("BC4P", "BC4M"))


class TwinsError(RuntimeError):
    pass


def lengths(routes, net):
    """{metal: um} of net: its merged routed area over the wire width."""
    if net not in routes:
        raise TwinsError(f"the routing holds no net {net}")
    result = {}
    for metal in LAYERS:
        boxes = routes[net].get(metal, [])
        area = db.Region(boxes).merged().area()
        result[metal] = area / WIRE / 1000
    return result


def balance(routes, twins=TWINS):
    """(P net, M net, {metal: (P um, M um)}, largest difference in um) for each twin pair."""
    if not twins:
        raise TwinsError("no twin pairs to compare")
    rows = []
    for first, second in twins:
        a, b = lengths(routes, first), lengths(routes, second)
        by_metal = {metal: (a[metal], b[metal]) for metal in LAYERS}
        rows.append((first, second, by_metal, max(abs(x - y) for x, y in by_metal.values())))
    return rows


def worst(rows):
    """The pair whose lengths differ most on one metal."""
    if not rows:
        raise TwinsError("no twin pairs to compare")
    return max(rows, key=lambda row: row[3])


def table(rows):
    lines = [f"{'twins':11} " + " ".join(f"{metal + ' um':>20}" for metal in LAYERS) + f" {'largest diff um':>16}"]
    for first, second, by_metal, difference in rows:
        cells = " ".join(f"{a:9.1f} /{b:9.1f}" for a, b in by_metal.values())
        lines.append(f"{first + '/' + second:11} {cells} {difference:16.1f}")
    first, second, _, difference = worst(rows)
    lines.append(f"largest difference {difference:.1f} um, {first}/{second}")
    return lines


def capacitances(rows, measured):
    """(P net, M net, P fF, M fF, difference fF) of each twin pair, from {net: fF}."""
    found = []
    for first, second, _, _ in rows:
        missing = [net for net in (first, second) if net not in measured]
        if missing:
            raise TwinsError(f"no capacitance for {missing}")
        a, b = measured[first], measured[second]
        found.append((first, second, a, b, abs(a - b)))
    return found


def capacitance_table(found):
    if not found:
        raise TwinsError("no twin pairs to compare")
    lines = [f"{'twins':11} {'P fF':>9} {'M fF':>9} {'diff fF':>8} {'diff %':>7}"]
    for first, second, a, b, difference in found:
        lines.append(f"{first + '/' + second:11} {a:9.2f} {b:9.2f} {difference:8.2f} "
                     f"{100 * difference / max(a, b):7.2f}")
    first, second, a, b, difference = max(found, key=lambda row: (row[4], row[0]))
    lines.append(f"largest difference {difference:.2f} fF, {first}/{second}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.twins", description=__doc__)
    parser.add_argument("--cell", choices=("ota", "biquad"), default="ota")
    parser.add_argument("--extracted", help="flat extracted netlist of the cell, for the twins' capacitance")
    arguments = parser.parse_args(argv)
    from matchcells.checks.netcap import NetcapError, extracted
    if arguments.cell == "ota":
        from matchcells.blocks.ota import Ota
        routes, twins = Ota().layout().routes, TWINS
    else:
        from matchcells.blocks.biquad import Biquad
        routes, twins = Biquad().layout().routes, BIQUAD_TWINS
    try:
        rows = balance(routes, twins)
        print("\n".join(table(rows)))
        if arguments.extracted:
            nets = [net for pair in twins for net in pair]
            print("\n".join(capacitance_table(capacitances(rows, extracted(arguments.extracted, nets)))))
    except (TwinsError, NetcapError) as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
