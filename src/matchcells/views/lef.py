# ============================================================================
# lef.py                  LEF abstract writer
# ============================================================================
import klayout.db as db

from matchcells.views.gds import METALS

GENERATED = "# Written by matchcells ({generator}); rebuild with make views, do not edit."


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        boxes.append(polygon.bbox())
    return boxes


def abstract(canvas, pins, generator):
    """pins maps a port name to (metal, box) on its labelled metal."""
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
        lines.append(f"    LAYER {metal} ;")
        for box in _rects(rest):
            lines.append(f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    lines += ["  END", f"END {canvas.top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_pins(text):
    return [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
