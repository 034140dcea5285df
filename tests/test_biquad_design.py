# ============================================================================
# test_biquad_design.py   z-domain biquad model, counts and unit choice
# ============================================================================
import math
from dataclasses import replace

import numpy as np
import pytest
import sympy

from matchcells.blocks import biquad_design
from matchcells.blocks.biquad_design import (BRANCHES, COUNTS, LIMITS, ZTransferError, check_branches, check_counts,
                                             figures, violations)
from matchcells.primitives import CapArray
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import GRID_NM, get_tech


@pytest.fixture(scope="module")
def chosen():
    return figures(COUNTS)


def passing_figures():
    return {"peak_ratio": 1.0, "fault_shift_pct": 5.0, "corner_khz": 100.0, "pole_q": biquad_design.BUTTERWORTH_Q,
            "dc_gain_db": 0.0}


# derivation against hand algebra
def test_transfer_matches_hand_form():
    ca, cb, c1, c2, c3, c4 = (biquad_design.COUNT_SYMBOLS[name] for name in biquad_design.NAMES)
    z = biquad_design.R ** 2
    denominator = ca * (cb + c4) * z ** 2 + (c2 * c3 - ca * (cb + c4) - ca * cb) * z + ca * cb
    derived = biquad_design.derive()
    assert sympy.simplify(derived["H"] - c1 * c2 * z / denominator) == 0
    assert sympy.simplify(derived["G"] + c1 * ((cb + c4) * z - cb) / denominator) == 0


def test_transfer_in_z_of_chosen_counts():
    functions = biquad_design.transfer()
    z = biquad_design.Z
    assert sympy.simplify(functions["H"] - 2 * z / (24 * z ** 2 - 37 * z + 15)) == 0
    assert functions["H"].free_symbols == {z}


def test_output_read_at_end_of_ph2():
    assert biquad_design.OUTPUT_PHASE == "PH2"


def test_input_noise_takes_the_signal_path():
    f = np.linspace(0, biquad_design.FS_HZ / 2, 101)
    signal = np.abs(biquad_design.response(COUNTS, f))
    noise = np.abs(biquad_design.response(COUNTS, f, key="N_C1"))
    assert np.allclose(noise, signal, rtol=1e-12, atol=0)


# chosen counts
def test_dynamic_range(chosen):
    assert chosen["peak_ratio"] <= biquad_design.PEAK_RATIO_MAX


def test_fault_margin(chosen):
    assert abs(chosen["fault_shift_pct"]) >= biquad_design.FAULT_SHIFT_MIN_PCT


def test_every_limit_holds(chosen):
    assert violations(chosen) == []


def test_dc_gain_is_unity():
    assert biquad_design.dc_gain(COUNTS) == pytest.approx(1.0, rel=0, abs=1e-12)


def test_one_side_moves_the_corner_less_than_both():
    both = dict(COUNTS, CA=COUNTS["CA"] - 1)
    whole = (biquad_design.corner_hz(both) / biquad_design.corner_hz(COUNTS) - 1) * 100
    one = biquad_design.fault_shift_pct(COUNTS)
    assert 0 < one < whole


def test_counts_are_the_first_candidate():
    found = biquad_design.candidates()
    assert found[0][1] == COUNTS
    assert all(total >= sum(COUNTS.values()) for total, _, _ in found)


def test_counts_fit_cap_arrays():
    for groups in biquad_design.array_groups():
        CapArray(unit=8.5, groups=groups)


def test_odd_counts_do_not_fit_cap_arrays():
    with pytest.raises(ZTransferError, match="even"):
        biquad_design.array_groups(dict(COUNTS, CA=11))


# limits just past
@pytest.mark.parametrize("name", list(LIMITS))
def test_limits_at_bound_pass(name):
    low, high = LIMITS[name]
    for bound in (low, high):
        if bound is not None:
            assert violations(dict(passing_figures(), **{name: bound})) == []


@pytest.mark.parametrize("name", list(LIMITS))
def test_limits_just_past_fail(name):
    low, high = LIMITS[name]
    step = 1e-6 if name != "dc_gain_db" else 1e-10
    if low is not None:
        assert violations(dict(passing_figures(), **{name: low - step}))
    if high is not None:
        assert violations(dict(passing_figures(), **{name: high + step}))


def test_peak_ratio_just_past():
    assert violations(dict(passing_figures(), peak_ratio=1.05)) == []
    assert violations(dict(passing_figures(), peak_ratio=1.0501))


def test_fault_shift_just_past_either_sign():
    for value in (4.0, -4.0):
        assert violations(dict(passing_figures(), fault_shift_pct=value)) == []
    for value in (3.999, -3.999):
        assert violations(dict(passing_figures(), fault_shift_pct=value))


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.0", None])
def test_garbled_figure_fails(value):
    with pytest.raises(ZTransferError):
        violations(dict(passing_figures(), peak_ratio=value))


def test_missing_figure_fails():
    values = passing_figures()
    del values["fault_shift_pct"]
    with pytest.raises(ZTransferError, match="fault_shift_pct"):
        violations(values)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_greatest_in_both_orders(values):
    assert biquad_design.greatest(values) == 2.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_greatest_of_nothing_fails(values):
    with pytest.raises(ZTransferError):
        biquad_design.greatest(values)


