# ============================================================================
# gmid.py                 gm/ID tables from ngspice sweeps
# ============================================================================
import argparse
import math
import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from matchcells import spicerun
from matchcells.tech import MOS_MODELS

ROOT      = Path(__file__).resolve().parents[3]
BENCHES   = ROOT / "benches"
DECK      = BENCHES / "gmid_sweep.sp"
SPICEINIT = BENCHES / ".spiceinit"
TABLES    = Path(__file__).resolve().parent / "tables"

# conditions and bias
CONDITIONS = {"tt":   ("mos_tt", 27),
              "slow": ("mos_ss", 85),
              "fast": ("mos_ff", -40)}
NOMINAL         = "tt"
LENGTHS_UM      = (0.5, 1.0, 2.0)
VDS_V           = (0.15, 0.6)
SATURATED_VDS_V = 0.6
PMOS_RAIL_V     = 1.2
VGS_STOP_V      = 1.0
VGS_STEP_V      = 0.01
VGS_POINTS      = 101
GMID_MIN        = 3.0
GMID_MAX        = 28.0
WORKERS         = 2

# The kit model shifts vth with finger width (nmos L=2u by about 30 mV from 2u to 10u), so
# the sweep uses one finger of the width that the cells draw and sizing accepts no other.
FINGER_UM = 2.0

# file layout
QUANTITIES = ("vgs", "vds", "ids", "gm", "gds", "vth", "vdss")
OUTPUTS    = {"high.txt": SATURATED_VDS_V, "low.txt": min(VDS_V)}
COLUMNS    = ("l_um", "vds_v", "vgs_v", "id_a_per_um", "gm_id_per_v", "gm_s_per_um", "gds_s_per_um",
              "vth_v", "vdsat_v")
OPTIONAL   = ("vdsat_v",)
POSITIVE   = ("id_a_per_um", "gm_id_per_v", "gm_s_per_um", "gds_s_per_um")
SOURCE     = "matchcells.sizing.gmid (make gmid)"

ERROR = re.compile(r"error|failed|fatal|abort", re.IGNORECASE)
ROWS  = re.compile(r"\b(\d+) rows\b")


class TableError(RuntimeError):
    pass


def table_name(kind, condition):
    return f"{kind}_{condition}.csv"


# ngspice runs
def run_deck(text, outputs=(), deck_name="deck.sp"):
    """Runs one deck in a fresh folder beside .spiceinit; returns the log and the output files."""
    result = spicerun.run(text, outputs=outputs, error=TableError, deck_name=deck_name, prefix="gmid-",
                          spiceinit=SPICEINIT)
    for line in result.output.splitlines():
        if ERROR.search(line):
            raise TableError(f"ngspice reported on {deck_name}: {line.strip()}")
    return result.output, result.files


# sweep deck
def deck_text(kind, condition, length_um, template=None):
    model = MOS_MODELS[kind]
    corner, temperature = CONDITIONS[condition]
    sign = -1 if kind == "pmos" else 1
    template = DECK.read_text() if template is None else template
    try:
        return string.Template(template).substitute(
            corner=corner, temp=temperature, model=model, width=f"{FINGER_UM:g}",
            length=f"{length_um:g}", rail=f"{PMOS_RAIL_V if kind == 'pmos' else 0:g}",
            vds_high=f"{sign * SATURATED_VDS_V:g}", vds_low=f"{sign * min(VDS_V):g}",
            vgs_stop=f"{sign * VGS_STOP_V:g}", vgs_step=f"{sign * VGS_STEP_V:g}")
    except (KeyError, ValueError) as error:
        raise TableError(f"{DECK.name}: unfilled template field {error}") from None


