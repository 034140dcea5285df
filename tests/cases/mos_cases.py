# ============================================================================
# mos_cases.py            MOS cells drawn past their generators' checks
# ============================================================================
from dataclasses import dataclass

from matchcells.primitives import CascodeMirror, CcPair


@dataclass(frozen=True)
class LoosePair(CcPair):
    """Pair drawn in any row pattern, with one row end left without its dummy if asked."""

    bare_end: str = ""

    def rows(self):
        return self.pattern.split("/")

    def unit_rows(self):
        rows = super().unit_rows()
        if self.bare_end == "left":
            return [row[1:] for row in rows]
        if self.bare_end == "right":
            return [row[:-1] for row in rows]
        return rows


@dataclass(frozen=True)
class MirrorRowOrder(CascodeMirror):
    """Mirror whose mirror row follows its own branch order; the cascode row keeps the generator's."""

    mirror_order: tuple = ()

    def unit_rows(self):
        mirror, cascode = super().unit_rows()
        ends = mirror[:self.dummies]
        units = {unit.role: unit for unit in mirror[self.dummies:-self.dummies]}
        return [ends + tuple(units[f"M{branch}"] for branch in self.mirror_order) + ends, cascode]


@dataclass(frozen=True)
class MirrorRowsOrder(CascodeMirror):
    """Mirror of row pairs whose mirror rows follow their own branch orders; the cascode rows keep the generator's."""

    mirror_orders: tuple = ()

    def unit_rows(self):
        rows = super().unit_rows()
        ends = rows[0][:self.dummies]
        units = {unit.role: unit for row in rows[::2] for unit in row[self.dummies:-self.dummies]}
        for pair, order in enumerate(self.mirror_orders):
            rows[2 * pair] = ends + tuple(units[f"M{branch}"] for branch in order) + ends
        return rows
