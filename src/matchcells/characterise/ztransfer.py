# ============================================================================
# ztransfer.py            z-domain reference of the SC biquad
# ============================================================================
import argparse
import cmath
import itertools
import math
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy

from matchcells import spicerun
from matchcells.characterise.thd import decibels, harmonic_ratio
from matchcells.blocks.biquad import BRANCHES, INPUT, INTEGRATORS
from matchcells.cell import check_integer, name_tag
from matchcells.primitives import CapArray, CmosSwitch
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import GRID_NM, get_tech

ROOT      = Path(__file__).resolve().parents[3]
REFERENCE = ROOT / "benches" / "biquad_reference.toml"
INCLUDE   = ROOT / "benches" / "biquad_reference.inc"
SPICEINIT = ROOT / "benches" / ".spiceinit"

FS_HZ        = 2e6
TARGET_HZ    = 100e3
OUTPUT_PHASE = "PH2"
PHASES       = ("PH1", "PH2")
NAMES        = ("CA", "CB", "C1", "C2", "C3", "C4")
MAX_UNITS    = 400

# chosen set, units a side
COUNTS = {"CA": 12, "CB": 10, "C1": 2, "C2": 8, "C3": 2, "C4": 6}

# design limits
PEAK_RATIO_MAX      = 1.05
FAULT_SHIFT_MIN_PCT = 4.0
CORNER_BAND         = 0.05
BUTTERWORTH_Q       = 1 / math.sqrt(2)
Q_BAND              = 0.05
SEARCH_COUNTS       = range(2, 17, 2)

# second method and model mistakes
AGREE_DB           = 0.01
AGREE_DEG          = 0.1
MISTAKE_CHANGE_MIN = 0.20

# response grid and corner search
GRID_POINTS = 8192
BISECTIONS  = 60
UNIT_CIRCLE = 1 - 1e-9

# noise and unit capacitor
# kT/C may take three quarters of the noise row's power; the rest is kept for
# the OTAs and the switch noise of the transfer phase, which are not modelled.
BOLTZMANN       = 1.380649e-23
NOISE_TEMP_C    = 27.0
SIDES           = 2
NOISE_LIMIT_UV  = 150.0
NOISE_SHARE     = 0.75
UNIT_TARGETS_FF = tuple(range(50, 151, 10))
UNIT_FF         = 110

# drawn OTA box and the filter's area row
OTA_AREA_UM2    = 16453
OTAS            = 2
AREA_LIMIT_UM2  = 20000

# signal switches at the slow cold crossing
SWITCH_CORNER    = {"mos": "mos_ss", "vdd": 1.08, "temp": -40}
SWITCH_LEVELS    = (0.4, 0.6, 0.8)
SWITCH_WIDTHS_N  = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
SWITCH_STEP_V    = 1e-3
TAU_MAX_NS       = 15.0
SWITCH_TIMEOUT_S = 120

# THD records as (bin, points), the long one on the same tone
# The settle count is the least for which the ideal filter's record of a sine
# switched on at rest reads under THD_SETTLE_DBC at every start phase, and keeps
# doing so for a record's length of larger counts.
THD_RECORDS      = {"thd": (1, 64), "thd_long": (2, 128)}
THD_OUTPUT_VPP   = 0.8
THD_SETTLE_DBC   = -90.0
THD_PHASES       = 256
THD_SETTLE_MAX   = 200


class ZTransferError(ValueError):
    pass


# ============================================================================
# circuit as charge equations
# ============================================================================
def other(phase):
    return PHASES[1 - PHASES.index(phase)]


def check_branches(branches):
    branches = tuple(branches)
    if not branches:
        raise ZTransferError("no switched capacitors")
    seen = set()
    for branch in branches:
        if branch.capacitor not in NAMES or branch.capacitor in INTEGRATORS.values():
            raise ZTransferError(f"{branch.capacitor} is not a switched capacitor name")
        if branch.capacitor in seen:
            raise ZTransferError(f"{branch.capacitor} is listed twice")
        seen.add(branch.capacitor)
        if branch.source not in (INPUT, *INTEGRATORS):
            raise ZTransferError(f"{branch.capacitor}: unknown source {branch.source!r}")
        if branch.integrator not in INTEGRATORS:
            raise ZTransferError(f"{branch.capacitor}: unknown integrator {branch.integrator!r}")
        if branch.sample not in PHASES or branch.transfer not in PHASES:
            raise ZTransferError(f"{branch.capacitor}: phases must be among {PHASES}")
        if branch.sense not in (1, -1):
            raise ZTransferError(f"{branch.capacitor}: sense {branch.sense!r} is not +1 or -1")
    return branches


