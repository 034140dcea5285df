# ============================================================================
# studies.py              corners, picks and tables of the OTA studies
# ============================================================================
import os
import re
import textwrap
from datetime import datetime, timezone
from pathlib import Path

from matchcells.characterise.benches import CORNERS, ChecksError, Corner
from matchcells.tech import KitError, get_tech

MOS_LIBRARY = "cornerMOSlv.lib"
CAP_LIBRARY = "cornerCAP.lib"

WORKERS = 4


# ============================================================================
# corners
# ============================================================================
CROSSINGS = {
    "slow_cold":    Corner("slow_cold", "mos_ss", "cap_wcs", -40, 1.08),
    "fast_hot_low": Corner("fast_hot_low", "mos_ff", "cap_bcs", 85, 1.08),
    "ss_bcs":       Corner("ss_bcs", "mos_ss", "cap_bcs", 85, 1.08),
    "ff_wcs":       Corner("ff_wcs", "mos_ff", "cap_wcs", -40, 1.32),
    "sf_cold":      Corner("sf_cold", "mos_sf", "cap_typ", -40, 1.08),
    "sf_hot":       Corner("sf_hot", "mos_sf", "cap_typ", 85, 1.08),
    "fs_cold":      Corner("fs_cold", "mos_fs", "cap_typ", -40, 1.08),
    "fs_hot":       Corner("fs_hot", "mos_fs", "cap_typ", 85, 1.08),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}


def mismatch(corner):
    return f"{corner.mos}_mismatch"


def kit_sections(path):
    """Lower-case names of the .lib sections of a kit corner file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChecksError(f"cannot read kit corner file {path} ({error.strerror or error})") from None
    names = {match.group(1).lower() for match in re.finditer(r"^\s*\.lib\s+(\w+)\s*$", text, re.IGNORECASE | re.MULTILINE)}
    if not names:
        raise ChecksError(f"{path}: no .lib section")
    return names


def check_sections(corners, models=None):
    """Raise unless every MOS, MOS mismatch and cap section of the corners is in the kit."""
    try:
        models = Path(models or get_tech().models)
    except KitError as error:
        raise ChecksError(str(error)) from None
    mos, cap = kit_sections(models / MOS_LIBRARY), kit_sections(models / CAP_LIBRARY)
    missing = [f"{MOS_LIBRARY} {name}" for corner in corners for name in (corner.mos, mismatch(corner))
               if name.lower() not in mos]
    missing += [f"{CAP_LIBRARY} {corner.cap}" for corner in corners if corner.cap.lower() not in cap]
    if missing:
        raise ChecksError(f"the kit has no section {', '.join(missing)}")


def chosen_corners(names):
    unknown = [name for name in names if name not in ALL_CORNERS]
    if unknown:
        raise ChecksError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(ALL_CORNERS)}")
    return [ALL_CORNERS[name] for name in names]


# ============================================================================
# worst of several
# ============================================================================
def largest_magnitude(values):
    """The value farthest from zero, sign kept, the first one on a tie."""
    values = list(values)
    if not values:
        raise ChecksError("no value to pick from")
    return max(values, key=abs)


def greatest(values):
    values = list(values)
    if not values:
        raise ChecksError("no value to pick from")
    return max(values)


def least(values):
    values = list(values)
    if not values:
        raise ChecksError("no value to pick from")
    return min(values)


# ============================================================================
# tables
# ============================================================================
def simple_table(header, rows, right=()):
    """reStructuredText simple table; the columns named in right are aligned right."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        text = [cell.rjust(width) if header[index] in right else cell.ljust(width)
                for index, (cell, width) in enumerate(zip(row, widths))]
        return "  ".join(text).rstrip()

    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]


def run_note(command, workers, cpu_s, wall_s, now=None):
    now = now or datetime.now(timezone.utc)
    return [f".. Written by ``{command}`` from matchcells.characterise.crossings. Do not edit.",
            f".. Run on {now:%Y-%m-%d at %H:%M} UTC with {workers} workers on a machine of {os.cpu_count()} cores,",
            f".. {cpu_s:.0f} CPU s of ngspice in {wall_s:.0f} s wall."]


def banner(name, description):
    rule = ".. " + "=" * 75
    return [rule, f".. {name}", f".. {description}", rule]


def title(text):
    return ["=" * len(text), text, "=" * len(text)]


def heading(text):
    return [text, "=" * len(text)]


def paragraph(text):
    return [*textwrap.wrap(text, 78), ""]
