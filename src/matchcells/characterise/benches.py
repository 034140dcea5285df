# ============================================================================
# benches.py              OTA bench decks, corner runs and sign-off values
# ============================================================================
import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from matchcells import spicerun
from matchcells.blocks.ota import Ota
from matchcells.tech import spice_number

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches"
SPICEINIT = BENCHES / ".spiceinit"
VALUES = ROOT / "build" / "signoff" / "matchcells" / "spec" / "values.csv"

WORKERS = 3
TIMEOUT_S = 300


class ChecksError(RuntimeError):
    pass


# ============================================================================
# corners
# ============================================================================
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    temp: float
    vdd: float


CORNERS = {
    "tt":   Corner("tt", "mos_tt", "cap_typ", 27, 1.2),
    "slow": Corner("slow", "mos_ss", "cap_wcs", 85, 1.08),
    "fast": Corner("fast", "mos_ff", "cap_bcs", -40, 1.32),
}


# ============================================================================
# deck text
# ============================================================================
def set_params(lines, values):
    """The deck lines with the named .param definitions given new values."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)", re.IGNORECASE)
        hits = 0
        for index, line in enumerate(lines):
            if line.lower().startswith(".param"):
                lines[index], count = pattern.subn(f"{name}={value:.9g}", line)
                hits += count
        if hits != 1:
            raise ChecksError(f"the deck defines .param {name} {hits} times, not once")
    return lines


INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


def bench_lines(bench):
    """The deck's lines with the bench's own include files read in, as signoff reads them."""
    bench = Path(bench)
    if not bench.is_file():
        raise ChecksError(f"no bench file {bench}")
    lines = []
    for line in bench.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        included = bench.parent / match.group(1)
        if not included.is_file():
            raise ChecksError(f"{bench}: no include file {included}")
        lines.extend(bench_lines(included))
    return lines


def bench_param(bench, name):
    """Value of a .param of a bench, include files read in."""
    pattern = re.compile(rf"(?<=\s){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = [match.group(1) for line in bench_lines(bench) if line.lower().startswith(".param")
             for match in pattern.finditer(line)]
    if len(found) != 1:
        raise ChecksError(f"{bench} defines .param {name} {len(found)} times, not once")
    try:
        return spice_number(found[0])
    except ValueError:
        raise ChecksError(f"{bench}: .param {name}={found[0]} is not a number") from None


def deck_text(bench, corner, params=None, extra=()):
    """Title, corner and netlist lines, the bench body with its parameters set, extra lines, .end."""
    lines = bench_lines(bench)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise ChecksError(f"{bench}: no title line or no .end")
    body = set_params(lines[1:ends[-1]], {"vdd": corner.vdd, **(params or {})})
    header = [lines[0],
              f"* corner {corner.name}: {corner.mos}, {corner.cap}, {corner.temp:g} C, VDD {corner.vdd:g} V",
              f".lib cornerMOSlv.lib {corner.mos}",
              f".lib cornerCAP.lib {corner.cap}",
              f".temp {corner.temp:g}",
              ".include ota.spice"]
    return "\n".join(header + body + list(extra) + [".end", ""])


# ============================================================================
# run and parse
# ============================================================================
def parse(output, names):
    """{name: value} of the printed figures; an error line, a bad or missing figure raises."""
    return spicerun.figures(output, names, ChecksError)


@dataclass
class Run:
    figures: dict
    cpu_s: float


def simulate(bench, corner, names, ota=None, params=None, extra=(), timeout=TIMEOUT_S):
    """Figures of one bench at one corner, run in a fresh folder of its own."""
    ota = ota or Ota()
    text = deck_text(bench, corner, params, extra)
    try:
        result = spicerun.run(text, {"ota.spice": ota.netlist()}, error=ChecksError, timeout=timeout,
                              prefix=f"{Path(bench).stem}-{corner.name}-", spiceinit=SPICEINIT)
        return Run(parse(result.output, names), result.cpu_s)
    except ChecksError as error:
        raise ChecksError(f"{Path(bench).name} at {corner.name}: {error}") from None


def each_corner(job, names):
    """job(corner) for every named corner, at most WORKERS at once, in the order given."""
    corners = [CORNERS[name] for name in names]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(job, corners))


@dataclass(frozen=True)
class NetlistFile:
    """An OTA netlist read from a file, in place of the one the dataclass writes."""

    path: Path

    def netlist(self):
        text = Path(self.path).read_text()
        if not re.search(r"^\.subckt\s+ota\s", text, re.IGNORECASE | re.MULTILINE):
            raise ChecksError(f"{self.path} holds no ota subcircuit")
        return text


# ============================================================================
# sign-off values
# ============================================================================
def read_values(path):
    """{row: [(where, value)]} of a sign-off values.csv; an unreadable file or a bad row raises."""
    path = Path(path)

    # text
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ChecksError(f"cannot read {path} ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise ChecksError(f"{path} is not UTF-8 text (byte {error.start})") from None
    if "\0" in text:
        raise ChecksError(f"{path} holds NUL bytes and is not a text file")

    # rows
    reader = csv.reader(text.splitlines(), strict=True)
    rows = {}
    try:
        header = next(reader, None)
        if header is None or not {"row", "where", "value"} <= set(header):
            raise ChecksError(f"{path}: the header must hold row, where and value")
        position = {name: header.index(name) for name in ("row", "where", "value")}
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(header):
                raise ChecksError(f"{path} line {number}: {len(fields)} fields under a header of {len(header)}")
            text_value = fields[position["value"]]
            try:
                value = float(text_value)
            except ValueError:
                raise ChecksError(f"{path} line {number}: value {text_value!r} is not a number") from None
            if not math.isfinite(value):
                raise ChecksError(f"{path} line {number}: value {text_value!r} is not finite")
            rows.setdefault(fields[position["row"]], []).append((fields[position["where"]], value))
    except csv.Error as error:
        raise ChecksError(f"{path} line {reader.line_num}: {error}") from None
    return rows