def check_counts(counts):
    """The six unit counts as a dict of positive integers; anything else raises."""
    if not isinstance(counts, dict):
        raise ZTransferError(f"counts={counts!r} is not a dict of {NAMES}")
    missing = [name for name in NAMES if name not in counts]
    unknown = sorted(set(counts) - set(NAMES), key=str)
    if missing:
        raise ZTransferError(f"count missing for {missing}")
    if unknown:
        raise ZTransferError(f"unknown capacitor names {unknown}, expected {NAMES}")
    for name in NAMES:
        try:
            check_integer(f"counts[{name}]", counts[name], minimum=1, maximum=MAX_UNITS)
        except ValueError as error:
            raise ZTransferError(str(error)) from None
    return {name: counts[name] for name in NAMES}


# ============================================================================
# symbolic derivation
# ============================================================================
# r stands for z**(1/2), so a node read at the end of PH1 is its PH2 sequence
# delayed by half a period, and every expression stays rational in r.
R = sympy.Symbol("r")
Z = sympy.Symbol("z")
VIN = sympy.Symbol("Vin")
COUNT_SYMBOLS = {name: sympy.Symbol(name, positive=True) for name in NAMES}


def noise_symbol(capacitor):
    return sympy.Symbol(f"E_{capacitor}")


def charge_equations(branches):
    """One charge balance per summing node and phase, and the unknowns."""
    unknowns = {(node, phase): sympy.Symbol(f"{node}_{phase}") for node in INTEGRATORS for phase in PHASES}

    def value(node, phase):
        if node in INTEGRATORS:
            return unknowns[(node, phase)]
        sequence = VIN if node == INPUT else node
        return sequence if phase == "PH2" else sequence / R

    def earlier(node, phase):
        # the end of the phase before: PH2 of the last period, or PH1 of this one
        return value(node, "PH2") / R ** 2 if phase == "PH1" else value(node, "PH1")

    def bottom(branch, phase, reading):
        return branch.sense * reading if phase == branch.sample else 0

    equations = []
    for node, integrating in INTEGRATORS.items():
        for phase in PHASES:
            balance = COUNT_SYMBOLS[integrating] * (value(node, phase) - earlier(node, phase))
            for branch in branches:
                if branch.integrator != node or branch.transfer != phase:
                    continue
                # a noise sample rides on the bottom plate with the source
                noise = noise_symbol(branch.capacitor)
                now = value(branch.source, phase) + value(noise, phase)
                before = earlier(branch.source, phase) + earlier(noise, phase)
                balance += COUNT_SYMBOLS[branch.capacitor] * (bottom(branch, phase, now)
                                                              - bottom(branch, other(phase), before))
            equations.append(balance)
    return equations, unknowns


@lru_cache(maxsize=64)
def derive(branches=BRANCHES):
    """Vout/Vin, V1/Vin and Vout/E of each branch, in r and the count symbols.

    Vout and V1 are read at the end of PH2, each noise input is its own white
    sequence sampled in its branch's sample phase.
    """
    branches = check_branches(branches)
    equations, unknowns = charge_equations(branches)
    order = list(unknowns.values())
    matrix, rhs = sympy.linear_eq_to_matrix(equations, order)
    solution = matrix.LUsolve(rhs)
    values = dict(zip(order, solution))
    vout, v1 = values[unknowns[("VOUT", OUTPUT_PHASE)]], values[unknowns[("V1", OUTPUT_PHASE)]]

    silent = {noise_symbol(branch.capacitor): 0 for branch in branches}
    result = {"H": sympy.cancel(vout.subs(silent) / VIN), "G": sympy.cancel(v1.subs(silent) / VIN)}
    for branch in branches:
        others = {symbol: 0 for symbol in silent if symbol != noise_symbol(branch.capacitor)}
        noise = vout.subs(others).subs(VIN, 0) / noise_symbol(branch.capacitor)
        result[f"N_{branch.capacitor}"] = sympy.cancel(noise)
    return result


def transfer(counts=None, branches=BRANCHES):
    """Vout/Vin and V1/Vin in z, for the given counts."""
    counts = check_counts(COUNTS if counts is None else counts)
    derived = derive(tuple(branches))
    numbers = {COUNT_SYMBOLS[name]: count for name, count in counts.items()}
    out = {}
    for key in ("H", "G"):
        expression = derived[key].subs(numbers).subs(R, sympy.sqrt(Z))
        out[key] = sympy.factor(sympy.cancel(sympy.together(expression)))
    return out


# ============================================================================
# numeric response
# ============================================================================
@lru_cache(maxsize=256)
def coefficients(branches, key):
    """Numerator and denominator coefficients in r as functions of the counts."""
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(derive(branches)[key])))
    symbols = [COUNT_SYMBOLS[name] for name in NAMES]
    return tuple(sympy.lambdify(symbols, sympy.Poly(part, R).all_coeffs(), "math")
                 for part in (numerator, denominator))


