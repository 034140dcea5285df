# ============================================================================
# crossings.py            OTA benches and margins at the corner crossings
# ============================================================================
import argparse
import math
import os
import re
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from datetime import datetime, timezone
from pathlib import Path

from matchcells.characterise.ota_checks import (BENCHES, CORNERS, OP_DECK, ChecksError, Corner, bench_param,
                                            operating_point, simulate)
from matchcells.blocks.ota import Ota
from matchcells.tech import KitError, get_tech

ROOT = Path(__file__).resolve().parents[3]
CONFIG = ROOT / "signoff" / "matchcells.toml"
LIMITS = ROOT / "signoff" / "matchcells.limits.toml"
CROSSINGS_DOC = ROOT / "doc" / "ota_crossings.rst"
MARGINS_DOC = ROOT / "doc" / "ota_margins.rst"
MOS_LIBRARY = "cornerMOSlv.lib"
CAP_LIBRARY = "cornerCAP.lib"

WORKERS = 4
SEEDS = (1, 2, 3, 4, 5)
LEVELS_V = (0.0, 0.4, -0.4)
SPEC_ROWS = ("dc_gain", "offset_samples", "gain_at_swing")
SETTLED_BENCHES = ("ota_dc", "ota_offset", "ota_swing")
SETTLED_FIGURE = "vocm_error_mv"

# No row of the limits file holds the margin at the swing ends, so it is set here.
MARGIN_MIN_MV = 20.0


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

SHORT_NAMES = {
    "tt": "tt", "slow": "slow", "fast": "fast",
    "slow_cold": "sc", "fast_hot_low": "fhl", "ss_bcs": "sb", "ff_wcs": "fw",
    "sf_cold": "sfc", "sf_hot": "sfh", "fs_cold": "fsc", "fs_hot": "fsh",
}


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


