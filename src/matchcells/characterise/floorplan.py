# ============================================================================
# floorplan.py            OTA part boxes, placement and instance count
# ============================================================================
import argparse
import sys

from matchcells.blocks.ota import Ota
from matchcells.blocks.ota_layout import CHANNEL_UM, PlacementError, part_boxes, place
from matchcells.tech import MOS_MODELS

FILTER_AREA_UM2 = 20000.0
FILTER_CAPACITORS_UM2 = 7800.0
FILTER_SWITCHES_CLOCK_UM2 = 2200.0
OTAS_PER_FILTER = 2

FloorplanError = PlacementError


# ============================================================================
# instance count
# ============================================================================
def flat_devices(text, top):
    """(MOS, capacitor) instance counts of the flattened subcircuit top."""
    bodies = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    if top.lower() not in bodies:
        raise FloorplanError(f"the netlist holds no subcircuit {top}")

    models = {model.lower() for model in MOS_MODELS.values()}

    def count(cell, path):
        if cell in path:
            raise FloorplanError(f"subcircuit {cell} instantiates itself")
        mos = caps = 0
        for words in bodies[cell]:
            if not words[0][0] in "xX":
                raise FloorplanError(f"{cell}: unexpected element {words[0]}")
            target = next((word.lower() for word in words[1:] if "=" not in word and
                           (word.lower() in bodies or word.lower() in models or word.lower() == "cap_cmim")),
                          None)
            if target is None:
                raise FloorplanError(f"{cell}: {words[0]} names no known subcircuit or model")
            if target in models:
                mos += 1
            elif target == "cap_cmim":
                caps += 1
            else:
                inner = count(target, path + (cell,))
                mos, caps = mos + inner[0], caps + inner[1]
        return mos, caps

    return count(top.lower(), ())


# ============================================================================
# report
# ============================================================================
def budget(ota_area):
    left = FILTER_AREA_UM2 - OTAS_PER_FILTER * ota_area
    target = (FILTER_AREA_UM2 - FILTER_CAPACITORS_UM2 - FILTER_SWITCHES_CLOCK_UM2) / OTAS_PER_FILTER
    return {"left_um2": left, "target_um2": target}


def report(ota=None):
    ota = ota or Ota()
    placed, width, height = place(part_boxes(ota))
    mos, caps = flat_devices(ota.netlist(), ota.name)
    lines = [f"{'part':16} {'cell':52} {'copies':>6} {'box um':>13} {'x um':>7} {'y um':>7} {'area um2':>9}"]
    for item in placed:
        box = f"{item.width:.1f} x {item.height:.1f}"
        lines.append(f"{item.label:16} {item.cell:52} {item.copies:6d} {box:>13} {item.x:7.1f} {item.y:7.1f} "
                     f"{item.area:9.0f}")
    parts = sum(item.area for item in placed)
    area = width * height
    figures = budget(area)
    lines += [
        f"parts {parts:.0f} um2, block {width:.1f} x {height:.1f} um = {area:.0f} um2 with {CHANNEL_UM:g} um "
        f"channels, {100 * parts / area:.0f} % filled",
        f"instances {mos} MOS, {caps} cap_cmim",
        f"filter {FILTER_AREA_UM2:.0f} um2 less {OTAS_PER_FILTER} OTAs leaves {figures['left_um2']:.0f} um2 for "
        f"capacitors ({FILTER_CAPACITORS_UM2:.0f}), switches and clock ({FILTER_SWITCHES_CLOCK_UM2:.0f}), "
        f"{'enough' if figures['left_um2'] >= FILTER_CAPACITORS_UM2 + FILTER_SWITCHES_CLOCK_UM2 else 'too little'}",
        f"OTA area target {figures['target_um2']:.0f} um2",
    ]
    return lines


# ============================================================================
# biquad
# ============================================================================
# the plan's shares of the filter's 20,000 um2, by the kinds of part below
BIQUAD_ESTIMATE_UM2 = {"OTAs": FILTER_AREA_UM2 - FILTER_CAPACITORS_UM2 - FILTER_SWITCHES_CLOCK_UM2,
                       "capacitor arrays": FILTER_CAPACITORS_UM2, "switches, clock and bias": FILTER_SWITCHES_CLOCK_UM2,
                       "routing channels": 0.0}
SHARED = ("signal switches", "summing-node switches", "clock generator", "bias mirrors")
BIQUAD_KINDS = (("OTAs", ("XOTA",)), ("capacitor arrays", ("XARR",)), ("signal switches", ("XSS", "XSV")),
                ("summing-node switches", ("XST", "XSI")), ("clock generator", ("XCLK",)),
                ("bias mirrors", ("XBN", "XBP")))


def biquad_area(parts, outline, extra=()):
    """(kind, instances, um2) of the drawn biquad's parts by kind, then the channels and the outline.

    parts maps instance names to placed parts with a box in nm; extra holds more boxes
    of the bias (the cascode diode drawn in the top cell). Channels are what the
    outline holds beyond the parts.
    """
    if outline.empty():
        raise FloorplanError("the biquad's outline is empty")
    rows, taken = [], 0.0
    left = dict(parts)
    for kind, prefixes in BIQUAD_KINDS:
        names = sorted(name for name in left if name.startswith(prefixes))
        if not names:
            raise FloorplanError(f"the biquad places no {kind}")
        area = sum(left.pop(name).box.area() for name in names) / 1e6
        if kind == "bias mirrors":
            area += sum(box.area() for box in extra) / 1e6
        rows.append((kind, len(names), area))
        taken += area
    if left:
        raise FloorplanError(f"parts {sorted(left)} are of no kind")
    total = outline.area() / 1e6
    rows.append(("routing channels", 0, total - taken))
    rows.append(("outline", len(parts), total))
    return rows


def biquad_report(biquad):
    canvas = biquad.layout()
    rows = biquad_area(biquad._placed, canvas.top.bbox(), biquad._extra_boxes)
    total = rows[-1][2]
    lines = [f"{'part':24} {'instances':>9} {'drawn um2':>10} {'share':>6}"]
    for kind, count, area in rows:
        lines.append(f"{kind:24} {count or '':>9} {area:10.0f} {100 * area / total:5.1f}%")

    # against the plan's estimate
    drawn = {kind: area for kind, _, area in rows}
    drawn["switches, clock and bias"] = sum(drawn[kind] for kind in SHARED)
    lines.append(f"{'kind':24} {'estimate um2':>12} {'drawn um2':>10}")
    for kind, estimate in BIQUAD_ESTIMATE_UM2.items():
        lines.append(f"{kind:24} {estimate:12.0f} {drawn[kind]:10.0f}")
    lines.append(f"{'outline':24} {FILTER_AREA_UM2:12.0f} {total:10.0f}  stretch row {FILTER_AREA_UM2:.0f} um2, "
                 f"{total / FILTER_AREA_UM2:.1f} times over")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.floorplan",
                                     description="Place the OTA's parts and count its instances.")
    parser.add_argument("--netlist", help="count the instances of this netlist's ota subcircuit only")
    parser.add_argument("--biquad", action="store_true", help="the drawn biquad's area by kind of part")
    arguments = parser.parse_args(argv)
    try:
        if arguments.biquad:
            from matchcells.blocks.biquad import Biquad
            print("\n".join(biquad_report(Biquad())))
        elif arguments.netlist:
            with open(arguments.netlist) as handle:
                mos, caps = flat_devices(handle.read(), "ota")
            print(f"instances {mos} MOS, {caps} cap_cmim")
        else:
            print("\n".join(report()))
    except (FloorplanError, OSError) as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
