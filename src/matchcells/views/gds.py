# ============================================================================
# gds.py                  klayout.db canvas and routing helpers
# ============================================================================
import math
from pathlib import Path

import klayout.db as db

from matchcells.tech import GRID_NM, LOGIC_LAYER, LOGIC_TEXT, snap_up

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
CUT_RULES = {"Via1": "V1", "Via2": "Vn", "Via3": "Vn", "Via4": "Vn"}


def metal_rule(tech, metal, suffix):
    prefix = {"Metal1": "M1", "TopMetal1": "TM1"}.get(metal, "Mn")
    return tech.rule(f"{prefix}_{suffix}")


class Canvas:
    """One top cell in a fresh layout, in nm."""

    def __init__(self, tech, name):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self._indexes = {}

    # layers and shapes
    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._indexes:
            layer, datatype = self.tech.layer(name, purpose)
            self._indexes[key] = self.layout.layer(layer, datatype)
        return self._indexes[key]

    def rect(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ValueError(f"empty {name} box {box}")
        self.top.shapes(self.index(name, purpose)).insert(box)
        return box

    def label(self, metal, box, text):
        """A port: pin shape on the metal's pin purpose and a text on its text purpose."""
        self.top.shapes(self.index(metal, "pin")).insert(box)
        center = box.center()
        self.top.shapes(self.index(metal, "text")).insert(db.Text(text, db.Trans(center.x, center.y)))

    def net_label(self, metal, box, text):
        """An inner net's name: a text on the metal's text purpose at the box centre, no pin shape."""
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ValueError(f"empty {metal} box {box} for the label {text!r}")
        if not isinstance(text, str) or not text.isidentifier():
            raise ValueError(f"net label {text!r} is not an identifier")
        center = box.center()
        self.top.shapes(self.index(metal, "text")).insert(db.Text(text, db.Trans(center.x, center.y)))

    def mark_logic(self, x, y):
        """Mark the guard ring around (x, y) nm as unmatched logic for the matching checker."""
        x, y = x // GRID_NM * GRID_NM, y // GRID_NM * GRID_NM
        self.top.shapes(self.index(*LOGIC_LAYER)).insert(db.Text(LOGIC_TEXT, db.Trans(x, y)))

    def region(self, name, purpose="drawing"):
        return db.Region(self.top.begin_shapes_rec(self.index(name, purpose)))

    # vias
    def pad_size(self, metal, cut_size, enclosure):
        size = cut_size + 2 * enclosure
        prefix = {"Metal1": "M1", "TopMetal1": "TM1"}.get(metal, "Mn")
        area_um2 = float(self.tech.params.get(f"{prefix}_d", 0)) if prefix != "TM1" else 0.0
        side = math.ceil(math.sqrt(area_um2) * 1000)
        return snap_up(max(size, side, metal_rule(self.tech, metal, "a")), 2 * GRID_NM)

    def via(self, lower, upper, x, y, pads=True):
        """Cut stack from metal lower to metal upper centred on (x, y)."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for level in range(start, stop):
            metal, above = METALS[level], METALS[level + 1]
            cut = CUTS[metal]
            prefix = CUT_RULES[cut]
            size = self.tech.rule(f"{prefix}_a")
            enclosure = self.tech.rule(f"{prefix}_c1")
            half = size // 2
            self.rect(cut, x - half, y - half, x + half, y + half)
            wanted = (metal, above) if pads is True else tuple(pads or ())
            for pad_metal in (metal, above):
                if pad_metal in wanted:
                    side = self.pad_size(pad_metal, size, enclosure)
                    self.rect(pad_metal, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def contact(self, x, y):
        half = self.tech.rule("Cnt_a") // 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    # instances
    def pcell(self, library, name, params, x, y, mirror=False):
        cell = self.layout.create_cell(name, library.name(), params)
        if cell is None:
            raise RuntimeError(f"PCell {name} with {params} did not build")
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def place(self, cell_layout, x, y):
        """Copy a built Canvas's top cell in as a subcell at (x, y)."""
        target = self.layout.create_cell(cell_layout.top.name)
        target.copy_tree(cell_layout.top)
        self.top.insert(db.CellInstArray(target.cell_index(), db.Trans(x, y)))
        return target

    def write(self, path):
        self.layout.write(str(path))


def read_cell(path, cell_name=None, error=RuntimeError):
    """Layout and cell of a GDS file; the sole top cell when no name is given."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: unreadable GDS ({str(problem).splitlines()[0]})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise error(f"{path}: {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell
