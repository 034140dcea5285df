# ============================================================================
# test_biquad_response.py sampled records and the response figures
# ============================================================================
import math

import numpy as np
import pytest

from matchcells.characterise import biquad_record as record
from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_response, biquad_timestep
from matchcells.characterise.biquad_record import RecordError

PERIOD = 500e-9
STEP = 5e-9
FIRST_EDGE = 125e-9
SETTLE, POINTS = 32, 64
LONG = 200
VDD, VCM, VCMI = 1.2, 0.6, 0.3
PARAMS = {"bench_period": PERIOD, "bench_settle": LONG, "bench_points": POINTS, "bench_vcm": VCM,
          "bench_vcmi": VCMI, "bench_vdd": VDD}


class Tones:
    """Differential multitone of the response bench, in time and at model instants."""

    def __init__(self, bins=(1, 2, 3, 4, 5, 6), amplitude=0.04, periods=LONG + POINTS + 1, points=POINTS):
        self.bins, self.amplitude, self.periods, self.points = bins, amplitude, periods, points

    def at_time(self, t):
        phase = 2 * np.pi * np.asarray(t) / (PERIOD * self.points)
        return self.amplitude * sum(np.sin(k * phase) for k in self.bins)

    def __call__(self, instant):
        return float(self.at_time(FIRST_EDGE + instant * PERIOD))


def synthetic(counts=None, tones=None, moving=0.0, current=130e-6):
    """A record as the bench writes it, from the z-domain model of the counts.

    Each output holds its sample from half a period before its instant to half a
    period after, and sits `moving` times its step short of it over the last 40 ns
    of PH2 before its instant.
    """
    counts = counts or biquad_design.COUNTS
    tones = tones or Tones()
    v1, vout = biquad_timestep.simulate(counts, tones)
    time = np.arange(0, (tones.periods + 0.5) * PERIOD, STEP)
    index = np.clip(np.rint((time - FIRST_EDGE) / PERIOD).astype(int), 0, tones.periods - 1)
    offset = (time - FIRST_EDGE) / PERIOD - index

    def held(samples):
        steps = np.diff(np.concatenate([[0.0], samples]))
        late = (offset > -40e-9 / PERIOD) & (offset < -1e-9 / PERIOD)
        return samples[index] - np.where(late, moving * steps[index], 0.0)

    ph2e, ph1e = clock(time), clock(time - PERIOD / 2)
    vin, out, first = tones.at_time(time), held(vout), held(v1)
    return {"time": time, "v(inp)": VCM + vin / 2, "v(inm)": VCM - vin / 2, "v(outp)": VCM + out / 2,
            "v(outm)": VCM - out / 2, "v(xdut.v1p)": VCM + first / 2, "v(xdut.v1m)": VCM - first / 2,
            "v(xdut.s1p)": np.full_like(time, VCMI), "v(xdut.s1m)": np.full_like(time, VCMI),
            "v(xdut.s2p)": np.full_like(time, VCMI), "v(xdut.s2m)": np.full_like(time, VCMI),
            "v(xdut.ph1e)": ph1e, "v(xdut.ph2e)": ph2e, "i(vdd)": np.full_like(time, -current)}


def clock(time):
    """High over the second half of each period, falling at FIRST_EDGE + n PERIOD.

    Each edge ramps over two time steps, so the interpolated crossing is exact.
    """
    since = (time - FIRST_EDGE) % PERIOD
    ramp = 2 * STEP
    fall = np.clip(0.5 - np.minimum(since, PERIOD - since) * np.sign(PERIOD / 2 - since) / ramp, 0, 1)
    rise = np.clip(0.5 + (since - PERIOD / 2) / ramp, 0, 1)
    return VDD * np.where(np.abs(since - PERIOD / 2) < PERIOD / 4, rise, fall)


def write_data(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, data, params=PARAMS):
    write_data(folder / biquad_response.DATA, data)
    (folder / "run.log").write_text("".join(f"{name} = {value:g}\n" for name, value in params.items()))


