# ============================================================================
# biquad_record.py        sampled records of the biquad benches
# ============================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from matchcells import spicerun

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RecordError(ValueError):
    pass


# ============================================================================
# files written by the decks
# ============================================================================
def read_table(path, error=RecordError, what="data file"):
    """Column names (lower case) and the rows of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path} is empty, too few rows to read")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise error(f"{path} line {number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path} line {number} is not numeric: {line.strip()}") from None
    table = np.array(rows).reshape(len(rows), len(names))
    if not np.all(np.isfinite(table)):
        raise error(f"{path} holds a value that is not finite")
    return names, table


def read_data(path):
    """{vector name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    names, table = read_table(path)
    if len(table) < 2:
        raise RecordError(f"{path} holds {len(table)} rows, too few for a record")
    data = {name: table[:, index] for index, name in enumerate(names)}
    time = data.get("time")
    if time is None:
        raise RecordError(f"{path} has no time column")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise from row to row")
    return data


def printed(text, names):
    """{name: value} of figures printed as name = value in an ngspice log."""
    return spicerun.figures(text, [name.lower() for name in names], RecordError)


def read_run(folder, data, names):
    """The written record and the printed bench parameters of one run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"no ngspice log {log}")
    params = printed(log.read_text(errors="replace"), names)
    return read_data(folder / data), params


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise RecordError(f"vector {name} is missing from the record, which holds {sorted(data)}")
    return data[key]


# ============================================================================
# sampling
# ============================================================================
def crossings(time, wave, level, falling=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def at(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError(f"an instant lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, wave)


def record_instants(edges, settle, points, period):
    """The points edges after the first settle, each one period after the last."""
    check_count("settle", settle, 0)
    check_count("points", points, 2)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < settle + points:
        raise RecordError(f"{len(edges)} sampling edges, the record needs {settle} to settle and {points} "
                          f"to read")
    chosen = edges[settle:settle + points]
    steps = np.diff(chosen)
    if np.any(np.abs(steps - period) > 0.01 * period):
        worst = steps[np.argmax(np.abs(steps - period))]
        raise RecordError(f"sampling edges {worst * 1e9:.3f} ns apart, not one period of {period * 1e9:.3f} ns")
    return chosen


def check_count(name, value, minimum):
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < minimum:
        raise RecordError(f"{name}={value!r} is not an integer of at least {minimum}")
    return int(value)


def as_count(name, value):
    """A count printed by ngspice as a float."""
    if not math.isfinite(value) or abs(value - round(value)) > 1e-9:
        raise RecordError(f"{name}={value} is not a whole number")
    return int(round(value))


# ============================================================================
# spectra of a coherent record
# ============================================================================
def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    return np.fft.rfft(samples) / len(samples)


def tone_bins(spectrum_values, floor=0.1):
    """Bins above DC whose magnitude is at least floor times the largest."""
    magnitude = np.abs(spectrum_values)
    magnitude[0] = 0
    peak = magnitude.max()
    if not peak > 0:
        raise RecordError("the input record holds no tone")
    return [int(k) for k in np.nonzero(magnitude >= floor * peak)[0]]


def check_coherent(spectrum_values, bins, leakage=1e-5):
    """Power off the tone bins (DC aside) must stay under leakage times the tones' power."""
    power = np.abs(spectrum_values) ** 2
    power[0] = 0
    tones = power[bins].sum()
    rest = power.sum() - tones
    if rest > leakage * tones:
        raise RecordError(f"the input record is not coherent: {rest / tones:.3g} of the tone power lies off "
                          f"bins {bins}")


# ============================================================================
# second-order fit and its corner
# ============================================================================
def fit_second_order(z, response):
    """b, a1, a0 of b z / (z^2 + a1 z + a0), least squares over the measured points."""
    z = np.asarray(z, dtype=complex)
    h = np.asarray(response, dtype=complex)
    if len(z) < 2:
        raise RecordError(f"{len(z)} tones, a second-order fit needs at least 2")
    columns = np.column_stack([z, -h * z, -h])
    target = h * z * z
    matrix = np.vstack([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    return tuple(float(value) for value in solution)


def fitted_response(coefficients, f_hz, fs_hz):
    b, a1, a0 = coefficients
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / fs_hz)
    return b * z / (z * z + a1 * z + a0)


def check_stable(coefficients):
    _, a1, a0 = coefficients
    poles = np.roots([1, a1, a0])
    if not np.all(np.abs(poles) < 1):
        raise RecordError(f"the fitted response is unstable, pole magnitudes {np.abs(poles).round(4).tolist()}")


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if not values.size:
        raise RecordError("no values to take a worst from")
    return float(values[np.argmax(np.abs(values))])


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