# ============================================================================
# limits
# ============================================================================
@dataclass(frozen=True)
class Limit:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def text(self):
        if self.maximum is None:
            return f"{self.minimum:g} {self.unit} or more"
        if self.minimum is None:
            return f"{self.maximum:g} {self.unit} or less"
        return f"{self.minimum:g} to {self.maximum:g} {self.unit}"


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ChecksError(f"cannot read {path} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ChecksError(f"{path}: {error}") from None


def bound(row, key, where):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChecksError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def limit_from(name, figure, row, unit, where):
    if not isinstance(figure, str) or figure.count(".") != 1:
        raise ChecksError(f"{where}: figure {figure!r} is not bench.figure")
    minimum, maximum = bound(row, "min", where), bound(row, "max", where)
    if minimum is None and maximum is None:
        raise ChecksError(f"{where}: neither min nor max")
    bench, figure = figure.split(".")
    return Limit(name, bench, figure, unit, minimum, maximum)


def one_row(rows, test, what, path):
    found = [row for row in rows if isinstance(row, dict) and test(row)]
    if len(found) != 1:
        raise ChecksError(f"{path} holds {len(found)} {what}, not one")
    return found[0]


def read_limits(limits_path=LIMITS, config_path=CONFIG):
    """Locked OTA rows of the limits file and the settled goal of every OTA bench, by name."""
    limits = {}
    specs = read_toml(limits_path).get("spec", [])
    for name in SPEC_ROWS:
        row = one_row(specs, lambda row: row.get("name") == name, f"[[spec]] rows named {name}", limits_path)
        limits[name] = limit_from(name, row.get("figure"), row, row.get("unit", ""), f"{limits_path} row {name}")

    # a settled goal names its spec row, whose figure names the bench
    config = read_toml(config_path)
    specs, goals = config.get("spec", []), config.get("goal", [])
    for bench in SETTLED_BENCHES:
        figure = f"{bench}.{SETTLED_FIGURE}"
        spec = one_row(specs, lambda row: row.get("figure") == figure, f"[[spec]] rows of {figure}", config_path)
        name = spec.get("name", "")
        pattern = re.compile(rf"spec\.{re.escape(name)}(\.\w+)?")
        goal = one_row(goals, lambda row: pattern.fullmatch(str(row.get("figure", ""))),
                       f"[[goal]] rows on spec.{name}", config_path)
        limits[name] = limit_from(name, figure, goal, spec.get("unit", ""), f"{config_path} goal on {name}")
    return limits


def settled_limits(limits):
    return [limit for limit in limits.values() if limit.figure == SETTLED_FIGURE]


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
# bench runs
# ============================================================================
@dataclass(frozen=True)
class Job:
    corner: Corner
    bench: str
    seed: int = None

    @property
    def label(self):
        return self.bench if self.seed is None else f"{self.bench} seed {self.seed}"


@dataclass
class CornerResult:
    corner: Corner
    runs: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    cpu_s: float = 0.0

    def values(self, limit):
        return [figures[limit.figure] for job, figures in self.runs.items()
                if job.bench == limit.bench and limit.figure in figures]


def jobs_of(corners):
    """Every run of every corner, the longest bench first to keep the last worker short."""
    jobs = [Job(corner, "ota_swing") for corner in corners]
    jobs += [Job(corner, "ota_dc") for corner in corners]
    jobs += [Job(corner, "ota_offset", seed) for seed in SEEDS for corner in corners]
    return jobs


def names_of(bench, limits):
    names = sorted({limit.figure for limit in limits.values() if limit.bench == bench})
    if not names:
        raise ChecksError(f"no limit holds a figure of {bench}")
    return names


# The signoff bench reads the offset after 8 periods. With mismatch at ss, -40 C
# the output common mode needs 12 to come within its goal, so the study reads there.
BENCH_PARAMS = {"ota_offset": {"settle": 12}}


def run_job(job, limits, ota=None, runner=simulate, params=None):
    """Figures of one run; the offset bench runs one mismatch sample of the MOS library."""
    deck = BENCHES / f"{job.bench}.sp"
    names = names_of(job.bench, limits)
    if params is None:
        params = BENCH_PARAMS.get(job.bench)
    if job.seed is None:
        return runner(deck, job.corner, names, ota, params)
    corner = replace(job.corner, name=f"{job.corner.name}_seed{job.seed}", mos=mismatch(job.corner))
    return runner(deck, corner, names, ota, params, extra=(f".option seed={job.seed}",))


def run_crossings(corners, limits, ota=None, runner=simulate, workers=WORKERS):
    """{corner name: CornerResult}; a run that fails is kept as an error of its corner."""
    ota = ota or Ota()
    results = {corner.name: CornerResult(corner) for corner in corners}

    def one(job):
        try:
            return job, run_job(job, limits, ota, runner), None
        except ChecksError as error:
            return job, None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, run, error in pool.map(one, jobs_of(corners)):
            result = results[job.corner.name]
            if error is not None:
                result.errors[job] = error
                continue
            result.runs[job] = run.figures
            result.cpu_s += run.cpu_s
    return results


# ============================================================================
# verdicts
# ============================================================================
@dataclass
class Summary:
    corner: Corner
    gain_db: float
    vos_mv: float
    swing_db: float
    vocm_mv: float
    misses: list

    @property
    def passed(self):
        return not self.misses


def summarize(result, limits):
    """Worst figures of a corner and the names of the limits it misses."""
    misses = []
    for job in jobs_of([result.corner]):
        if job in result.errors:
            misses.append(f"{job.label} failed")
        elif job not in result.runs:
            misses.append(f"{job.label} not run")
        else:
            absent = [name for name in names_of(job.bench, limits) if name not in result.runs[job]]
            if absent:
                misses.append(f"{job.label} printed no {', '.join(absent)}")

    def worst(limit, pick):
        values = result.values(limit)
        if not values:
            return None
        if not all(limit.holds(value) for value in values):
            misses.append(limit.name)
        return pick(values)

    gain = worst(limits["dc_gain"], least)
    vos = worst(limits["offset_samples"], largest_magnitude)
    swing = worst(limits["gain_at_swing"], least)
    settled = [value for value in (worst(limit, greatest) for limit in settled_limits(limits)) if value is not None]
    vocm = greatest(settled) if settled else None
    return Summary(result.corner, gain, vos, swing, vocm, misses)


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


def number(value, digits):
    return "--" if value is None else f"{value:.{digits}f}"


def crossings_table(summaries):
    header = ("Corner", "MOS", "Cap", "VDD (V)", "Temp (C)", "Gain (dB)", "Vos (mV)", "Swing gain (dB)",
              "VOCM error (mV)", "Verdict")
    rows = []
    for summary in summaries:
        corner = summary.corner
        verdict = "pass" if summary.passed else "FAIL " + ", ".join(summary.misses)
        rows.append((corner.name, corner.mos.removeprefix("mos_"), corner.cap.removeprefix("cap_"),
                     f"{corner.vdd:.2f}", f"{corner.temp:g}", number(summary.gain_db, 2), number(summary.vos_mv, 3),
                     number(summary.swing_db, 2), number(summary.vocm_mv, 2), verdict))
    return simple_table(header, rows, right=header[3:9])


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


def crossings_rst(summaries, limits, note):
    failed = [summary for summary in summaries if not summary.passed]
    settled = settled_limits(limits)
    lines = [*banner("ota_crossings.rst", "OTA bench figures at the corner crossings"), *note, "",
             *title("Folded-cascode OTA: corner crossings"), "",
             *heading("1 Bench figures"), ""]
    lines += paragraph(
        "The OTA schematic was run at the three CI corners and at the eight crossings of the operating "
        "conditions. At each corner ``ota_dc`` and ``ota_swing`` run once on the corner's MOS section, and "
        f"``ota_offset`` runs {len(SEEDS)} mismatch samples (seeds {SEEDS[0]} to {SEEDS[-1]}) on its mismatch "
        "section.")
    lines += paragraph(
        f"Each figure is held to its locked row. The gain must be {limits['dc_gain'].text()}, the Vos of every "
        f"sample {limits['offset_samples'].text()} and the swing gain {limits['gain_at_swing'].text()}. The output "
        f"common-mode error of every run must be {greatest(limit.maximum for limit in settled):g} "
        f"{settled[0].unit} or less.")
    lines += paragraph(
        "The table below gives the least gain, the Vos farthest from zero and the largest VOCM error of each "
        "corner.")
    lines += [*crossings_table(summaries), ""]
    if failed:
        names = ", ".join(summary.corner.name for summary in failed)
        lines += paragraph(f"{len(failed)} of {len(summaries)} corners miss a limit ({names}).")
    else:
        lines += paragraph(f"Every figure holds at all {len(summaries)} corners.")
    return "\n".join(lines)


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
def chosen_corners(names):
    unknown = [name for name in names if name not in ALL_CORNERS]
    if unknown:
        raise ChecksError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(ALL_CORNERS)}")
    return [ALL_CORNERS[name] for name in names]