# ============================================================================
# the figures on records of the z-domain model
# ============================================================================
def test_ideal_record_reads_the_reference_corner():
    found = biquad_response.figures(synthetic(), PARAMS)
    assert found["corner_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["f3db_khz"] == pytest.approx(biquad_design.corner_hz(biquad_design.COUNTS) / 1e3, rel=1e-8, abs=0)
    assert found["tones"] == 6


@pytest.mark.parametrize("ca, shift", [(11, 9.285), (13, -8.148)])
def test_other_integrator_reads_the_model_shift(ca, shift):
    found = biquad_response.figures(synthetic(dict(biquad_design.COUNTS, CA=ca)), PARAMS)
    counts = biquad_design.COUNTS
    hand = (biquad_design.corner_hz(dict(counts, CA=ca)) / biquad_design.corner_hz(counts) - 1) * 100
    assert found["corner_error_pct"] == pytest.approx(hand, abs=1e-5)
    assert found["corner_error_pct"] == pytest.approx(shift, abs=0.01)


def test_common_modes_and_current():
    data = synthetic(current=125e-6)
    data["v(outp)"] = data["v(outp)"] + 0.004
    data["v(outm)"] = data["v(outm)"] + 0.002
    data["v(xdut.s2m)"] = data["v(xdut.s2m)"] - 0.010
    found = biquad_response.figures(data, PARAMS)
    assert found["vocm_error_mv"] == pytest.approx(3.0, abs=1e-9)
    assert found["vcmi2_error_mv"] == pytest.approx(-5.0, abs=1e-9)
    assert found["vcmi_error_mv"] == pytest.approx(-5.0, abs=1e-9)
    assert found["vcmi1_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["idd_ua"] == pytest.approx(125.0, rel=1e-9, abs=0)


def test_settling_reads_the_late_move():
    assert biquad_response.figures(synthetic(), PARAMS)["settling_pct"] == pytest.approx(0.0, abs=1e-9)
    found = biquad_response.figures(synthetic(moving=0.002), PARAMS)
    assert found["settling_pct"] == pytest.approx(0.2, rel=1e-6, abs=0)


def test_v1_peak_is_the_first_integrator():
    tones = Tones()
    v1, _ = biquad_timestep.simulate(biquad_design.COUNTS, tones)
    found = biquad_response.figures(synthetic(tones=tones), PARAMS)
    assert found["v1_peak_v"] == pytest.approx(np.abs(v1[LONG:LONG + POINTS]).max(), rel=1e-9, abs=0)


@pytest.mark.parametrize("settle, low, high", [(SETTLE, 0.001, 0.005), (24, 0.01, 0.03)])
def test_start_up_error_after_the_settle(settle, low, high):
    found = biquad_response.figures(synthetic(), dict(PARAMS, bench_settle=settle))
    assert low < abs(found["corner_error_pct"]) < high


# ============================================================================
# records that must fail
# ============================================================================
def test_tone_off_the_record_bins_fails():
    tones = Tones(bins=(1.5, 3))
    with pytest.raises(RecordError, match="not coherent"):
        biquad_response.figures(synthetic(tones=tones), PARAMS)


def test_too_short_a_record_fails():
    with pytest.raises(RecordError, match="the record needs 200 to settle and 66 to read"):
        biquad_response.figures(synthetic(), dict(PARAMS, bench_points=66))


def test_other_clock_fails():
    with pytest.raises(RecordError, match="clocks at 1 MHz"):
        biquad_response.figures(synthetic(), dict(PARAMS, bench_period=1e-6))


def test_fractional_count_fails():
    with pytest.raises(RecordError, match="bench_settle=24.5 is not a whole number"):
        biquad_response.figures(synthetic(), dict(PARAMS, bench_settle=24.5))


def test_stray_tone_below_the_floor_fails():
    tones = Tones(bins=(1, 2, 3, 4, 5, 6))
    data = synthetic(tones=tones)
    stray = 0.003 * np.sin(2 * np.pi * 7.5 * data["time"] / (PERIOD * POINTS))
    data["v(inp)"] = data["v(inp)"] + stray / 2
    data["v(inm)"] = data["v(inm)"] - stray / 2
    with pytest.raises(RecordError, match="not coherent"):
        biquad_response.figures(data, PARAMS)


def test_post_reads_a_run_folder(tmp_path):
    write_run(tmp_path, synthetic())
    assert biquad_response.post(tmp_path)["corner_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_vector_fails(tmp_path):
    data = synthetic()
    del data["v(xdut.ph1e)"]
    write_run(tmp_path, data)
    with pytest.raises(RecordError, match="vector v\\(xdut.ph1e\\) is missing"):
        biquad_response.post(tmp_path)


def test_missing_parameter_fails(tmp_path):
    write_run(tmp_path, synthetic(), {name: value for name, value in PARAMS.items() if name != "bench_vcm"})
    with pytest.raises(RecordError, match="bench_vcm"):
        biquad_response.post(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RecordError, match="no ngspice log"):
        biquad_response.post(tmp_path)
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:g}\n" for name, value in PARAMS.items()))
    with pytest.raises(RecordError, match="no data file"):
        biquad_response.post(tmp_path)


@pytest.mark.parametrize("text, words", [
    ("time v(outp)\n0 0.6\n1e-9 nope\n2e-9 0.6\n", "is not numeric"),
    ("time v(outp)\n0 0.6\n1e-9\n2e-9 0.6\n", "1 values under 2 names"),
    ("time v(outp)\n0 0.6\n0 0.6\n1e-9 0.6\n", "time does not rise"),
    ("time v(outp)\n0 0.6\n1e-9 nan\n2e-9 0.6\n", "not finite"),
    ("v(outp) v(outm)\n0.6 0.6\n0.6 0.6\n0.6 0.6\n", "no time column"),
    ("time v(outp)\n0 0.6\n", "too few"),
])
def test_garbled_data_fails(tmp_path, text, words):
    path = tmp_path / "record.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=words):
        record.read_data(path)


def test_run_folder_needs_the_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RecordError, match="SIGNOFF_DIR is not set"):
        record.run_folder()


def test_command_line_fails_on_a_bad_folder(tmp_path, capsys):
    assert biquad_response.main(["post", "--folder", str(tmp_path)]) == 1
    assert "FAIL no ngspice log" in capsys.readouterr().err


# ============================================================================
# helpers
# ============================================================================
@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 4.0], 4.0),
                                               ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_keeps_the_sign(values, expected):
    assert record.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        record.worst([])


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([1.0, 0.0, 0.0, 1.0, 0.0])
    assert record.crossings(time, wave, 0.5).tolist() == [0.5, 3.5]
    assert record.crossings(time, wave, 0.5, falling=False).tolist() == [2.5]