def polynomials(counts, branches=BRANCHES, key="H"):
    """Numerator and denominator coefficients in r, highest power first."""
    counts = check_counts(counts)
    numerator, denominator = coefficients(tuple(branches), key)
    values = [counts[name] for name in NAMES]
    return np.array(numerator(*values), dtype=complex), np.array(denominator(*values), dtype=complex)


def response(counts, f_hz, branches=BRANCHES, key="H"):
    numerator, denominator = polynomials(counts, branches, key)
    r = np.exp(1j * np.pi * np.asarray(f_hz, dtype=float) / FS_HZ)
    return np.polyval(numerator, r) / np.polyval(denominator, r)


def poles(counts, branches=BRANCHES):
    """Poles in z of Vout/Vin."""
    _, denominator = polynomials(counts, branches)
    roots = np.roots(denominator) ** 2
    unique = []
    for root in roots:
        if not any(abs(root - seen) < 1e-9 for seen in unique):
            unique.append(root)
    return np.array(unique)


def stable(counts, branches=BRANCHES):
    return bool(np.all(np.abs(poles(counts, branches)) < UNIT_CIRCLE))


def require_stable(counts, branches=BRANCHES):
    found = poles(counts, branches)
    if not np.all(np.abs(found) < UNIT_CIRCLE):
        raise ZTransferError(f"unstable: pole magnitudes {np.round(np.abs(found), 6).tolist()}")


def dc_gain(counts, branches=BRANCHES):
    """Vout/Vin at z = 1, signed."""
    require_stable(counts, branches)
    value = complex(response(counts, 0.0, branches))
    if abs(value.imag) > 1e-9 * max(1.0, abs(value)) or not math.isfinite(value.real):
        raise ZTransferError(f"DC gain {value} is not a finite real number")
    return value.real


def dc_gain_db(counts, branches=BRANCHES):
    gain = dc_gain(counts, branches)
    if gain == 0:
        raise ZTransferError("DC gain is zero")
    return 20 * math.log10(abs(gain))


def grid():
    return np.linspace(0.0, FS_HZ / 2, GRID_POINTS + 1)


