# ============================================================================
# twins.py                routed length of each OTA net and its twin
# ============================================================================
"""Routed Metal3 and Metal4 length of every net of the OTA's two signal halves.

The plan asks for the two halves routed as mirror images, each net of one side
with a twin of equal length and layer on the other. The grid router draws one
net at a time, so this measure reads how far the drawn twins differ.
"""
import argparse
import sys

import klayout.db as db

from matchcells.views.maze import LAYERS, WIRE

TWINS = (("INP", "INM"), ("OUTP", "OUTM"), ("FP", "FM"), ("GAP", "GAM"), ("XSP", "XSM"), ("YSP", "YSM"))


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.twins", description=__doc__)
    parser.parse_args(argv)
    from matchcells.blocks.ota import Ota
    canvas = Ota().layout()
    try:
        print("\n".join(table(balance(canvas.routes))))
    except TwinsError as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
