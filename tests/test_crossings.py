# ============================================================================
# test_crossings.py       crossing corners, limits, verdicts and tables
# ============================================================================
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

import pytest

from matchcells.characterise import crossings, studies
from matchcells.characterise.benches import CORNERS, ChecksError, Run
from matchcells.characterise.crossings import (SEEDS, CornerResult, Job, crossings_rst, jobs_of, read_limits,
                                               run_crossings, run_job, summarize)
from matchcells.characterise.margins import Level, least_margins, margins_rst, short_margins
from matchcells.characterise.ota_point import Device, Row
from matchcells.characterise.studies import (ALL_CORNERS, CROSSINGS, check_sections, greatest, largest_magnitude,
                                             least)

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "matchcells.limits.toml"
CONFIG_FILE = ROOT / "signoff" / "matchcells.toml"
LIMITS = read_limits()
STEP = 1e-3

# crossings of the operating conditions: MOS, cap, VDD, temperature
PLAN = {
    "slow_cold":    ("ss", "wcs", 1.08, -40),
    "fast_hot_low": ("ff", "bcs", 1.08, 85),
    "ss_bcs":       ("ss", "bcs", 1.08, 85),
    "ff_wcs":       ("ff", "wcs", 1.32, -40),
    "sf_cold":      ("sf", "typ", 1.08, -40),
    "sf_hot":       ("sf", "typ", 1.08, 85),
    "fs_cold":      ("fs", "typ", 1.08, -40),
    "fs_hot":       ("fs", "typ", 1.08, 85),
}


def kit_file(name):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / name


def sections(name):
    return {word.lower() for word in re.findall(r"^\.lib\s+(\S+)\s*$", kit_file(name).read_text(), re.I | re.M)}


def passing_figures(limits=LIMITS):
    """Figures of every run of a corner, each sitting on its limit."""
    values = {}
    for limit in limits.values():
        on = limit.maximum if limit.maximum is not None else limit.minimum
        values.setdefault(limit.bench, {})[limit.figure] = on
    return values


def made_up_result(corner=CORNERS["tt"], change=None):
    """A corner result with every figure on its limit; change(job, figures) edits one run."""
    result = CornerResult(corner)
    figures = passing_figures()
    for job in jobs_of([corner]):
        result.runs[job] = dict(figures[job.bench])
        if change:
            change(job, result.runs[job])
    return result


# ============================================================================
# corners
# ============================================================================
def test_corner_list():
    assert list(ALL_CORNERS) == ["tt", "slow", "fast", *PLAN]
    assert len(CROSSINGS) == 8 and len(CORNERS) == 3
    for name, (mos, cap, vdd, temp) in PLAN.items():
        corner = CROSSINGS[name]
        assert (corner.name, corner.mos, corner.cap, corner.vdd, corner.temp) == (name, f"mos_{mos}", f"cap_{cap}",
                                                                                  vdd, temp)


@pytest.mark.parametrize("name", list(ALL_CORNERS))
def test_corner_sections_are_in_the_kit(name):
    corner = ALL_CORNERS[name]
    mos, cap = sections("cornerMOSlv.lib"), sections("cornerCAP.lib")
    assert corner.mos in mos
    assert f"{corner.mos}_mismatch" in mos
    assert corner.cap in cap