def corner_of(magnitude):
    """First -3 dB crossing below DC of a magnitude function of f, in Hz."""
    dc = float(magnitude(0.0))
    if not math.isfinite(dc) or dc <= 0:
        raise ZTransferError(f"DC magnitude {dc} cannot set a -3 dB level")
    level = dc / math.sqrt(2)
    frequencies = grid()
    values = np.asarray(magnitude(frequencies), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ZTransferError("the magnitude is not finite over 0 to fs/2")
    below = np.nonzero(values < level)[0]
    if not below.size:
        raise ZTransferError("the response never falls 3 dB below DC up to fs/2")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if magnitude(middle) >= level else (low, middle)
    return (low + high) / 2


def corner_hz(counts, branches=BRANCHES):
    require_stable(counts, branches)
    return corner_of(lambda f: np.abs(response(counts, f, branches)))


def peak_ratio(counts, branches=BRANCHES):
    """Peak |V1/Vin| over peak |Vout/Vin|, 0 to fs/2."""
    require_stable(counts, branches)
    frequencies = grid()
    first = greatest(np.abs(response(counts, frequencies, branches, "G")))
    return first / greatest(np.abs(response(counts, frequencies, branches, "H")))


def greatest(values):
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise ZTransferError("no finite values to take a peak from")
    return float(values.max())


def one_side(counts, capacitor="CA", units=-1):
    changed = dict(check_counts(counts))
    changed[capacitor] += units
    return changed


def fault_shift_pct(counts, branches=BRANCHES, capacitor="CA"):
    """Corner shift with one unit out of one side only, as the mean of the sides' responses."""
    faulted = one_side(counts, capacitor)
    require_stable(counts, branches)
    require_stable(faulted, branches)

    def mean(f):
        return np.abs((response(counts, f, branches) + response(faulted, f, branches)) / 2)

    return (corner_of(mean) / corner_hz(counts, branches) - 1) * 100


def pole_q(counts, branches=BRANCHES):
    """Q and natural frequency (Hz) of the pole pair mapped by s = fs ln z."""
    found = poles(counts, branches)
    if len(found) != 2:
        raise ZTransferError(f"{len(found)} poles, a pole pair was expected")
    s = np.log(found.astype(complex)) * FS_HZ
    product, total = (s[0] * s[1]).real, -(s[0] + s[1]).real
    if product <= 0 or total <= 0:
        raise ZTransferError(f"poles {found.tolist()} give no damped pair")
    return float(math.sqrt(product) / total), float(math.sqrt(product) / (2 * math.pi))


def figures(counts=None, branches=BRANCHES):
    counts = check_counts(COUNTS if counts is None else counts)
    q, natural = pole_q(counts, branches)
    return {"corner_khz": float(corner_hz(counts, branches) / 1e3),
            "dc_gain_db": dc_gain_db(counts, branches),
            "pole_q": q,
            "natural_khz": natural / 1e3,
            "peak_ratio": peak_ratio(counts, branches),
            "fault_shift_pct": float(fault_shift_pct(counts, branches))}


# ============================================================================
# design limits
# ============================================================================
LIMITS = {
    "peak_ratio":      (None, PEAK_RATIO_MAX),
    "fault_shift_pct": (FAULT_SHIFT_MIN_PCT, None),
    "corner_khz":      (TARGET_HZ / 1e3 * (1 - CORNER_BAND), TARGET_HZ / 1e3 * (1 + CORNER_BAND)),
    "pole_q":          (BUTTERWORTH_Q * (1 - Q_BAND), BUTTERWORTH_Q * (1 + Q_BAND)),
    "dc_gain_db":      (-1e-9, 1e-9),
}


def violations(values):
    """Every figure outside its limit; the fault shift is judged by its size."""
    found = []
    for name, (low, high) in LIMITS.items():
        if name not in values:
            raise ZTransferError(f"figure {name} is missing")
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ZTransferError(f"figure {name}={value!r} is not a finite number")
        judged = abs(value) if name == "fault_shift_pct" else value
        if low is not None and judged < low:
            found.append(f"{name} = {value:.6g} is under {low:.6g}")
        if high is not None and judged > high:
            found.append(f"{name} = {value:.6g} is over {high:.6g}")
    return found


def candidates(values=SEARCH_COUNTS):
    """Even count sets with C1 = C3 that meet every limit, fewest units first.

    Counts are even because CapArray splits each group into point-symmetric halves.
    """
    found = []
    for ca, cb, c1, c2, c4 in itertools.product(values, repeat=5):
        counts = {"CA": ca, "CB": cb, "C1": c1, "C2": c2, "C3": c1, "C4": c4}

        # the pole pair first, because most sets miss the corner or the Q
        try:
            q, natural = pole_q(counts)
        except ZTransferError:
            continue
        if abs(q / BUTTERWORTH_Q - 1) > Q_BAND or abs(natural / TARGET_HZ - 1) > 3 * CORNER_BAND:
            continue
        values_found = figures(counts)
        if not violations(values_found):
            found.append((sum(counts.values()), counts, values_found))
    found.sort(key=lambda item: (item[0], abs(item[2]["corner_khz"] - TARGET_HZ / 1e3)))
    return found


# ============================================================================
# model mistakes
# ============================================================================
def mistakes(branches=BRANCHES):
    """(label, branches) with one sense reversed or one phase swapped."""
    branches = tuple(branches)
    for index, branch in enumerate(branches):
        changes = {"sense reversed": replace(branch, sense=-branch.sense),
                   "sample phase swapped": replace(branch, sample=other(branch.sample)),
                   "transfer phase swapped": replace(branch, transfer=other(branch.transfer))}
        for label, changed in changes.items():
            yield f"{branch.capacitor} {label}", branches[:index] + (changed,) + branches[index + 1:]


def change(counts, branches, reference=BRANCHES):
    """Largest relative change of the corner and the signed DC gain; inf if unstable."""
    if not stable(counts, branches):
        return math.inf
    base_corner, base_gain = corner_hz(counts, reference), dc_gain(counts, reference)
    gain = dc_gain(counts, branches)
    try:
        corner = corner_hz(counts, branches)
    except ZTransferError:
        return math.inf
    return max(abs(corner / base_corner - 1), abs(gain / base_gain - 1))


# ============================================================================
# time-step simulation of the same charge equations
# ============================================================================
def phase_matrices(counts, branches=BRANCHES):
    """Per phase, A x_new = B x_old + c_new vin_new + c_old vin_old, x = (V1, VOUT)."""
    counts = check_counts(counts)
    branches = check_branches(branches)
    nodes = list(INTEGRATORS)
    matrices = {}
    for phase in PHASES:
        a, b = np.zeros((2, 2)), np.zeros((2, 2))
        c_new, c_old = np.zeros(2), np.zeros(2)
        for row, node in enumerate(nodes):
            capacitance = counts[INTEGRATORS[node]]
            a[row, row] += capacitance
            b[row, row] += capacitance
            for branch in branches:
                if branch.integrator != node or branch.transfer != phase:
                    continue
                weight = counts[branch.capacitor] * branch.sense
                # bottom plate now on the source, or on it at the end of the phase before
                if branch.sample == phase:
                    if branch.source == INPUT:
                        c_new[row] -= weight
                    else:
                        a[row, nodes.index(branch.source)] += weight
                else:
                    if branch.source == INPUT:
                        c_old[row] += weight
                    else:
                        b[row, nodes.index(branch.source)] += weight
        matrices[phase] = (a, b, c_new, c_old)
    return matrices


def simulate(counts, vin, branches=BRANCHES):
    """V1 and VOUT at the end of PH2 of each period; vin(t) in units of the period T.

    PH1 of period n ends at (n - 1/2) T and PH2 at n T.
    """
    matrices = phase_matrices(counts, branches)
    state = np.zeros(2)
    previous_input = 0.0
    v1, vout = [], []
    periods = vin.periods
    for n in range(periods):
        for phase, instant in (("PH1", n - 0.5), ("PH2", n)):
            a, b, c_new, c_old = matrices[phase]
            present = vin(instant)
            state = np.linalg.solve(a, b @ state + c_new * present + c_old * previous_input)
            previous_input = present
        v1.append(state[0])
        vout.append(state[1])
    return np.array(v1), np.array(vout)


@dataclass(frozen=True)
class Sine:
    """A unit sine on bin `bin` of a `points` record, after `settle` periods."""

    bin: int
    points: int
    settle: int

    @property
    def periods(self):
        return self.settle + self.points

    @property
    def f_hz(self):
        return self.bin * FS_HZ / self.points

    def __call__(self, instant):
        return math.sin(2 * math.pi * self.bin * instant / self.points)


def measured_response(counts, sine, branches=BRANCHES):
    """Vout/Vin and V1/Vin on the sine's bin, from the settled record."""
    v1, vout = simulate(counts, sine, branches)
    instants = np.arange(sine.settle, sine.periods)
    reference = np.fft.fft([sine(n) for n in instants])[sine.bin]
    return (np.fft.fft(vout[sine.settle:])[sine.bin] / reference,
            np.fft.fft(v1[sine.settle:])[sine.bin] / reference)


@dataclass(frozen=True)
class SwitchedSine:
    """A unit sine on bin `bin` of a `points` record, zero before instant 0 and at `phase` there."""

    bin: int
    points: int
    periods: int
    phase: float = 0.0

    def __call__(self, instant):
        if instant < 0:
            return 0.0
        return math.sin(self.phase + 2 * math.pi * self.bin * instant / self.points)


def settle_readings(bin, points, counts=None, branches=BRANCHES, phases=THD_PHASES, settle_max=THD_SETTLE_MAX):
    """Worst THD reading (dBc) over the start phases of a switched-on sine, for each settle count.

    The filter is linear, so the record of a start phase is the sum of the sine's and
    the cosine's records weighted by the cosine and sine of the phase.
    """
    counts = check_counts(COUNTS if counts is None else counts)
    require_stable(counts, branches)
    periods = settle_max + points
    _, sine = simulate(counts, SwitchedSine(bin, points, periods), branches)
    _, cosine = simulate(counts, SwitchedSine(bin, points, periods, math.pi / 2), branches)
    angles = 2 * np.pi * np.arange(phases) / phases
    readings = []
    for settle in range(settle_max + 1):
        records = (np.outer(np.cos(angles), sine[settle:settle + points])
                   + np.outer(np.sin(angles), cosine[settle:settle + points]))
        readings.append(decibels(float(harmonic_ratio(records, bin).max())))
    return readings


def first_settled(readings, horizon, limit_dbc=THD_SETTLE_DBC):
    """Least settle count whose reading and the next horizon readings are all under the limit."""
    for settle in range(len(readings) - horizon):
        if all(reading < limit_dbc for reading in readings[settle:settle + horizon + 1]):
            return settle
    raise ZTransferError(f"no settle count up to {len(readings) - horizon - 1} keeps the record under "
                         f"{limit_dbc:g} dBc")


def settle_count(bin, points, counts=None, branches=BRANCHES):
    return first_settled(settle_readings(bin, points, counts, branches), points)


def thd_amplitude(bin, points, counts=None, branches=BRANCHES):
    """Differential input peak that gives THD_OUTPUT_VPP at the output."""
    counts = check_counts(COUNTS if counts is None else counts)
    gain = abs(complex(response(counts, bin * FS_HZ / points, branches)))
    return THD_OUTPUT_VPP / 2 / gain


def thd_figures(counts=None, branches=BRANCHES):
    """Amplitude and per record its bin, points and settle count."""
    found = {}
    for name, (bin, points) in THD_RECORDS.items():
        found[name] = {"bin": bin, "points": points, "settle": settle_count(bin, points, counts, branches),
                       "amplitude_v": thd_amplitude(bin, points, counts, branches)}
    tones = {bin * FS_HZ / points for bin, points in THD_RECORDS.values()}
    if len(tones) != 1:
        raise ZTransferError(f"the THD records hold different tones: {sorted(tones)} Hz")
    return found


def impulse_energy(counts, periods=400, branches=BRANCHES):
    """Sum of squares of the output samples for a unit impulse at PH2 of period 0."""

    class Impulse:
        def __init__(self):
            self.periods = periods

        def __call__(self, instant):
            return 1.0 if instant == 0 else 0.0

    _, vout = simulate(counts, Impulse(), branches)
    return float(np.sum(vout ** 2))


# ============================================================================
# kT/C noise and the unit capacitor
# ============================================================================
def noise_gains(counts=None, branches=BRANCHES):
    """Mean |N|^2 over 0 to fs/2 of each branch's noise transfer to Vout."""
    counts = check_counts(COUNTS if counts is None else counts)
    require_stable(counts, branches)
    f = (np.arange(GRID_POINTS) + 0.5) * FS_HZ / 2 / GRID_POINTS
    return {branch.capacitor: float(np.mean(np.abs(response(counts, f, branches, f"N_{branch.capacitor}")) ** 2))
            for branch in branches}


def kt():
    return BOLTZMANN * (NOISE_TEMP_C + 273.15)


def output_noise_uv(unit_f, counts=None, branches=BRANCHES):
    """Differential output kT/C noise, one kT/C sample a period on each switched C of each side."""
    counts = check_counts(COUNTS if counts is None else counts)
    if not unit_f > 0:
        raise ZTransferError(f"unit capacitance {unit_f!r} must be positive")
    gains = noise_gains(counts, branches)
    variance = SIDES * sum(kt() / (counts[name] * unit_f) * gain for name, gain in gains.items())
    return math.sqrt(variance) * 1e6


def unit_side_um(target_f, tech=None):
    """Side on the grid whose cap_cmim unit comes nearest the target."""
    tech = tech or get_tech()
    area, perimeter, shrink = tech.value("cmim_caspec"), tech.value("cmim_cpspec"), tech.value("cmim_lwd")
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * target_f)) / (2 * area) - shrink
    step = GRID_NM / 1000
    near = round(side * 1e6 / step) * step
    return min((near - step, near, near + step), key=lambda s: abs(unit_capacitance(tech, s) - target_f))


