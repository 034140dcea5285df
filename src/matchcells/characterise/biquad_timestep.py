# ============================================================================
# biquad_timestep.py      time steps of the biquad model and THD settling
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from matchcells.blocks.biquad import BRANCHES, INPUT, INTEGRATORS
from matchcells.blocks.biquad_design import (COUNTS, FS_HZ, PHASES, ZTransferError, check_branches, check_counts,
                                             require_stable, response)
from matchcells.characterise.thd import decibels, harmonic_ratio

# agreement with the model
AGREE_DB  = 0.01
AGREE_DEG = 0.1

# THD records as (bin, points), the long one on the same tone
# The settle count is the least for which the ideal filter's record of a sine
# switched on at rest reads under THD_SETTLE_DBC at every start phase, and keeps
# doing so for a record's length of larger counts.
THD_RECORDS      = {"thd": (1, 64), "thd_long": (2, 128)}
THD_OUTPUT_VPP   = 0.8
THD_SETTLE_DBC   = -90.0
THD_PHASES       = 256
THD_SETTLE_MAX   = 200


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