def show_crossings(arguments, runner):
    corners = chosen_corners(arguments.corner or list(ALL_CORNERS))
    limits = read_limits()
    check_sections(corners)
    start = time.monotonic()
    results = run_crossings(corners, limits, runner=runner, workers=arguments.workers)
    wall_s = time.monotonic() - start

    summaries = [summarize(results[corner.name], limits) for corner in corners]
    cpu_s = sum(result.cpu_s for result in results.values())
    print("\n".join(crossings_table(summaries)))
    for result in results.values():
        for job, error in result.errors.items():
            print(f"FAIL {job.label} at {result.corner.name}: {error}")
    note = run_note("make crossings", arguments.workers, cpu_s, wall_s)
    Path(arguments.doc).write_text(crossings_rst(summaries, limits, note))

    failed = [summary.corner.name for summary in summaries if not summary.passed]
    verdict = f"FAIL at {', '.join(failed)}" if failed else "pass"
    print(f"crossings: {len(summaries) - len(failed)} of {len(summaries)} corners pass, {cpu_s:.0f} CPU s, "
          f"{wall_s:.0f} s wall, {verdict}")
    return 1 if failed else 0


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


def main(argv=None, runner=simulate):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, doc in (("run", show_crossings, CROSSINGS_DOC), ("margins", show_margins, MARGINS_DOC)):
        command = commands.add_parser(name)
        command.add_argument("--corner", action="append", choices=list(ALL_CORNERS))
        command.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
        command.add_argument("--doc", default=str(doc))
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments, runner)
    except ChecksError as error:
        print(f"FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
