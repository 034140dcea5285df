# ============================================================================
# switch_cases.py         switches drawn or edited off their dummy rule
# ============================================================================
import dataclasses
from dataclasses import dataclass

import klayout.db as db

from matchcells.primitives import CmosSwitch

SIDES = ("left", "main", "right")


@dataclass(frozen=True)
class OddSwitch(CmosSwitch):
    """Switch with one dummy of the given kind drawn off its nominal finger width or gate."""

    odd_kind: str = "nmos"
    odd_side: str = "right"
    step_nm: int = 0
    odd_gate: str = ""

    def unit_rows(self, kind, gate, dummy_gate, w):
        units = list(super().unit_rows(kind, gate, dummy_gate, w))
        if kind == self.odd_kind:
            index = SIDES.index(self.odd_side)
            unit = units[index]
            units[index] = dataclasses.replace(unit, w_finger=unit.w_finger + self.step_nm,
                                               gate=self.odd_gate or unit.gate)
        return tuple(units)


def _row(cell, kind):
    """Device instances of one kind in the top cell, left to right."""
    found = [inst for inst in cell.each_inst() if inst.cell.name.split("$")[0] == kind]
    assert len(found) == 3, [inst.cell.name for inst in cell.each_inst()]
    return sorted(found, key=lambda inst: inst.bbox().center().x)


def drop_device(kind, *sides):
    """Edit deleting the devices on the given sides (left, main or right) of the kind's row."""

    def edit(layout, cell):
        row = _row(cell, kind)
        for side in sides:
            row[SIDES.index(side)].delete()

    return edit


def move_device(kind, side, dx):
    """Edit moving the device on side of the kind's row by dx nm along the row."""

    def edit(layout, cell):
        _row(cell, kind)[SIDES.index(side)].transform(db.Trans(dx, 0))

    return edit
