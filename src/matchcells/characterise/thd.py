# ============================================================================
# thd.py                  harmonic distortion of the biquad THD benches
# ============================================================================
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from matchcells import spicerun
from matchcells.characterise import biquad_record as record
from matchcells.characterise.biquad_record import RecordError
from matchcells.blocks.biquad import REFERENCE, Biquad, read_reference

ROOT       = Path(__file__).resolve().parents[3]
BENCHES    = ROOT / "benches"
DATA       = "biquad_thd.dat"
HELD       = "vheld"
CONTINUOUS = "vout"
PARAMS     = ("bench_period", "bench_settle", "bench_points", "bench_bin", "bench_amp", "bench_vdd")

# direct runs at tt
DECKS    = {"short": "biquad_thd.sp", "long": "biquad_thd_long.sp"}
INCLUDES = ("biquad_supply.inc", "biquad_reference.inc")
CORNER   = (".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ")

# a hang guard only, the run itself is bounded by its period count
RUN_TIMEOUT_S = 3600

# record and input limits
MIN_HARMONIC   = 5
INPUT_LEAK_DBC = -100.0

# The PH2E crossings found between time points scatter by up to half a nanosecond
# about the true edges, which come exactly one clock period apart. Sampled on that
# scatter, the tt input record put -92.5 dBc off its bin, so the record is read on
# the regular grid nearest the crossings. The scatter may not pass the largest
# time step of the decks.
EDGE_SCATTER_MAX_S = 5e-9

# reading of a record with no power at all off the tone, which only a made-up one has
FLOOR_DBC = -300.0

# ngspice fourier
# The grid may not be coarser than the 5 ns step of the decks, and it must hold a
# whole number of points per clock period, so clock harmonics fold onto clock
# harmonics and never onto a tone harmonic.
GRID_PER_CLOCK_MIN = 100
FREQUENCY_RTOL     = 1e-6
THD_PCT_RTOL       = 1e-4


# ============================================================================
# coherent spectra
# ============================================================================
def check_tone(bin, points):
    """The tone must sit on a bin with harmonics up to MIN_HARMONIC below N/2."""
    record.check_count("points", points, 2)
    record.check_count("bin", bin, 1)
    if 2 * MIN_HARMONIC * bin > points:
        raise RecordError(f"a tone on bin {bin} of a {points}-point record keeps harmonics only up to the "
                          f"{points // (2 * bin)}th below N/2, at least the {MIN_HARMONIC}th is needed")
    return bin, points


def harmonic_bins(bin, points):
    """Bins holding harmonics 2 and up of a tone on bin, folded about N/2, DC and the tone left out."""
    check_tone(bin, points)
    found = set()
    for harmonic in range(2, points + 1):
        k = harmonic * bin % points
        k = min(k, points - k)
        if k not in (0, bin):
            found.add(k)
    return sorted(found)