def array_groups(counts=None):
    """Two arrays, each holding the ratios of one integrator."""
    counts = check_counts(COUNTS if counts is None else counts)
    odd = [name for name, count in counts.items() if count % 2]
    if odd:
        raise ZTransferError(f"CapArray takes even counts only, {odd} are odd")
    return ((("CA", counts["CA"]), ("C1", counts["C1"]), ("C3", counts["C3"])),
            (("CB", counts["CB"]), ("C2", counts["C2"]), ("C4", counts["C4"])))


def array_area_um2(unit_um, counts=None):
    """Drawn box of each CapArray, dummy ring included, in um2."""
    areas = []
    for groups in array_groups(counts):
        canvas = CapArray(unit=unit_um, groups=groups).layout()
        box = canvas.top.bbox()
        areas.append(box.width() * box.height() * canvas.layout.dbu ** 2)
    return areas


def unit_table(targets_ff=UNIT_TARGETS_FF, counts=None):
    tech = get_tech()
    rows = []
    for target in targets_ff:
        side = unit_side_um(target * 1e-15, tech)
        unit_f = unit_capacitance(tech, side)
        arrays = array_area_um2(side, counts)
        rows.append({"target_ff": target, "side_um": side, "unit_ff": unit_f * 1e15,
                     "noise_uv": output_noise_uv(unit_f, counts), "arrays_um2": sum(arrays),
                     "filter_um2": sum(arrays) + OTAS * OTA_AREA_UM2})
    return rows


