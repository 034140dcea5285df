# ============================================================================
# biquad_design.py        z-domain design model of the SC biquad
# ============================================================================
import itertools
import math
from dataclasses import replace
from functools import lru_cache

import numpy as np
import sympy

from matchcells.blocks.biquad import BRANCHES, INPUT, INTEGRATORS
from matchcells.cell import check_integer
from matchcells.primitives import CapArray
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import GRID_NM, get_tech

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

# model mistakes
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
