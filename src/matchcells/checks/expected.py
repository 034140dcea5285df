# ============================================================================
# expected.py             a block's own matched sets against the GDS
# ============================================================================
import math
from collections import Counter

from matchcells.checks.layout import CheckError


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _entry(entry):
    """(part, box in nm, unit counts) of one entry; a malformed entry raises CheckError."""
    if not isinstance(entry, (tuple, list)) or len(entry) != 3:
        raise CheckError(f"matched entry {entry!r} is not (part, box, groups)")
    part, box, groups = entry
    if not isinstance(part, str) or not part:
        raise CheckError(f"matched entry {entry!r} has no part label")
    if not isinstance(box, (tuple, list)) or len(box) != 4 or not all(map(_number, box)):
        raise CheckError(f"{part}: box {box!r} is not (left, bottom, right, top) in um")
    corners = tuple(int(round(value * 1000)) for value in box)
    if corners[0] >= corners[2] or corners[1] >= corners[3]:
        raise CheckError(f"{part}: box {box!r} encloses no area")
    if not isinstance(groups, dict) or len(groups) < 2:
        raise CheckError(f"{part}: groups {groups!r} must map at least two groups to their units")
    for name, count in groups.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CheckError(f"{part}: group {name!r} holds {count!r} units, not a whole number above 0")
    return part, corners, Counter(groups.values())


def _inside(box, corners):
    return corners[0] <= box[0] and corners[1] <= box[1] and box[2] <= corners[2] and box[3] <= corners[3]


def _counts_text(counts):
    return "+".join(str(count) for count in sorted(counts, reverse=True))


def missing_sets(entries, found):
    """Lines on the entries of a block's matched() that no set in its GDS answers.

    entries is a list of (part, box, groups), one for each matched set:
      part    label of the part and its set, such as "folding mirror row"
      box     (left, bottom, right, top) of the placed part in um, in the block's own
              layout after Cell.layout() has moved the drawing to the origin
      groups  {group name: units}, a unit being one MOS finger or one capacitor unit
              as the matching checker extracts them, dummies left out
    found is Report.sets of the matching check on the block's GDS. A set answers an
    entry when all its units lie in the box, edges included, and its groups hold the
    entry's unit counts in any order. Each entry needs a set of its own, so a mirror
    row and its cascode row with the same box and counts need two sets. An empty list
    means that every entry is answered.
    """
    wanted = [_entry(entry) for entry in entries]
    fits = [[index for index, (box, counts) in enumerate(found) if _inside(box, corners) and Counter(counts) == want]
            for _, corners, want in wanted]

    # one set for each entry, taken over from another entry where that entry has a spare
    owner = {}

    def take(entry, seen):
        for index in fits[entry]:
            if index not in seen:
                seen.add(index)
                if index not in owner or take(owner[index], seen):
                    owner[index] = entry
                    return True
        return False

    answered = {entry for entry in range(len(wanted)) if take(entry, set())}

    lines = []
    for entry, (part, corners, want) in enumerate(wanted):
        if entry in answered:
            continue
        box = ", ".join(f"{value / 1000:g}" for value in corners)
        text = f"{part}: no set of {sum(want.values())} groups of {_counts_text(want.elements())} units in ({box}) um"
        if fits[entry]:
            lines.append(f"{text} that another entry does not take")
            continue
        inside = [counts for box_nm, counts in found if _inside(box_nm, corners)]
        held = ", ".join(_counts_text(counts) for counts in inside) if inside else "none"
        lines.append(f"{text}; the sets there hold {held}")
    return lines