def _numbers(fields, source, number, line):
    """Finite floats of one table or sweep line; anything else raises with its place."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise TableError(f"{source} line {number}: unparsed line {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{source} line {number}: value not finite: {line!r}")
    return values


def parse_sweep(text, model, vds_v, source="sweep"):
    """Rows of one wrdata file as {quantity: array}; anything unexpected raises."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{source}: empty")
    expected = ["v-sweep"] + [f"@n.x1.n{model}[{name}]" for name in QUANTITIES]
    header = lines[0].split()
    if header != expected:
        missing = [name for name in expected if name not in header]
        raise TableError(f"{source}: header {header} lacks {missing or 'the expected order'}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise TableError(f"{source} line {number}: {len(words)} fields, expected {len(expected)}: {line!r}")
        rows.append(_numbers(words, source, number, line))
    if len(rows) != VGS_POINTS:
        raise TableError(f"{source}: {len(rows)} sweep points, expected {VGS_POINTS}")

    data = np.array(rows)
    grid = np.arange(VGS_POINTS) * VGS_STEP_V
    if np.max(np.abs(np.abs(data[:, 0]) - grid)) > 1e-9:
        raise TableError(f"{source}: sweep values are not 0 to {VGS_STOP_V:g} V in {VGS_STEP_V:g} V steps")
    sweep = dict(zip(QUANTITIES, data[:, 1:].T))
    if np.max(np.abs(sweep["vgs"] - grid)) > 1e-6:
        raise TableError(f"{source}: device vgs does not follow the sweep")
    if np.max(np.abs(sweep["vds"] - vds_v)) > 1e-6:
        raise TableError(f"{source}: device vds is not {vds_v:g} V")
    for name in ("ids", "gm", "gds", "vdss"):
        if np.any(sweep[name] <= 0):
            raise TableError(f"{source}: device {name} is not positive at every point")
    sweep["vgs"] = grid
    sweep["vds"] = np.full(VGS_POINTS, vds_v)
    return sweep


def sweep(kind, condition, length_um):
    """Both drain biases of one device as {vds: {quantity: array}}."""
    label = f"{kind} {condition} L={length_um:g}u"
    try:
        _, files = run_deck(deck_text(kind, condition, length_um), outputs=OUTPUTS)
        return {vds: parse_sweep(files[name], MOS_MODELS[kind], vds, source=f"{label} {name}")
                for name, vds in OUTPUTS.items()}
    except TableError as error:
        message = str(error)
        raise TableError(message if message.startswith(label) else f"{label}: {message}") from None


# row selection
def kept(gm_id, low=GMID_MIN, high=GMID_MAX):
    """Indices inside [low, high], each run widened by one point to bracket both bounds."""
    inside = (gm_id >= low) & (gm_id <= high)
    keep = inside.copy()
    keep[1:] |= inside[:-1]
    keep[:-1] |= inside[1:]
    return np.flatnonzero(keep)


def table_rows(sweeps):
    """Table rows from {length: {vds: sweep}}, ordered by length, vds and vgs."""
    rows = []
    for length_um in sorted(sweeps):
        for vds_v in sorted(sweeps[length_um]):
            data = sweeps[length_um][vds_v]
            gm_id = data["gm"] / data["ids"]
            for index in kept(gm_id):
                rows.append((length_um, vds_v, data["vgs"][index],
                             data["ids"][index] / FINGER_UM, gm_id[index],
                             data["gm"][index] / FINGER_UM, data["gds"][index] / FINGER_UM,
                             data["vth"][index], data["vdss"][index]))
    return rows


# table files
def comment_line(kind, condition, count):
    corner, temperature = CONDITIONS[condition]
    return (f"# {table_name(kind, condition)}: {MOS_MODELS[kind]} {corner} {temperature} C, "
            f"W={FINGER_UM:g}u ng=1, magnitudes per um of width, {count} rows. "
            f"Written by {SOURCE}, must not be edited.")


def table_text(kind, condition, rows):
    lines = [comment_line(kind, condition, len(rows)), ",".join(COLUMNS)]
    for length_um, vds_v, vgs_v, *values in rows:
        lines.append(",".join([f"{length_um:.2f}", f"{vds_v:.2f}", f"{vgs_v:.3f}"] +
                              [f"{value:.7e}" for value in values]))
    return "\n".join(lines) + "\n"


def table_texts(kinds=tuple(MOS_MODELS), conditions=tuple(CONDITIONS)):
    """{file name: text} of every table, two ngspice runs at a time."""
    pairs = [(kind, condition) for kind in kinds for condition in conditions]
    jobs = [(kind, condition, length_um) for kind, condition in pairs for length_um in LENGTHS_UM]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(*job), jobs)))

    texts = {}
    for kind, condition in pairs:
        sweeps = {length_um: results[(kind, condition, length_um)] for length_um in LENGTHS_UM}
        texts[table_name(kind, condition)] = table_text(kind, condition, table_rows(sweeps))
    return texts


