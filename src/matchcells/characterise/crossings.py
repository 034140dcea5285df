# ============================================================================
# crossings.py            OTA benches at the corner crossings
# ============================================================================
import argparse
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from matchcells.characterise.benches import BENCHES, ChecksError, Corner, simulate
from matchcells.characterise.margins import MARGINS_DOC, show_margins
from matchcells.characterise.studies import (ALL_CORNERS, WORKERS, banner, check_sections, chosen_corners, greatest,
                                             heading, largest_magnitude, least, mismatch, paragraph, run_note,
                                             simple_table, title)
from matchcells.blocks.ota import Ota

ROOT = Path(__file__).resolve().parents[3]
CONFIG = ROOT / "signoff" / "matchcells.toml"
LIMITS = ROOT / "signoff" / "matchcells.limits.toml"
CROSSINGS_DOC = ROOT / "doc" / "ota_crossings.rst"

SEEDS = (1, 2, 3, 4, 5)
SPEC_ROWS = ("dc_gain", "offset_samples", "gain_at_swing")
SETTLED_BENCHES = ("ota_dc", "ota_offset", "ota_swing")
SETTLED_FIGURE = "vocm_error_mv"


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
# command line
# ============================================================================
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
