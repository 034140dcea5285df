# ============================================================================
# lef.py                  LEF abstract writer
# ============================================================================
import klayout.db as db

from matchcells.views.gds import METALS

COVER_CLEAR = 600
GENERATED = "# Written by matchcells ({generator}); rebuild with make views, do not edit."


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        boxes.append(polygon.bbox())
    return boxes


def opening(box, outline, clear=COVER_CLEAR):
    """A pin's box grown by clear and run out to the nearest side of the outline."""
    grown = box.enlarged(clear, clear)
    distances = {"left": box.left - outline.left, "right": outline.right - box.right,
                 "bottom": box.bottom - outline.bottom, "top": outline.top - box.top}
    side = min(distances, key=lambda key: (distances[key], key))
    if side == "left":
        return db.Box(outline.left, grown.bottom, grown.right, grown.top)
    if side == "right":
        return db.Box(grown.left, grown.bottom, outline.right, grown.top)
    if side == "bottom":
        return db.Box(grown.left, outline.bottom, grown.right, grown.top)
    return db.Box(grown.left, grown.bottom, grown.right, outline.top)


def abstract(canvas, pins, generator, cover=False):
    """pins maps a port name to (metal, box) on its labelled metal.

    With cover, each metal that holds any shape is obstructed over the whole outline
    but for an opening from each of its pins to the edge, and the metal within an
    opening is obstructed as drawn. A block of thousands of wires then reads in a few
    dozen rectangles.
    """
    bbox = canvas.top.bbox()
    if bbox.left or bbox.bottom:
        raise ValueError(f"{canvas.top.name}: layout must start at the origin, not {bbox.p1}")
    lines = [
        GENERATED.format(generator=generator),
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {canvas.top.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {canvas.top.name} 0 0 ;",
        f"  SIZE {_um(bbox.width())} BY {_um(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    pinned = {metal: db.Region() for metal in METALS}
    for port, (metal, box) in pins.items():
        direction = "INOUT"
        use = "POWER" if port in ("VDD",) else "GROUND" if port in ("VSS",) else "SIGNAL"
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {metal} ;",
            f"        RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;",
            "    END",
            f"  END {port}",
        ]
        pinned[metal].insert(box)

    lines.append("  OBS")
    for metal in METALS:
        rest = canvas.region(metal) - pinned[metal]
        if rest.is_empty():
            continue
        if cover:
            openings = db.Region([opening(box, bbox) for pin_metal, box in pins.values() if pin_metal == metal])
            rest = (db.Region(bbox) - openings) + (rest & openings)
        lines.append(f"    LAYER {metal} ;")
        for box in _rects(rest):
            lines.append(f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    lines += ["  END", f"END {canvas.top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_pins(text):
    return [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