def choose_unit(rows, limit_uv=NOISE_LIMIT_UV, share=NOISE_SHARE):
    """Smallest unit whose kT/C noise takes at most the share of the noise power."""
    bound = limit_uv * math.sqrt(share)
    fitting = [row for row in rows if row["noise_uv"] <= bound]
    if not fitting:
        raise ZTransferError(f"no unit keeps kT/C under {bound:.1f} uVrms")
    return min(fitting, key=lambda row: row["unit_ff"])


# ============================================================================
# signal switch on-resistance
# ============================================================================
def switch_cell(w_n):
    return CmosSwitch(w_n=w_n, w_p=2 * w_n)


def level_tag(level):
    return f"{level:g}".replace(".", "p")


def figure_name(w_n, level):
    return f"r_wn{name_tag(w_n)}_{level_tag(level)}"


def switch_header(title, corner=SWITCH_CORNER):
    """Deck lines up to the switches: models, supplies and the phase held closed."""
    return [title,
            f".lib cornerMOSlv.lib {corner['mos']}",
            f".temp {corner['temp']:g}",
            ".include cells.spice",
            f"VDD vdd 0 {corner['vdd']:g}",
            "VSS vss 0 0",
            f"VPH ph 0 {corner['vdd']:g}",
            "VPHB phb 0 0"]


