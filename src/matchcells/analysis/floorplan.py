# ============================================================================
# floorplan.py            OTA part boxes, placement and instance count
# ============================================================================
import argparse
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from matchcells.blocks.ota import Ota
from matchcells.primitives.cc_pair import RING_MARGIN
from matchcells.tech import MOS_MODELS, get_tech
from matchcells.views.mosrow import unit_params

# Each channel holds six Metal2 or Metal3 tracks at the 0.6 um pitch of the primitives'
# buses, which carries the nets that one part hands to its neighbours.
CHANNEL_UM = 4.0
FILTER_AREA_UM2 = 20000.0
FILTER_CAPACITORS_UM2 = 7800.0
FILTER_SWITCHES_CLOCK_UM2 = 2200.0
OTAS_PER_FILTER = 2

# PMOS sources and their cascode diode under VDD at the top, the input pair and
# the bias in the middle, the folding mirror and the CMFB capacitors over VSS;
# each entry is a part and its columns and rows of copies
PLACEMENT = (
    (("sources", 1, 1), ("signal_switch", 2, 2), ("cascode_diode_p", 1, 1)),
    (("pair", 1, 1), ("boosters", 1, 1), ("bias", 1, 1)),
    (("folding", 1, 1), ("cmfb_caps", 1, 1), ("bias_switch", 1, 4)),
)
COPIES = {"signal_switch": 4, "bias_switch": 4}


class FloorplanError(RuntimeError):
    pass


@dataclass
class Placed:
    label: str
    cell: str
    width: float
    height: float
    x: float
    y: float
    columns: int = 1
    rows: int = 1

    @property
    def copies(self):
        return self.columns * self.rows

    @property
    def area(self):
        return self.width * self.height * self.copies


# ============================================================================
# part boxes
# ============================================================================
def diode_box(diode, tech=None):
    """Box in um of the cascode diode's kit PCell inside a ring of the primitives' width."""
    tech = tech or get_tech()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(diode.kind, tech.pcell_library().name(),
                              unit_params(round(diode.w / diode.fingers * 1000), round(diode.l * 1000),
                                          diode.fingers))
    if cell is None:
        raise FloorplanError(f"kit PCell {diode.kind} did not build")
    box = cell.dbbox()
    border = 2 * (0.6 + RING_MARGIN / 1000)
    return box.width() + border, box.height() + border


def part_boxes(ota):
    """{label: (cell name, width um, height um)} of every part the OTA places."""
    boxes = {}
    for label in ("pair", "folding", "boosters", "sources", "bias", "cmfb_caps", "signal_switch",
                  "bias_switch"):
        part = getattr(ota, label)
        canvas = part.layout()
        box = canvas.top.dbbox()
        boxes[label] = (part.name, box.width(), box.height())
    diode = ota.cascode_diode_p
    boxes["cascode_diode_p"] = (f"{diode.kind} W={diode.w:g} L={diode.l:g}", *diode_box(diode))
    return boxes


# ============================================================================
# placement
# ============================================================================
def place(boxes, placement=PLACEMENT, channel=CHANNEL_UM, copies=None):
    """Parts placed in rows from the top, a channel between parts and around the block.

    Returns the placed parts and the block's width and height in um.
    """
    copies = COPIES if copies is None else copies
    seen = {}
    for row in placement:
        for label, columns, rows in row:
            if label not in boxes:
                raise FloorplanError(f"placement names {label}, which the OTA does not hold")
            seen[label] = seen.get(label, 0) + columns * rows
    for label in boxes:
        if seen.get(label, 0) != copies.get(label, 1):
            raise FloorplanError(f"placement holds {seen.get(label, 0)} of {label}, the OTA "
                                 f"{copies.get(label, 1)}")

    shelves = []
    for row in placement:
        x = channel
        items = []
        for label, columns, rows in row:
            cell, width, height = boxes[label]
            items.append(Placed(label, cell, width, height, x, 0.0, columns, rows))
            x += columns * width + (columns - 1) * channel + channel
        height = max(item.rows * item.height + (item.rows - 1) * channel for item in items)
        shelves.append((items, x, height))

    total_height = channel + sum(height + channel for _, _, height in shelves)
    top = total_height - channel
    placed = []
    for items, _, height in shelves:
        for item in items:
            item.y = top - (item.rows * item.height + (item.rows - 1) * channel)
            placed.append(item)
        top -= height + channel
    total_width = max(x for _, x, _ in shelves)
    return placed, total_width, total_height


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.analysis.floorplan",
                                     description="Place the OTA's parts and count its instances.")
    parser.add_argument("--netlist", help="count the instances of this netlist's ota subcircuit only")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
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