def test_missing_kit_section_fails(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL\n")
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    check_sections([CORNERS["tt"]], tmp_path)
    with pytest.raises(ChecksError, match="mos_ss_mismatch"):
        check_sections([CORNERS["slow"]], tmp_path)


@pytest.mark.parametrize("case", ["no file", "no section"])
def test_unreadable_kit_file_fails(tmp_path, case):
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.LIB mos_tt_mismatch\n")
    if case == "no section":
        (tmp_path / "cornerCAP.lib").write_text("* no section here\n")
    with pytest.raises(ChecksError, match="cornerCAP.lib"):
        check_sections([CORNERS["tt"]], tmp_path)


# ============================================================================
# limits from the toml files
# ============================================================================
def test_limits_follow_the_files():
    specs = {row["name"]: row for row in tomllib.loads(LIMITS_FILE.read_text())["spec"]}
    for name in ("dc_gain", "offset_samples", "gain_at_swing"):
        assert (LIMITS[name].minimum, LIMITS[name].maximum) == (specs[name].get("min"), specs[name].get("max"))
        assert f"{LIMITS[name].bench}.{LIMITS[name].figure}" == specs[name]["figure"]
    goals = {row["figure"]: row for row in tomllib.loads(CONFIG_FILE.read_text())["goal"]}
    for bench in ("ota_dc", "ota_offset", "ota_swing"):
        limit = LIMITS[f"{bench}_settled"]
        assert (limit.bench, limit.figure) == (bench, "vocm_error_mv")
        assert limit.maximum == goals[f"spec.{bench}_settled"]["max"]


def limits_without(text, name):
    """The limits file with the [[spec]] row of one name left out."""
    blocks = re.split(r"(?=^\[\[spec\]\])", text, flags=re.M)
    kept = [block for block in blocks if not re.search(rf'^name\s*=\s*"{name}"', block, re.M)]
    assert len(kept) == len(blocks) - 1
    return "".join(kept)


@pytest.mark.parametrize("name", ["dc_gain", "offset_samples", "gain_at_swing"])
def test_missing_spec_row_fails(tmp_path, name):
    path = tmp_path / "limits.toml"
    path.write_text(limits_without(LIMITS_FILE.read_text(), name))
    with pytest.raises(ChecksError, match=f"0 \\[\\[spec\\]\\] rows named {name}"):
        read_limits(path, CONFIG_FILE)


def test_missing_goal_fails(tmp_path):
    text = CONFIG_FILE.read_text()
    goal = '[[goal]]\nfigure = "spec.ota_offset_settled"\nmax    = 5\n'
    assert goal in text
    path = tmp_path / "config.toml"
    path.write_text(text.replace(goal, ""))
    with pytest.raises(ChecksError, match="0 \\[\\[goal\\]\\] rows on spec.ota_offset_settled"):
        read_limits(LIMITS_FILE, path)


@pytest.mark.parametrize("case, words", [
    ("garbled", "limits.toml"),
    ("missing", "cannot read"),
    ("text bound", "is not a number"),
    ("no bound", "neither min nor max"),
])
def test_bad_limits_file_fails(tmp_path, case, words):
    path = tmp_path / "limits.toml"
    text = LIMITS_FILE.read_text()
    if case == "garbled":
        path.write_text(text.replace("[[spec]]", "[[spec]", 1))
    elif case == "text bound":
        path.write_text(re.sub(r'(name\s*=\s*"dc_gain"[^\[]*?min\s*=\s*)55', r'\g<1>"55"', text))
    elif case == "no bound":
        path.write_text(re.sub(r'(name\s*=\s*"dc_gain"[^\[]*?)min\s*=\s*55\n', r"\g<1>", text))
    with pytest.raises(ChecksError, match=words):
        read_limits(path, CONFIG_FILE)


# ============================================================================
# verdicts at the limits
# ============================================================================
def edges(limit):
    """(value, holds) on each bound and just past it."""
    cases = []
    if limit.minimum is not None:
        cases += [(limit.minimum, True), (limit.minimum - STEP, False)]
    if limit.maximum is not None:
        cases += [(limit.maximum, True), (limit.maximum + STEP, False)]
    return cases


CASES = [pytest.param(name, value, holds, id=f"{name}-{'on' if holds else 'past'}-{value:g}")
         for name, limit in LIMITS.items() for value, holds in edges(limit)]


@pytest.mark.parametrize("name, value, holds", CASES)
def test_limit_verdict(name, value, holds):
    assert LIMITS[name].holds(value) is holds


def test_offset_is_held_on_both_sides():
    assert [holds for _, holds in edges(LIMITS["offset_samples"])] == [True, False, True, False]


@pytest.mark.parametrize("name, value, holds", CASES)
def test_corner_verdict(name, value, holds):
    limit = LIMITS[name]

    # one run carries the edge value, the last seed for the offset bench
    def change(job, figures):
        if job.bench == limit.bench and job.seed in (None, SEEDS[-1]):
            figures[limit.figure] = value

    summary = summarize(made_up_result(change=change), LIMITS)
    assert summary.passed is holds
    assert summary.misses == ([] if holds else [name])


def test_every_figure_on_its_limit_passes():
    summary = summarize(made_up_result(), LIMITS)
    assert summary.passed
    assert summary.gain_db == LIMITS["dc_gain"].minimum
    assert summary.swing_db == LIMITS["gain_at_swing"].minimum


@pytest.mark.parametrize("case", ["error", "not run", "missing figure"])
def test_run_that_failed_is_a_miss(case):
    result = made_up_result()
    job = Job(CORNERS["tt"], "ota_offset", SEEDS[2])
    if case == "error":
        del result.runs[job]
        result.errors[job] = "ngspice failed"
    elif case == "not run":
        del result.runs[job]
    else:
        del result.runs[job]["vos_mv"]
    summary = summarize(result, LIMITS)
    assert not summary.passed
    assert summary.misses[0].startswith(f"ota_offset seed {SEEDS[2]}")


# ============================================================================
# worst of several
# ============================================================================
@pytest.mark.parametrize("values", [(0.5, -3.0, 2.0), (-3.0, 2.0, 0.5)])
def test_largest_magnitude_in_both_orders(values):
    assert largest_magnitude(values) == -3.0


@pytest.mark.parametrize("values, high, low", [((2.0, 4.5), 4.5, 2.0), ((4.5, 2.0), 4.5, 2.0)])
def test_greatest_and_least_in_both_orders(values, high, low):
    assert greatest(values) == high
    assert least(values) == low


@pytest.mark.parametrize("pick", [largest_magnitude, greatest, least])
def test_pick_of_nothing_fails(pick):
    with pytest.raises(ChecksError):
        pick([])


@pytest.mark.parametrize("first, second", [(1.0, -2.5), (-2.5, 1.0)])
def test_corner_picks_worst_seed_and_bench(first, second):
    settled = {"ota_dc": first, "ota_swing": second}

    def change(job, figures):
        figures["vocm_error_mv"] = abs(settled.get(job.bench, 0.0))
        if job.bench == "ota_offset":
            figures["vos_mv"] = {SEEDS[0]: first, SEEDS[1]: second}.get(job.seed, 0.0)

    summary = summarize(made_up_result(change=change), LIMITS)
    assert summary.vos_mv == -2.5
    assert summary.vocm_mv == 2.5


# ============================================================================
# runs without a simulator
# ============================================================================
class FakeRunner:
    """Stands in for simulate and records each call."""

    def __init__(self, figures=None, fail=None):
        self.figures = figures or passing_figures()
        self.fail = fail
        self.calls = []

    def __call__(self, deck, corner, names, ota=None, params=None, extra=()):
        self.calls.append((Path(deck).stem, corner, tuple(names), params, tuple(extra)))
        if self.fail and self.fail(Path(deck).stem, corner):
            raise ChecksError(f"{Path(deck).name} at {corner.name}: ngspice failed")
        if Path(deck).stem == "ota_op":
            return Run(op_figures(names), 1.0)
        return Run({name: self.figures[Path(deck).stem][name] for name in names}, 2.0)


def op_figures(names, vds=0.3, vdss=0.1):
    figures = {name: 0.0 for name in names}
    figures.update({name: vds for name in names if name.startswith("vds_")})
    figures.update({name: vdss for name in names if name.startswith("vdss_")})
    figures.update({name: 1e-5 for name in names if name.startswith(("ids_", "gm_"))})
    figures["vocm"] = 0.6
    return figures


def test_offset_runs_one_sample_of_the_mismatch_section():
    runner = FakeRunner()
    run_crossings([CROSSINGS["slow_cold"]], LIMITS, ota=object(), runner=runner, workers=1)
    offsets = [call for call in runner.calls if call[0] == "ota_offset"]
    assert sorted(extra for *_, extra in offsets) == [(f".option seed={seed}",) for seed in SEEDS]
    assert {corner.mos for _, corner, *_ in offsets} == {"mos_ss_mismatch"}
    others = [call for call in runner.calls if call[0] != "ota_offset"]
    assert sorted(name for name, *_ in others) == ["ota_dc", "ota_swing"]
    assert {corner.mos for _, corner, *_ in others} == {"mos_ss"}
    assert all(extra == () for *_, extra in others)
    # the study reads the offset bench after 12 periods, the signoff bench's own 8 too few there
    assert {str(params) for _, _, _, params, _ in offsets} == {str({"settle": 12})}
    assert all(params is None for _, _, _, params, _ in others)


def test_failed_run_is_kept_as_an_error():
    runner = FakeRunner(fail=lambda bench, corner: bench == "ota_dc")
    results = run_crossings([CORNERS["tt"]], LIMITS, ota=object(), runner=runner, workers=2)
    summary = summarize(results["tt"], LIMITS)
    assert summary.misses == ["ota_dc failed"]
    assert summary.gain_db is None


@pytest.mark.parametrize("gain_offset, status", [(0.0, 0), (-STEP, 1)])
def test_run_command(tmp_path, monkeypatch, capsys, gain_offset, status):
    monkeypatch.setattr(crossings, "Ota", lambda: object())
    figures = passing_figures()
    figures["ota_dc"]["gain_db"] += gain_offset
    doc = tmp_path / "crossings.rst"
    assert crossings.main(["run", "--corner", "tt", "--workers", "2", "--doc", str(doc)], FakeRunner(figures)) == status
    output = capsys.readouterr().out
    assert output.splitlines()[-1].startswith("crossings: ")
    assert ("FAIL at tt" in output) is bool(status)
    assert doc.read_text().splitlines()[4].startswith(".. Written by ``make crossings``")


def test_run_command_fails_on_a_crashed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "Ota", lambda: object())
    runner = FakeRunner(fail=lambda bench, corner: corner.name == "tt_seed3")
    doc = tmp_path / "crossings.rst"
    assert crossings.main(["run", "--corner", "tt", "--doc", str(doc)], runner) == 1
    assert "FAIL ota_offset seed 3 at tt: ota_offset.sp at tt_seed3: ngspice failed" in capsys.readouterr().out
    assert "ota_offset seed 3 failed" in doc.read_text()


