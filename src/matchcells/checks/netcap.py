# ============================================================================
# netcap.py               net capacitance from drawn metal and from extraction
# ============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from matchcells.checks.layout import METALS, CheckError, extract, load
from matchcells.tech import spice_number

MAGIC_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
LOW, HIGH = 0.67, 1.5
SIDEWALL_REACH_NM = 1000


class NetcapError(RuntimeError):
    pass


def coefficients(path=None):
    """{metal: (aF/um2, aF/um, sidewall aF, sidewall offset um)}, the first extract style of the kit's Magic tech.

    The sidewall capacitance per um of facing edges is the value over the gap plus the offset.
    """
    path = Path(path or Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / MAGIC_TECH)
    if not path.is_file():
        raise NetcapError(f"{path}: no Magic extract tech")
    found = {}
    pattern = re.compile(r"^\s*default(areacap|perimeter|sidewall)\s+all(m\d|poly)\s+(?:metal\d|active)\s+"
                         r"([-0-9.]+)(?:\s+([-0-9.]+))?\s*$")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        kind, layer, value, offset = match.groups()
        if layer == "poly":
            name = "GatPoly"
        elif int(layer[1]) <= 5:
            name = METALS[int(layer[1]) - 1]
        else:
            continue
        entry = found.setdefault(name, {})
        entry.setdefault(kind, (float(value), float(offset or 0)))
    layers = ["GatPoly"] + METALS[:5]
    missing = [name for name in layers if set(found.get(name, {})) != {"areacap", "perimeter", "sidewall"}]
    if missing:
        raise NetcapError(f"{path}: no area, perimeter or sidewall capacitance for {missing}")
    return {metal: (entry["areacap"][0], entry["perimeter"][0], *entry["sidewall"]) for metal, entry in found.items()}


def drawn(gds, cell_name, nets, table):
    """{net: fF} from the area, perimeter and facing edges of each labelled net's metal and field poly."""
    layout, cell = load(gds, cell_name)
    _, l2n = extract(layout, cell)
    active = l2n.layer_by_name("Activ").dup().flatten()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {}
    for name in nets:
        net = circuit.net_by_name(name)
        if net is None:
            raise NetcapError(f"{gds}: no net {name} in {cell.name}")
        total = 0.0
        for metal, (area_cap, perimeter_cap, sidewall, offset) in table.items():
            region = l2n.layer_by_name(metal)
            if region is None:
                continue
            shapes = l2n.shapes_of_net(net, region, True).merged()
            if metal == "GatPoly":
                shapes -= active
            area = shapes.area() * layout.dbu ** 2
            perimeter = shapes.perimeter() * layout.dbu
            total += area * area_cap + perimeter * perimeter_cap

            # facing edges of other nets on the same metal
            others = region.dup().flatten().merged() - l2n.shapes_of_net(net, region, True)
            for pair in shapes.separation_check(others, SIDEWALL_REACH_NM, False, db.Metrics.Projection).each():
                facing = min(pair.first.length(), pair.second.length()) * layout.dbu
                gap = pair.distance() * layout.dbu
                total += facing * sidewall / (gap + offset)
        found[name] = total / 1000
    return found


def extracted(path, nets):
    """{net: fF}: every capacitor of an extracted netlist with a terminal on the net.

    With wire resistance, Magic names the pieces of a net NET__*; a terminal on
    any piece counts for the net, and a capacitor between two pieces of one net once.
    """
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"{path}: no extracted netlist")
    wanted = {net.lower(): net for net in nets}
    found = {net: 0.0 for net in nets}
    seen = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise NetcapError(f"{path}: garbled capacitor line {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise NetcapError(f"{path}: garbled capacitor value in {line!r}") from None
        seen += 1
        for terminal in {word.lower().split("__")[0] for word in words[1:3]}:
            if terminal in wanted:
                found[wanted[terminal]] += value * 1e15
    if not seen:
        raise NetcapError(f"{path}: no capacitor")
    return found


def compare(hand, measured, low=LOW, high=HIGH):
    """Lines and a verdict for each net: the extracted value over the hand one within [low, high]."""
    lines, passed = [], True
    for net in hand:
        if hand[net] <= 0:
            raise NetcapError(f"{net}: no drawn metal")
        ratio = measured[net] / hand[net]
        ok = low <= ratio <= high
        passed &= ok
        lines.append(f"{net:6} hand {hand[net]:8.2f} fF  extracted {measured[net]:8.2f} fF  ratio {ratio:5.2f} "
                     f"({low:g} to {high:g}) {'pass' if ok else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.netcap",
                                     description="Compare the extracted capacitance of nets with the drawn metal.")
    parser.add_argument("gds")
    parser.add_argument("extracted")
    parser.add_argument("--cell", default="ota")
    parser.add_argument("--nets", default="INP,INM,OUTP,OUTM")
    parser.add_argument("--low", type=float, default=LOW, help=f"least extracted over hand (default {LOW})")
    parser.add_argument("--high", type=float, default=HIGH, help=f"greatest extracted over hand (default {HIGH})")
    arguments = parser.parse_args(argv)
    nets = [net for net in arguments.nets.split(",") if net]
    if not 0 < arguments.low < 1 < arguments.high:
        parser.error(f"--low {arguments.low} and --high {arguments.high} must bracket 1 and lie above 0")
    try:
        hand = drawn(arguments.gds, arguments.cell, nets, coefficients())
        lines, passed = compare(hand, extracted(arguments.extracted, nets), arguments.low, arguments.high)
    except (NetcapError, CheckError) as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