def test_edges_a_period_apart():
    edges = np.arange(10) * PERIOD
    assert record.record_instants(edges, 2, 5, PERIOD).tolist() == edges[2:7].tolist()
    edges[4] += 0.02 * PERIOD
    with pytest.raises(RecordError, match="not one period"):
        record.record_instants(edges, 2, 5, PERIOD)


def test_fit_needs_two_tones():
    with pytest.raises(RecordError, match="needs at least 2"):
        record.fit_second_order([1j], [0.5])


def test_unstable_fit_fails():
    with pytest.raises(RecordError, match="unstable"):
        biquad_response.corner_hz((1.0, -2.5, 1.5), 2e6)


def test_instant_outside_the_run_fails():
    with pytest.raises(RecordError, match="outside"):
        record.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_fit_is_exact_on_a_known_function():
    fs = 2e6
    coefficients = (0.05, -1.5, 0.6)
    z = np.exp(2j * np.pi * np.array([1, 3, 5]) / 64)
    fit = record.fit_second_order(z, coefficients[0] * z / (z * z + coefficients[1] * z + coefficients[2]))
    assert fit == pytest.approx(coefficients, rel=1e-9, abs=1e-12)
    level = abs(record.fitted_response(coefficients, 0.0, fs)) / math.sqrt(2)
    corner = biquad_response.corner_hz(coefficients, fs)
    assert abs(record.fitted_response(coefficients, corner, fs)) == pytest.approx(level, rel=1e-9, abs=0)