def write_tables(folder, kinds=tuple(MOS_MODELS), conditions=tuple(CONDITIONS)):
    """Every table into folder; nothing is written unless every sweep succeeded."""
    texts = table_texts(kinds, conditions)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        partial = folder / f".{name}.partial"
        partial.write_text(text)
        os.replace(partial, folder / name)
    return [folder / name for name in texts]


# table reader
@dataclass(frozen=True)
class Curve:
    length_um: float
    vds_v: float
    vgs_v: np.ndarray
    id_a_per_um: np.ndarray
    gm_id_per_v: np.ndarray
    gm_s_per_um: np.ndarray
    gds_s_per_um: np.ndarray
    vth_v: np.ndarray
    vdsat_v: np.ndarray | None

    def branch(self):
        """The strong-inversion side: the last run of 10 mV steps over which gm/ID falls."""
        start = len(self.vgs_v) - 1
        while start > 0:
            step = self.vgs_v[start] - self.vgs_v[start - 1]
            if abs(step - VGS_STEP_V) > 1e-6 or self.gm_id_per_v[start - 1] <= self.gm_id_per_v[start]:
                break
            start -= 1
        if len(self.vgs_v) - start < 2:
            raise TableError(f"L={self.length_um:g}u VDS={self.vds_v:g} V: no falling gm/ID branch")
        part = slice(start, None)
        return Curve(self.length_um, self.vds_v, self.vgs_v[part], self.id_a_per_um[part],
                     self.gm_id_per_v[part], self.gm_s_per_um[part], self.gds_s_per_um[part],
                     self.vth_v[part], None if self.vdsat_v is None else self.vdsat_v[part])


@dataclass(frozen=True)
class Table:
    name: str
    curves: dict

    @property
    def lengths_um(self):
        return sorted({length_um for length_um, _ in self.curves})

    @property
    def vds_v(self):
        return sorted({vds_v for _, vds_v in self.curves})

    def curve(self, length_um, vds_v):
        for (length, vds), curve in self.curves.items():
            if abs(length - length_um) < 1e-9 and abs(vds - vds_v) < 1e-9:
                return curve
        raise KeyError((length_um, vds_v))


def parse_table(text, source="table"):
    lines = text.splitlines()
    if len(lines) < 2:
        raise TableError(f"{source}: truncated, no header line")
    if not lines[0].startswith("#") or SOURCE not in lines[0]:
        raise TableError(f"{source}: first line is not the comment written by {SOURCE}")
    count = ROWS.search(lines[0])
    if not count:
        raise TableError(f"{source}: comment line gives no row count")
    header = lines[1].split(",")
    allowed = (list(COLUMNS), [name for name in COLUMNS if name not in OPTIONAL])
    if header not in allowed:
        raise TableError(f"{source}: header {lines[1]!r} is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise TableError(f"{source} line {number}: {len(fields)} fields, expected {len(header)}: {line!r}")
        row = dict(zip(header, _numbers(fields, source, number, line)))
        for name in POSITIVE:
            if row[name] <= 0:
                raise TableError(f"{source} line {number}: {name}={row[name]:g} is not positive")
        rows.append(row)
    if len(rows) != int(count.group(1)):
        raise TableError(f"{source}: truncated, {len(rows)} rows where the comment line gives {count.group(1)}")

    groups = {}
    for row in rows:
        groups.setdefault((row["l_um"], row["vds_v"]), []).append(row)
    curves = {}
    for (length_um, vds_v), group in groups.items():
        columns = {name: np.array([row[name] for row in group]) for name in header}
        if len(group) < 2 or np.any(np.diff(columns["vgs_v"]) <= 0):
            raise TableError(f"{source}: rows of L={length_um:g}u VDS={vds_v:g} V are not in rising vgs")
        curves[(length_um, vds_v)] = Curve(
            length_um, vds_v, columns["vgs_v"], columns["id_a_per_um"], columns["gm_id_per_v"],
            columns["gm_s_per_um"], columns["gds_s_per_um"], columns["vth_v"], columns.get("vdsat_v"))
    return Table(source, curves)


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: unreadable: {error.strerror}") from None
    return parse_table(text, source=str(path))


@lru_cache(maxsize=None)
def table(kind, condition, folder=TABLES):
    return load_table(Path(folder) / table_name(kind, condition))


# command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.sizing.gmid",
                                     description="Writes the gm/ID tables into OUTDIR.")
    parser.add_argument("outdir", type=Path)
    arguments = parser.parse_args(argv)
    try:
        paths = write_tables(arguments.outdir)
    except TableError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