def switch_deck(widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS, corner=SWITCH_CORNER):
    lines = switch_header("signal switch on-resistance", corner)
    prints = []
    for w_n in widths_n:
        cell = switch_cell(w_n)
        for level in levels:
            tag = figure_name(w_n, level)[2:]
            lines.append(f"X{tag} a{tag} b{tag} ph phb vdd vss {cell.name}")
            lines.append(f"VA{tag} a{tag} 0 {level + SWITCH_STEP_V / 2:.6g}")
            lines.append(f"VB{tag} b{tag} 0 {level - SWITCH_STEP_V / 2:.6g}")
            prints.append(f"let {figure_name(w_n, level)} = {SWITCH_STEP_V:g} / i(vb{tag})")
            prints.append(f"print {figure_name(w_n, level)}")
    lines += [".control", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def parse_resistances(output, widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS):
    names = [figure_name(w_n, level) for w_n in widths_n for level in levels]
    values = spicerun.figures(output, names, ZTransferError)
    table = {}
    for w_n in widths_n:
        for level in levels:
            resistance = values[figure_name(w_n, level)]
            if resistance <= 0:
                raise ZTransferError(f"switch Wn {w_n:g} um at {level:g} V: resistance {resistance:g} ohm")
            table[(w_n, level)] = resistance
    return table


def switch_resistances(widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS):
    """{(Wn, level): ohm} at the slow cold crossing, Wp = 2 Wn."""
    cells = "".join(switch_cell(w_n).netlist() for w_n in widths_n)
    result = spicerun.run(switch_deck(widths_n, levels), {"cells.spice": cells}, error=ZTransferError,
                          timeout=SWITCH_TIMEOUT_S, deck_name="switch_resistance.sp", prefix="ztransfer-",
                          strict=True, spiceinit=SPICEINIT)
    return parse_resistances(result.output, widths_n, levels)


def worst_resistance(table, w_n):
    values = [resistance for (width, _), resistance in table.items() if width == w_n]
    if not values:
        raise ZTransferError(f"no resistance measured for Wn {w_n:g} um")
    return max(values)


def time_constant_ns(resistance, capacitance_f):
    return resistance * capacitance_f * 1e9


def switch_widths(table, unit_f, counts=None, branches=BRANCHES, limit_ns=TAU_MAX_NS):
    """Per switched capacitor, the narrowest measured Wn with R C under the limit."""
    counts = check_counts(COUNTS if counts is None else counts)
    widths = sorted({width for width, _ in table})
    chosen = {}
    for branch in branches:
        capacitance = counts[branch.capacitor] * unit_f
        for w_n in widths:
            tau = time_constant_ns(worst_resistance(table, w_n), capacitance)
            if tau < limit_ns:
                chosen[branch.capacitor] = (w_n, tau)
                break
        else:
            raise ZTransferError(f"{branch.capacitor}: no measured width keeps R C under {limit_ns:g} ns")
    return chosen


# ============================================================================
# committed reference
# ============================================================================
def reference_text(counts=None, branches=BRANCHES, thd=None):
    counts = check_counts(COUNTS if counts is None else counts)
    values = figures(counts, branches)
    thd = thd or thd_figures(counts, branches)
    lines = ["# Generated by make reference (python -m matchcells.characterise.ztransfer write); do not edit.",
             "[clock]",
             f"fs_mhz       = {FS_HZ / 1e6:.1f}",
             f'output_phase = "{OUTPUT_PHASE}"',
             "",
             "[counts]"]
    lines += [f"{name:<12} = {counts[name]}" for name in NAMES]
    lines += ["",
              "[response]",
              f"corner_khz   = {values['corner_khz']:.6f}",
              f"dc_gain_db   = {round(values['dc_gain_db'], 6) + 0.0:.6f}"]
    for name, record in thd.items():
        lines += ["",
                  f"[{name}]",
                  f"tone_khz     = {record['bin'] * FS_HZ / record['points'] / 1e3:.4f}",
                  f"bin          = {record['bin']}",
                  f"points       = {record['points']}",
                  f"settle       = {record['settle']}",
                  f"amplitude_v  = {record['amplitude_v']:.6f}",
                  f"output_vpp   = {THD_OUTPUT_VPP:.3f}",
                  f"settle_dbc   = {THD_SETTLE_DBC:.1f}",
                  f"phases       = {THD_PHASES}"]
    return "\n".join(lines) + "\n"


def include_text(counts=None, branches=BRANCHES, thd=None):
    """The THD records as .param lines for the decks."""
    thd = thd or thd_figures(counts, branches)
    lines = ["* Generated by make reference (python -m matchcells.characterise.ztransfer write); do not edit."]
    for name, record in thd.items():
        lines.append(f".param {name}_bin={record['bin']} {name}_points={record['points']} "
                     f"{name}_settle={record['settle']} {name}_amp={record['amplitude_v']:.6f}")
    return "\n".join(lines) + "\n"


def write_reference(path=REFERENCE, include=None):
    """Write the TOML reference and the deck include beside it."""
    path = Path(path)
    include = path.with_suffix(".inc") if include is None else Path(include)
    thd = thd_figures()
    path.write_text(reference_text(thd=thd))
    include.write_text(include_text(thd=thd))
    return path, include


# ============================================================================
# command line
# ============================================================================
def show_model():
    functions = transfer()
    values = figures()
    lines = [f"Vout/Vin = {functions['H']}", f"V1/Vin   = {functions['G']}"]
    lines += [f"{name:<16} = {value:.6f}" for name, value in values.items()]
    for capacitor, gain in noise_gains().items():
        lines.append(f"{'noise_gain_' + capacitor:<16} = {gain:.6f}")
    for name, record in thd_figures().items():
        lines.append(f"{name + '_settle':<16} = {record['settle']}")
        lines.append(f"{name + '_amp_v':<16} = {record['amplitude_v']:.6f}")
    problems = violations(values)
    lines += [f"FAIL {problem}" for problem in problems]
    return lines, not problems


def show_check(bins=(3, 13, 51), points=256, settle=200):
    lines, problems = [], []
    for bin in bins:
        sine = Sine(bin, points, settle)
        for measured, key in zip(measured_response(COUNTS, sine), ("H", "G")):
            ratio = measured / complex(response(COUNTS, sine.f_hz, key=key))
            gain, phase = 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))
            lines.append(f"{key} at {sine.f_hz / 1e3:9.4f} kHz: gain_diff_db = {gain:+.3e} "
                         f"phase_diff_deg = {phase:+.3e}")
            if abs(gain) >= AGREE_DB or abs(phase) >= AGREE_DEG:
                problems.append(f"{key} at {sine.f_hz / 1e3:g} kHz disagrees with the time steps")
    for label, branches in mistakes():
        largest = float(np.abs(poles(COUNTS, branches)).max())
        if stable(COUNTS, branches):
            text = f"dc_gain = {dc_gain(COUNTS, branches):+.4f} corner_khz = {corner_hz(COUNTS, branches) / 1e3:.3f}"
        else:
            text = "unstable"
        moved = change(COUNTS, branches)
        lines.append(f"{label:<26} largest_pole = {largest:.4f} change = {moved:.3g} {text}")
        if moved <= MISTAKE_CHANGE_MIN:
            problems.append(f"{label} changes the response by only {moved:.3g}")
    lines += [f"FAIL {problem}" for problem in problems]
    return lines, not problems


