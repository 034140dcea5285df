# ============================================================================
# test_biquad_timestep.py time steps of the biquad model and THD settling
# ============================================================================
import cmath
import math

import numpy as np
import pytest

from matchcells.blocks import biquad_design
from matchcells.blocks.biquad_design import COUNTS, ZTransferError
from matchcells.characterise import biquad_timestep
from matchcells.characterise.biquad_timestep import Sine, SwitchedSine
from matchcells.characterise.thd import harmonic_ratio

RECORD = 256
SETTLE = 200
BINS = (3, 13, 51)


@pytest.fixture(scope="module")
def thd_records():
    return biquad_timestep.thd_figures()


# second method: one update a phase
@pytest.mark.parametrize("bin", BINS)
def test_time_steps_agree(bin):
    sine = Sine(bin, RECORD, SETTLE)
    for measured, key in zip(biquad_timestep.measured_response(COUNTS, sine), ("H", "G")):
        model = complex(biquad_design.response(COUNTS, sine.f_hz, key=key))
        assert abs(20 * math.log10(abs(measured) / abs(model))) < biquad_timestep.AGREE_DB
        assert abs(math.degrees(cmath.phase(measured / model))) < biquad_timestep.AGREE_DEG


def test_time_steps_see_a_changed_model():
    mistaken = next(branches for label, branches in biquad_design.mistakes() if label == "C1 sample phase swapped")
    sine = Sine(BINS[1], RECORD, SETTLE)
    measured, _ = biquad_timestep.measured_response(COUNTS, sine, mistaken)
    model = complex(biquad_design.response(COUNTS, sine.f_hz))
    assert abs(math.degrees(cmath.phase(measured / model))) > 90


def test_impulse_energy_is_input_noise_gain():
    gains = biquad_design.noise_gains()
    assert biquad_timestep.impulse_energy(COUNTS) == pytest.approx(gains["C1"], rel=1e-6, abs=0)


# THD records and the settle count
def test_thd_amplitude_gives_the_output_swing(thd_records):
    amplitude = thd_records["thd"]["amplitude_v"]
    gain = abs(complex(biquad_design.response(COUNTS, 31.25e3)))
    assert 2 * amplitude * gain == pytest.approx(biquad_timestep.THD_OUTPUT_VPP, rel=1e-12, abs=0)


def test_switched_sine_is_zero_before_its_start():
    sine = SwitchedSine(1, 64, 10, phase=1.0)
    assert sine(-0.5) == 0.0
    assert sine(0) == pytest.approx(math.sin(1.0), rel=1e-15, abs=0)


@pytest.mark.parametrize("bin, points", list(biquad_timestep.THD_RECORDS.values()))
def test_settle_count_is_the_least(bin, points, thd_records):
    readings = biquad_timestep.settle_readings(bin, points)
    settle = biquad_timestep.settle_count(bin, points)
    assert readings[settle - 1] >= biquad_timestep.THD_SETTLE_DBC
    assert max(readings[settle:settle + points + 1]) < biquad_timestep.THD_SETTLE_DBC


def test_settle_readings_take_the_worst_phase():
    readings = biquad_timestep.settle_readings(1, 64, phases=64, settle_max=40)
    _, sine = biquad_timestep.simulate(COUNTS, SwitchedSine(1, 64, 101))
    _, cosine = biquad_timestep.simulate(COUNTS, SwitchedSine(1, 64, 101, math.pi / 2))
    for settle in (24, 37):
        each = [10 * math.log10(harmonic_ratio(math.cos(a) * sine[settle:settle + 64]
                                               + math.sin(a) * cosine[settle:settle + 64], 1))
                for a in 2 * np.pi * np.arange(64) / 64]
        assert readings[settle] == pytest.approx(max(each), abs=1e-9)


def test_first_settled_just_past():
    limit = biquad_timestep.THD_SETTLE_DBC
    assert biquad_timestep.first_settled([-80, limit - 1e-6, limit - 1e-6, limit - 1e-6], 2) == 1
    with pytest.raises(ZTransferError, match="no settle count"):
        biquad_timestep.first_settled([-80, limit, limit - 1e-6, limit - 1e-6], 2)


@pytest.mark.parametrize("readings, settle", [([-80, -95, -85, -95, -95, -95], 3),
                                              ([-80, -85, -95, -95, -95, -95], 2)])
def test_first_settled_waits_out_a_late_rise(readings, settle):
    assert biquad_timestep.first_settled(readings, 2) == settle