def power_spectrum(samples):
    """One-sided power of each bin from DC to N/2, along the last axis."""
    samples = np.asarray(samples, dtype=float)
    points = samples.shape[-1]
    power = np.abs(np.fft.rfft(samples, axis=-1) / points) ** 2
    power[..., 1:(points + 1) // 2] *= 2
    return power


def harmonic_ratio(samples, bin):
    """Harmonic power over tone power, along the last axis."""
    samples = np.asarray(samples, dtype=float)
    power = power_spectrum(samples)
    return power[..., harmonic_bins(bin, samples.shape[-1])].sum(axis=-1) / power[..., bin]


def decibels(ratio):
    return max(10 * math.log10(ratio), FLOOR_DBC) if ratio > 0 else FLOOR_DBC


def check_samples(samples, name):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise RecordError(f"the {name} record is not one row of samples")
    if not np.all(np.isfinite(samples)):
        raise RecordError(f"the {name} record holds a value that is not finite")
    return samples


def tone_power(samples, bin, name="output"):
    """Power spectrum of a record whose strongest bin above DC is the tone's."""
    samples = check_samples(samples, name)
    check_tone(bin, len(samples))
    power = power_spectrum(samples)
    strongest = int(np.argmax(power[1:])) + 1
    if strongest != bin or not power[bin] > 0:
        raise RecordError(f"the {name} record holds no tone on bin {bin}, its strongest bin is {strongest}")
    return power


def thd_dbc(samples, bin):
    """Power of every harmonic bin over the tone's, in dB, DC left out."""
    power = tone_power(samples, bin)
    return decibels(power[harmonic_bins(bin, len(samples))].sum() / power[bin])


def harmonic_dbc(samples, bin, harmonic):
    """One harmonic, folded about N/2, over the tone, in dB."""
    power = tone_power(samples, bin)
    points = len(samples)
    k = harmonic * bin % points
    k = min(k, points - k)
    if k not in harmonic_bins(bin, points):
        raise RecordError(f"harmonic {harmonic} of bin {bin} folds onto bin {k} of a {points}-point record")
    return decibels(power[k] / power[bin])


def check_input(samples, bin):
    """The input record must hold its tone on bin and nothing else above the leakage limit."""
    power = tone_power(samples, bin, "input")
    power[0] = 0
    leak = decibels((power.sum() - power[bin]) / power[bin])
    if leak >= INPUT_LEAK_DBC:
        raise RecordError(f"the input record is not coherent: {leak:.1f} dBc lies off bin {bin}, "
                          f"the limit is {INPUT_LEAK_DBC:g} dBc")
    return leak


def amplitude(samples, bin):
    """Peak amplitude of the tone."""
    return math.sqrt(2 * tone_power(samples, bin)[bin])


# ============================================================================
# ngspice fourier output
# ============================================================================
FOURIER_HEAD = re.compile(r"^Fourier analysis for (\S+):\s*$")
FOURIER_SUMMARY = re.compile(r"^\s*No\. Harmonics: (\d+), THD: (\S+) %, Gridsize: (\d+), "
                             r"Interpolation Degree: (\d+)\s*$")


def fourier_table(text, vector=HELD):
    """Harmonic rows and summary of the one fourier block on vector; anything else raises."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if (m := FOURIER_HEAD.match(line)) and m.group(1) == vector]
    if not starts:
        raise RecordError(f"no fourier output for {vector} in the log")
    if len(starts) > 1:
        raise RecordError(f"{len(starts)} fourier blocks for {vector} in the log")
    start = starts[0]
    summary = FOURIER_SUMMARY.match(lines[start + 1]) if start + 1 < len(lines) else None
    if not summary:
        raise RecordError(f"unparsed fourier summary line after line {start + 1}")
    count, grid, degree = int(summary.group(1)), int(summary.group(3)), int(summary.group(4))
    try:
        thd_pct = float(summary.group(2))
    except ValueError:
        raise RecordError(f"unparsed THD in fourier summary: {lines[start + 1].strip()}") from None

    # a blank line, the column heads and the dashes, then one row per harmonic
    first = start + 5
    if first > len(lines) or not lines[start + 3].startswith("Harmonic") or not lines[start + 4].startswith("--------"):
        raise RecordError(f"unparsed fourier table heads after line {start + 1}")
    rows = []
    for offset in range(count):
        number = first + offset
        words = lines[number].split() if number < len(lines) else []
        try:
            if len(words) != 6 or int(words[0]) != offset:
                raise ValueError
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RecordError(f"unparsed fourier row {offset} at line {number + 1}: "
                              f"{lines[number].strip() if number < len(lines) else 'end of log'}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"fourier row {offset} holds a value that is not finite")
        rows.append(values)
    return {"vector": vector, "thd_pct": thd_pct, "grid": grid, "degree": degree, "rows": np.array(rows)}


def check_fourier(table, tone_hz, bin, points):
    """The fourier block must cover the same harmonics as the record, on a grid locked to the clock."""
    rows = table["rows"]
    harmonics = points // (2 * bin) + 1
    if len(rows) != harmonics:
        raise RecordError(f"fourier gives {len(rows)} harmonics, the record covers {harmonics} (DC to N/2)")
    fundamental = rows[1, 0]
    if abs(fundamental - tone_hz) > FREQUENCY_RTOL * tone_hz:
        raise RecordError(f"fourier runs at {fundamental:g} Hz, the tone is at {tone_hz:g} Hz")
    clocks = points // bin
    if table["grid"] % clocks or table["grid"] < GRID_PER_CLOCK_MIN * clocks:
        raise RecordError(f"fourier grid of {table['grid']} points is not a multiple of {clocks} clock periods "
                          f"of at least {GRID_PER_CLOCK_MIN} points each")
    if table["degree"] < 1:
        raise RecordError("fourier ran without interpolation on an uneven time scale")


def fourier_thd_dbc(table):
    """Harmonics 2 and up over the fundamental, from the magnitudes of the rows."""
    rows = table["rows"]
    if len(rows) < 3:
        raise RecordError(f"fourier gives {len(rows)} rows, no harmonic above the fundamental")
    if not rows[1, 1] > 0:
        raise RecordError(f"fourier finds no fundamental on {table['vector']}")
    ratio = np.sum(rows[2:, 1] ** 2) / rows[1, 1] ** 2
    printed = table["thd_pct"] / 100
    if abs(math.sqrt(ratio) - printed) > THD_PCT_RTOL * printed + 1e-12:
        raise RecordError(f"fourier rows give THD {math.sqrt(ratio) * 100:.6g} %, ngspice prints "
                          f"{table['thd_pct']:g} %")
    return decibels(ratio)


# ============================================================================
# bench figures
# ============================================================================
def regular_instants(edges, period):
    """The grid of one period nearest the edges; edges scattered past the limit raise."""
    edges = np.asarray(edges, dtype=float)
    steps = np.arange(len(edges)) * period
    grid = steps + np.mean(edges - steps)
    scatter = float(np.abs(edges - grid).max())
    if scatter > EDGE_SCATTER_MAX_S:
        raise RecordError(f"sampling edges scatter by {scatter * 1e9:.3f} ns about a regular grid, "
                          f"the limit is {EDGE_SCATTER_MAX_S * 1e9:g} ns")
    return grid


def reference_settle(bin, points, path=REFERENCE):
    """Settle count derived for this record by make reference."""
    try:
        data = read_reference(path)
    except ValueError as error:
        raise RecordError(str(error)) from None
    for name in ("thd", "thd_long"):
        table = data.get(name, {})
        if table.get("bin") == bin and table.get("points") == points:
            settle = table.get("settle")
            if isinstance(settle, bool) or not isinstance(settle, int) or settle < 0:
                raise RecordError(f"{path}: [{name}] settle={settle!r} is not a count")
            return settle
    raise RecordError(f"{path} derives no settle count for bin {bin} of a {points}-point record")


def figures(data, text, reference=REFERENCE):
    """THD of the output samples and of ngspice fourier, from the record and the log."""
    params = record.printed(text, PARAMS)
    period, vdd = params["bench_period"], params["bench_vdd"]
    settle = record.as_count("bench_settle", params["bench_settle"])
    points = record.as_count("bench_points", params["bench_points"])
    bin = record.as_count("bench_bin", params["bench_bin"])
    check_tone(bin, points)
    needed = reference_settle(bin, points, reference)
    if settle < needed:
        raise RecordError(f"the record starts after {settle} periods, the ideal filter needs {needed} to read "
                          f"its own transient below the settle limit")

    time = record.vector(data, "time")
    edges = record.crossings(time, record.vector(data, "v(xdut.ph2e)"), vdd / 2, falling=True)
    instants = regular_instants(record.record_instants(edges, settle, points, period), period)

    def differential(name):
        return (record.at(time, record.vector(data, f"v({name}p)"), instants)
                - record.at(time, record.vector(data, f"v({name}m)"), instants))

    vin, vout = differential("in"), differential("out")
    leak = check_input(vin, bin)
    readings = {}
    for vector in (HELD, CONTINUOUS):
        table = fourier_table(text, vector)
        check_fourier(table, bin / (period * points), bin, points)
        readings[vector] = fourier_thd_dbc(table)
    return {"thd_dbc": thd_dbc(vout, bin),
            "thd_fourier_dbc": readings[HELD],
            "thd_continuous_dbc": readings[CONTINUOUS],
            "hd2_dbc": harmonic_dbc(vout, bin, 2),
            "hd3_dbc": harmonic_dbc(vout, bin, 3),
            "vout_vpp": 2 * amplitude(vout, bin),
            "gain_db": 20 * math.log10(amplitude(vout, bin) / amplitude(vin, bin)),
            "input_leak_dbc": leak,
            "periods": float(settle + points)}


def post(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"no ngspice log {log}")
    return figures(record.read_data(folder / DATA), log.read_text(errors="replace"))


# ============================================================================
# direct run at tt
# ============================================================================
def deck_text(name):
    """The bench with the tt models and the biquad netlist after its title line."""
    lines = (BENCHES / DECKS[name]).read_text().splitlines()
    return "\n".join([lines[0], *CORNER, ".include biquad.spice", *lines[1:], ""])


def run(name="short"):
    """Run one THD deck at tt in its own folder; the figures and the CPU seconds."""
    files = {"biquad.spice": Biquad().netlist()}
    for include in INCLUDES:
        files[include] = (BENCHES / include).read_text()
    result = spicerun.run(deck_text(name), files, outputs=(DATA,), error=RecordError, timeout=RUN_TIMEOUT_S,
                          deck_name=DECKS[name], prefix="thd-", strict=True)
    with tempfile.TemporaryDirectory(prefix="thd-post-") as folder:
        folder = Path(folder)
        (folder / DATA).write_text(result.files[DATA])
        (folder / "run.log").write_text(result.output)
        found = post(folder)
    found["cpu_s"] = result.cpu_s
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.thd")
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("post", help="figures of a signoff run folder")
    read.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    commands.add_parser("run", help="run biquad_thd.sp at tt and print its figures")
    commands.add_parser("long", help="run biquad_thd_long.sp (128 points) at tt and print its figures")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "post":
            found = post(arguments.folder or record.run_folder())
        else:
            found = run("short" if arguments.command == "run" else "long")
    except RecordError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    record.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