def show_candidates(limit=12):
    lines = []
    for total, counts, values in candidates()[:limit]:
        text = " ".join(f"{name}={counts[name]}" for name in NAMES)
        lines.append(f"{total:3d}  {text}  corner_khz={values['corner_khz']:.3f} q={values['pole_q']:.4f} "
                     f"peak_ratio={values['peak_ratio']:.4f} fault_shift_pct={values['fault_shift_pct']:.3f}")
    return lines, bool(lines)


def show_units():
    rows = unit_table()
    lines = [f"{'target_ff':>9} {'side_um':>8} {'unit_ff':>8} {'noise_uv':>9} {'arrays_um2':>11} {'filter_um2':>11}"]
    for row in rows:
        lines.append(f"{row['target_ff']:>9} {row['side_um']:>8.3f} {row['unit_ff']:>8.2f} {row['noise_uv']:>9.1f} "
                     f"{row['arrays_um2']:>11.0f} {row['filter_um2']:>11.0f}")
    picked = choose_unit(rows)
    lines.append(f"chosen_unit_ff = {picked['unit_ff']:.2f} (side {picked['side_um']:.3f} um)")
    return lines, True


def show_switches():
    table = switch_resistances()
    lines = []
    for (w_n, level), resistance in sorted(table.items()):
        lines.append(f"{figure_name(w_n, level):<14} = {resistance:.1f}")
    unit_f = unit_capacitance(get_tech(), unit_side_um(UNIT_FF * 1e-15))
    for capacitor, (w_n, tau) in switch_widths(table, unit_f).items():
        lines.append(f"{capacitor}: {COUNTS[capacitor]} units, Wn {w_n:g} um Wp {2 * w_n:g} um, "
                     f"tau_ns = {tau:.2f}")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.ztransfer")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the reference file and its deck include beside it")
    write.add_argument("path", nargs="?", default=str(REFERENCE))
    commands.add_parser("show", help="transfer functions and figures of the chosen counts")
    commands.add_parser("check", help="time-step check and model mistakes")
    commands.add_parser("choose", help="count sets that meet every limit")
    commands.add_parser("units", help="kT/C noise and array area against the unit")
    commands.add_parser("switches", help="switch on-resistance at the slow cold crossing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            for path in write_reference(arguments.path):
                print(f"wrote {path}")
            return 0
        show = {"show": show_model, "check": show_check, "choose": show_candidates, "units": show_units,
                "switches": show_switches}[arguments.command]
        lines, passed = show()
    except ZTransferError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