# corner search
def test_corner_of_first_order():
    corner = biquad_design.corner_of(lambda f: 1 / np.sqrt(1 + (np.asarray(f) / 100e3) ** 2))
    assert corner == pytest.approx(100e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("dips", [[(60e3, 70e3), (150e3, 160e3)], [(150e3, 160e3), (60e3, 70e3)]])
def test_corner_takes_the_lowest_crossing(dips):
    def magnitude(f):
        f = np.asarray(f, dtype=float)
        value = np.ones_like(f)
        for low, high in dips:
            value = np.where((f > low) & (f < high), 0.5, value)
        return value

    assert biquad_design.corner_of(magnitude) == pytest.approx(60e3, rel=1e-6, abs=0)


def test_corner_missing_fails():
    with pytest.raises(ZTransferError, match="never falls"):
        biquad_design.corner_of(lambda f: np.ones_like(np.asarray(f, dtype=float)))


def test_corner_without_dc_fails():
    with pytest.raises(ZTransferError, match="DC magnitude"):
        biquad_design.corner_of(lambda f: np.asarray(f, dtype=float))


def test_corner_of_garbled_magnitude_fails():
    with pytest.raises(ZTransferError, match="not finite"):
        biquad_design.corner_of(lambda f: np.where(np.asarray(f) > 50e3, math.nan, 1.0))


def test_unstable_model_has_no_corner():
    unstable = next(branches for label, branches in biquad_design.mistakes() if label == "C3 sense reversed")
    with pytest.raises(ZTransferError, match="unstable"):
        biquad_design.corner_hz(COUNTS, unstable)


# model mistakes
def test_mistakes_cover_every_branch():
    labels = [label for label, _ in biquad_design.mistakes()]
    assert len(labels) == 3 * len(BRANCHES)
    assert all(branches != BRANCHES for _, branches in biquad_design.mistakes())


def test_unchanged_model_shows_no_change():
    assert biquad_design.change(COUNTS, BRANCHES) == 0


@pytest.mark.parametrize("label,branches", list(biquad_design.mistakes()),
                         ids=[label for label, _ in biquad_design.mistakes()])
def test_mistake_changes_response(label, branches):
    assert biquad_design.change(COUNTS, branches) > biquad_design.MISTAKE_CHANGE_MIN


# bad input
@pytest.mark.parametrize("change,message", [
    ({"CA": 0}, "under its minimum"),
    ({"CB": -2}, "under its minimum"),
    ({"C1": 2.0}, "not an integer"),
    ({"C2": "8"}, "not an integer"),
    ({"C3": True}, "not an integer"),
    ({"C4": 401}, "over its maximum"),
    ({"CX": 2}, "unknown capacitor"),
])
def test_bad_counts_fail(change, message):
    with pytest.raises(ZTransferError, match=message):
        figures(dict(COUNTS, **change))


def test_missing_count_fails():
    counts = dict(COUNTS)
    del counts["C4"]
    with pytest.raises(ZTransferError, match="missing.*C4"):
        biquad_design.transfer(counts)


def test_counts_must_be_a_dict():
    with pytest.raises(ZTransferError):
        check_counts([12, 10, 2, 8, 2, 6])


@pytest.mark.parametrize("change", [{"sense": 0}, {"sample": "PH3"}, {"integrator": "VIN"}, {"source": "V2"},
                                    {"capacitor": "CA"}])
def test_bad_branch_fails(change):
    with pytest.raises(ZTransferError):
        check_branches((replace(BRANCHES[0], **change),) + BRANCHES[1:])


def test_repeated_branch_fails():
    with pytest.raises(ZTransferError, match="twice"):
        check_branches(BRANCHES + (BRANCHES[0],))


# noise and unit
def test_noise_scales_with_unit():
    large, small = biquad_design.output_noise_uv(200e-15), biquad_design.output_noise_uv(100e-15)
    assert large == pytest.approx(small / math.sqrt(2), rel=1e-12, abs=0)


@pytest.mark.parametrize("unit", [0, -1e-15, math.nan])
def test_bad_unit_fails(unit):
    with pytest.raises(ZTransferError):
        biquad_design.output_noise_uv(unit)


def test_unit_side_meets_target():
    tech = get_tech()
    side = biquad_design.unit_side_um(110e-15, tech)
    step = GRID_NM / 1000
    error = abs(unit_capacitance(tech, side) - 110e-15)
    for neighbour in (side - step, side + step):
        assert error <= abs(unit_capacitance(tech, neighbour) - 110e-15)


def test_chosen_unit():
    picked = biquad_design.choose_unit(biquad_design.unit_table())
    assert round(picked["unit_ff"]) == biquad_design.UNIT_FF
    assert picked["side_um"] == pytest.approx(8.5, rel=0, abs=1e-9)
    assert picked["filter_um2"] > biquad_design.AREA_LIMIT_UM2


def bound():
    return biquad_design.NOISE_LIMIT_UV * math.sqrt(biquad_design.NOISE_SHARE)


def test_unit_at_noise_bound_passes():
    rows = [{"unit_ff": 100.0, "noise_uv": bound()}]
    assert biquad_design.choose_unit(rows) is rows[0]


def test_unit_just_past_noise_bound_fails():
    with pytest.raises(ZTransferError, match="no unit"):
        biquad_design.choose_unit([{"unit_ff": 100.0, "noise_uv": bound() + 1e-6}])


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_fitting_unit_in_both_orders(order):
    rows = [{"unit_ff": 90.0, "noise_uv": bound() - 1}, {"unit_ff": 120.0, "noise_uv": bound() - 5}][::order]
    assert biquad_design.choose_unit(rows)["unit_ff"] == 90.0
