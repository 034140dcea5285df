# ============================================================================
# margins.py              OTA saturation margins at both swing ends
# ============================================================================
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from matchcells.characterise.benches import Corner, bench_param, simulate
from matchcells.characterise.ota_point import OP_DECK, operating_point
from matchcells.characterise.studies import (ALL_CORNERS, WORKERS, banner, check_sections, chosen_corners, greatest,
                                             heading, paragraph, run_note, simple_table, title)
from matchcells.blocks.ota import Ota

ROOT = Path(__file__).resolve().parents[3]
MARGINS_DOC = ROOT / "doc" / "ota_margins.rst"

LEVELS_V = (0.0, 0.4, -0.4)

# No row of the limits file holds the margin at the swing ends, so it is set here.
MARGIN_MIN_MV = 20.0

SHORT_NAMES = {
    "tt": "tt", "slow": "slow", "fast": "fast",
    "slow_cold": "sc", "fast_hot_low": "fhl", "ss_bcs": "sb", "ff_wcs": "fw",
    "sf_cold": "sfc", "sf_hot": "sfh", "fs_cold": "fsc", "fs_hot": "fsh",
}


# ============================================================================
# saturation margins
# ============================================================================
@dataclass
class Level:
    corner: Corner
    vdiff: float
    rows: dict
    outp: float
    outm: float
    cpu_s: float


def level_point(corner, vdiff, ota, runner=simulate):
    point = operating_point(corner, ota, vdiff=vdiff, runner=runner)
    vocm, vod = point.nodes["vocm"], point.nodes["vod"]
    return Level(corner, vdiff, point.rows, vocm + vod / 2, vocm - vod / 2, point.cpu_s)


def run_margins(corners, ota=None, runner=simulate, workers=WORKERS):
    ota = ota or Ota()
    jobs = [(corner, vdiff) for corner in corners for vdiff in LEVELS_V]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: level_point(*job, ota, runner), jobs))


def margin_mv(row):
    return 1e3 * row.margin


def short_margins(levels, margin=MARGIN_MIN_MV):
    """(level, row) of every device under the margin, in run order."""
    return [(level, row) for level in levels for row in level.rows.values() if margin_mv(row) < margin]


def least_margins(levels):
    """{device: {corner: least margin in mV over the levels}}."""
    table = {}
    for level in levels:
        for label, row in level.rows.items():
            corners = table.setdefault(label, {})
            name = level.corner.name
            corners[name] = min(corners.get(name, math.inf), margin_mv(row))
    return table


def outputs(level):
    return f"{level.outp:.3f}/{level.outm:.3f}"


def margins_tables(levels, margin=MARGIN_MIN_MV):
    names = list(dict.fromkeys(level.corner.name for level in levels))
    header = ("Device", *(SHORT_NAMES.get(name, name) for name in names))
    rows = [(label, *(f"{corners[name]:.1f}" for name in names)) for label, corners in least_margins(levels).items()]
    first = simple_table(header, rows, right=header[1:])

    header = ("Device", "Corner", "OUTP/OUTM (V)", "vds (V)", "vdsat (V)", "Margin (mV)")
    rows = [(row.device.label, level.corner.name, outputs(level), f"{abs(row.vds):.3f}", f"{abs(row.vdss):.3f}",
             f"{margin_mv(row):.1f}") for level, row in short_margins(levels, margin)]
    second = simple_table(header, rows, right=header[3:]) if rows else []
    return first, second


def margins_rst(levels, note, vcm, margin=MARGIN_MIN_MV):
    first, second = margins_tables(levels, margin)
    names = list(dict.fromkeys(level.corner.name for level in levels))
    key = ", ".join(f"{SHORT_NAMES[name]} for {name}" for name in names if SHORT_NAMES.get(name, name) != name)
    inputs = ", ".join(f"{vdiff:+g}" if vdiff else "0" for vdiff in LEVELS_V)
    ends = ", ".join(f"{vcm + vdiff / 2:.2f}/{vcm - vdiff / 2:.2f}" for vdiff in LEVELS_V)
    deviation = greatest(1e3 * max(abs(level.outp - (vcm + level.vdiff / 2)), abs(level.outm - (vcm - level.vdiff / 2)))
                         for level in levels)
    lines = [*banner("ota_margins.rst", "OTA saturation margins at both swing ends"), *note, "",
             *title("Folded-cascode OTA: saturation margins"), "",
             *heading("1 Least margin"), ""]
    lines += paragraph(
        "The settled operating point of ``ota_op`` was read at three differential inputs "
        f"(vdiff {inputs} V), which hold OUTP/OUTM at {ends} V. The outputs settled within {deviation:.1f} mV "
        "of those levels in every run. The margin is the magnitude of vds less that of the model's vdsat, "
        "for one unit of each device group.")
    lines += paragraph("The table below gives the least margin in mV of the three levels at every corner.")
    if key:
        lines += paragraph(f"Crossings are abbreviated as {key}.")
    lines += [*first, "", *heading(f"2 Devices under {margin:g} mV"), ""]
    if second:
        lines += paragraph(f"Every device, corner and level with a margin under {margin:g} mV is listed below, "
                           "with the magnitudes of vds and vdsat.")
        lines += [*second, ""]
    else:
        lines += paragraph(f"No device has a margin under {margin:g} mV at any corner or level.")
    return "\n".join(lines)


# ============================================================================
# command line
# ============================================================================
def show_margins(arguments, runner):
    corners = chosen_corners(arguments.corner or list(ALL_CORNERS))
    check_sections(corners)
    vcm = bench_param(OP_DECK, "vcm")
    start = time.monotonic()
    levels = run_margins(corners, runner=runner, workers=arguments.workers)
    wall_s = time.monotonic() - start

    cpu_s = sum(level.cpu_s for level in levels)
    first, second = margins_tables(levels)
    print("\n".join(first + [""] + second))
    note = run_note("make margins", arguments.workers, cpu_s, wall_s)
    Path(arguments.doc).write_text(margins_rst(levels, note, vcm))

    short = short_margins(levels)
    verdict = f"FAIL, {len(short)} under {MARGIN_MIN_MV:g} mV" if short else "pass"
    print(f"margins: {len(levels)} runs, {cpu_s:.0f} CPU s, {wall_s:.0f} s wall, {verdict}")
    return 1 if short else 0
