# ============================================================================
# latchup.py              distance from NMOS Activ to a substrate tie
# ============================================================================
import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from matchcells.checks.layout import CheckError, drawn, load
from matchcells.tech import get_tech

STEP_NM = 10
OCTAGON = 1


@dataclass(frozen=True)
class Distance:
    """Farthest part of the N+Activ outside NWell from a ptap (LU.b), in nm.

    worst_nm is None when the cell has no such Activ (place None) or no ptap.
    """

    limit_nm: int
    worst_nm: int = None
    place: tuple = None
    beyond: tuple = ()

    @property
    def empty(self):
        return self.worst_nm is None and self.place is None

    @property
    def ok(self):
        return self.empty or (self.worst_nm is not None and self.worst_nm <= self.limit_nm)

    def text(self, dbu):
        limit = self.limit_nm * dbu
        if self.empty:
            return "LU.b  no N+Activ outside NWell  PASS"
        if self.worst_nm is None:
            return "LU.b  N+Activ outside NWell but no ptap  FAIL"
        x, y = self.place
        line = (f"LU.b  N+Activ outside NWell up to {self.worst_nm * dbu:.2f} um from the nearest ptap "
                f"(limit {limit:g} um) at ({x * dbu:.2f}, {y * dbu:.2f})  {'PASS' if self.ok else 'FAIL'}")
        for x, y in self.beyond:
            line += f"\n      part beyond {limit:g} um centred at ({x * dbu:.2f}, {y * dbu:.2f})"
        return line


# ============================================================================
# measurement
# ============================================================================
def regions(layout, cell, tech=None):
    """(N+Activ outside NWell, ptap), by the derivations of the kit's KLayout deck."""
    tech = tech or get_tech()
    activ, psd = drawn(layout, cell, tech, "Activ"), drawn(layout, cell, tech, "pSD")
    pwell = db.Region(cell.bbox()) - drawn(layout, cell, tech, "PWell", "block") - drawn(layout, cell, tech, "NWell")
    nactiv = activ - (psd + drawn(layout, cell, tech, "nSD", "block"))
    return nactiv & pwell, activ & psd & pwell


# The kit's deck marks an N+Activ shape only when no part of it comes within LU.b
# of a ptap, so the far end of a long row passes there. Every part is held here,
# with the ptap grown in octagons as the deck grows it.
def farthest(devices, ties, limit_nm, step_nm=STEP_NM):
    """(nm, place, beyond): the least growth of ties that covers devices, the centre of the
    largest part still uncovered one step short of it, and the centres of the parts left
    uncovered at limit_nm.
    """
    if devices.is_empty():
        return None, None, ()
    if ties.is_empty():
        centre = devices.bbox().center()
        return None, (centre.x, centre.y), ()

    def left(steps):
        return devices - ties.sized(steps * step_nm, OCTAGON)

    # growth by the diagonal of both bounding boxes together covers every device
    reach = devices.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(reach.width(), reach.height()) / step_nm)
    while high - low > 1:
        middle = (low + high) // 2
        if left(middle).is_empty():
            high = middle
        else:
            low = middle

    parts = (left(high - 1) if high > 1 else devices).each()
    centre = max(parts, key=lambda part: (part.area(), -part.bbox().left, -part.bbox().bottom)).bbox().center()
    outside = (devices - ties.sized(limit_nm, OCTAGON)).each()
    beyond = tuple(sorted((part.bbox().center().x, part.bbox().center().y) for part in outside))
    return high * step_nm, (centre.x, centre.y), beyond


def check(path, cell_name=None, tech=None):
    """Database unit in um and the LU.b Distance of one cell."""
    tech = tech or get_tech()
    layout, cell = load(path, cell_name)
    if round(layout.dbu * 1000, 6) != 1:
        raise CheckError(f"{path}: database unit {layout.dbu} um, not 1 nm")
    devices, ties = regions(layout, cell, tech)
    limit = tech.rule("LU_b")
    return layout.dbu, Distance(limit, *farthest(devices, ties, limit))


# ============================================================================
# command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.latchup",
                                     description="Hold every part of the N+Activ outside NWell within the "
                                                 "kit's LU.b distance of a ptap.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    passed = True
    for path in arguments.gds:
        try:
            dbu, distance = check(path)
        except CheckError as error:
            print(f"{path}\n  FAIL {error}")
            passed = False
            continue
        print(f"{path}\n  {distance.text(dbu)}")
        passed &= distance.ok
    print("latch-up distances " + ("pass" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