@pytest.mark.parametrize("margin_mv, status", [(20.0, 0), (19.9, 1)])
def test_margins_command(tmp_path, margin_mv, status):
    def runner(deck, corner, names, ota=None, params=None, extra=()):
        return Run(op_figures(names, 0.3, 0.3 - margin_mv / 1e3), 1.0)

    doc = tmp_path / "margins.rst"
    assert crossings.main(["margins", "--corner", "fs_hot", "--doc", str(doc)], runner) == status
    text = doc.read_text()
    assert text.splitlines()[4].startswith(".. Written by ``make margins``")
    assert ("fs_hot" in text.split("2 Devices under")[1]) is bool(status)


# ============================================================================
# reStructuredText writers
# ============================================================================
NOTE = studies.run_note("make crossings", 4, 100.0, 30.0, datetime(2026, 1, 2, 3, 4, tzinfo=timezone.utc))


def table_lines(text, header):
    """Lines of the simple table whose header line matches the pattern."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(header, line)) - 1
    end = next(index for index in range(start + 3, len(lines)) if lines[index] == lines[start])
    return lines[start:end + 1]


def check_columns(table):
    """No cell runs into the gap between two columns, so docutils reads the table."""
    rule = table[0]
    gaps = [index for index, char in enumerate(rule) if char == " "]
    assert table[2] == rule
    for line in table[1:-1]:
        assert all(index >= len(line) or line[index] == " " for index in gaps), line


def test_crossings_rst():
    summaries = [summarize(made_up_result(), LIMITS),
                 summarize(made_up_result(CROSSINGS["sf_hot"], lambda job, figures: figures.update(
                     gain_at_swing_db=50.0) if job.bench == "ota_swing" else None), LIMITS)]
    text = crossings_rst(summaries, LIMITS, NOTE)
    lines = text.splitlines()
    assert lines[1] == ".. ota_crossings.rst"
    assert lines[4:7] == NOTE
    assert "2026-01-02 at 03:04 UTC" in text
    table = table_lines(text, r"Corner\s")
    check_columns(table)
    assert len(table) == 3 + len(summaries) + 1
    assert re.search(r"^tt\s.*\s55\.00\s.*\spass$", text, re.M)
    assert re.search(r"^sf_hot\s+sf\s+typ\s+1\.08\s+85\s.*\s50\.00\s.*FAIL gain_at_swing$", text, re.M)
    assert "1 of 2 corners miss a limit (sf_hot)." in text


def made_up_level(corner, vdiff, margins_mv):
    rows = {}
    for label, margin in margins_mv.items():
        device = Device(label, "made up", label.lower(), "nmos", 1, 2.0, 1.0)
        rows[label] = Row(device, 1e-6, 0.3, 0.3 - margin / 1e3, 1e-5, 1e-8)
    return Level(corner, vdiff, rows, 0.6 + vdiff / 2, 0.6 - vdiff / 2, 1.0)


@pytest.mark.parametrize("first, second", [(35.0, 19.9), (19.9, 35.0)])
def test_least_margin_in_both_orders(first, second):
    levels = [made_up_level(CORNERS["tt"], 0.4, {"M1": first, "M2": 20.0}),
              made_up_level(CORNERS["tt"], -0.4, {"M1": second, "M2": 50.0})]
    assert least_margins(levels)["M1"]["tt"] == pytest.approx(19.9, rel=0, abs=1e-9)
    assert least_margins(levels)["M2"]["tt"] == pytest.approx(20.0, rel=0, abs=1e-9)


def test_margin_edge():
    level = made_up_level(CORNERS["tt"], 0.0, {"M1": 20.0, "M2": 19.99})
    assert [row.device.label for _, row in short_margins([level])] == ["M2"]


def test_margins_rst():
    levels = [made_up_level(corner, vdiff, {"M1": 120.0, "M9": 25.0 if vdiff else 12.0})
              for corner in (CORNERS["tt"], CROSSINGS["fast_hot_low"]) for vdiff in (0.0, 0.4, -0.4)]
    text = margins_rst(levels, NOTE, 0.6)
    lines = text.splitlines()
    assert lines[1] == ".. ota_margins.rst"
    assert "OUTP/OUTM at 0.60/0.60, 0.80/0.40, 0.40/0.80 V" in " ".join(text.split())
    assert "fhl for fast_hot_low" in " ".join(text.split())
    first, second = table_lines(text, r"Device\s+tt\s"), table_lines(text, r"Device\s+Corner\s")
    check_columns(first)
    check_columns(second)
    assert re.search(r"^M9\s+12\.0\s+12\.0$", "\n".join(first), re.M)
    assert [line.split()[:2] for line in second[3:-1]] == [["M9", "tt"], ["M9", "fast_hot_low"]]
    assert re.search(r"^M9\s+tt\s+0\.600/0\.600\s+0\.300\s+0\.288\s+12\.0$", text, re.M)


def test_margins_rst_without_short_devices():
    levels = [made_up_level(CORNERS["tt"], vdiff, {"M1": 120.0}) for vdiff in (0.0, 0.4, -0.4)]
    text = margins_rst(levels, NOTE, 0.6)
    assert "No device has a margin under 20 mV" in text
    assert "Device  Corner" not in text


# ============================================================================
# one real mismatch run
# ============================================================================
def test_offset_seed_repeats_and_differs():
    # one settled sample for the common mode; the seeds are compared on one-period runs to save time
    corner = CROSSINGS["slow_cold"]
    runs = [(1, None), (1, {"settle": 1}), (2, {"settle": 1}), (1, {"settle": 1})]
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = list(pool.map(lambda run: run_job(Job(corner, "ota_offset", run[0]), LIMITS, params=run[1]).figures,
                                runs))
    settled, first, second, again = figures
    assert settled["vocm_error_mv"] <= LIMITS["ota_offset_settled"].maximum
    assert first["vos_mv"] != second["vos_mv"]
    assert again["vos_mv"] == first["vos_mv"]
