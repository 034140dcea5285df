# ============================================================================
# test_thd.py             THD of sampled records and of ngspice fourier
# ============================================================================
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from matchcells.blocks.biquad_design import COUNTS
from matchcells.characterise import biquad_timestep, thd
from matchcells.characterise.biquad_record import RecordError
from matchcells.characterise.biquad_timestep import SwitchedSine

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 500e-9
STEP = 5e-9
FIRST_EDGE = 125e-9
VDD, VCM = 1.2, 0.6
BIN, POINTS = 1, 64
SETTLE = tomllib.loads(thd.REFERENCE.read_text())["thd"]["settle"]
AMP = 0.4
GRID = 16384


def tone(bin=BIN, points=POINTS, harmonics=None, amplitude=AMP, phase=0.3, count=None):
    """Samples of a sine on bin with {harmonic: dBc} added."""
    n = np.arange(points if count is None else count)
    angle = 2 * np.pi * bin * n / points + phase
    samples = amplitude * np.sin(angle)
    for harmonic, dbc in (harmonics or {}).items():
        samples += amplitude * 10 ** (dbc / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    return samples


# ============================================================================
# synthetic bench runs
# ============================================================================
def clock(time):
    """PH2E: high over the second half of each period, falling at FIRST_EDGE + n PERIOD."""
    since = (time - FIRST_EDGE) % PERIOD
    ramp = 2 * STEP
    fall = np.clip(0.5 - np.minimum(since, PERIOD - since) * np.sign(PERIOD / 2 - since) / ramp, 0, 1)
    rise = np.clip(0.5 + (since - PERIOD / 2) / ramp, 0, 1)
    return VDD * np.where(np.abs(since - PERIOD / 2) < PERIOD / 4, rise, fall)


def bench_data(harmonics=None, bin=BIN, points=POINTS, settle=SETTLE, periods=None, input_bin=None):
    """A record as the THD deck writes it: a continuous input and a held output."""
    periods = settle + points + 1 if periods is None else periods
    time = np.arange(0, (periods + 0.5) * PERIOD, STEP)
    cycle = PERIOD * points / (bin if input_bin is None else input_bin)
    vin = AMP * np.sin(2 * np.pi * time / cycle)
    index = np.clip(np.rint((time - FIRST_EDGE) / PERIOD).astype(int), 0, periods - 1)
    samples = tone(bin, points, harmonics, phase=2 * np.pi * bin * FIRST_EDGE / (PERIOD * points),
                   count=periods)
    vout = samples[index]
    return {"time": time, "v(inp)": VCM + vin / 2, "v(inm)": VCM - vin / 2, "v(outp)": VCM + vout / 2,
            "v(outm)": VCM - vout / 2, "v(xdut.ph2e)": clock(time)}


def fourier_block(magnitudes, tone_hz=BIN / (PERIOD * POINTS), grid=GRID, vector="vheld", thd_pct=None):
    """ngspice fourier output for the magnitudes of harmonics 0, 1, 2 and up."""
    ratio = math.sqrt(sum(m * m for m in magnitudes[2:])) / magnitudes[1]
    thd_pct = ratio * 100 if thd_pct is None else thd_pct
    lines = [f"Fourier analysis for {vector}:",
             f"  No. Harmonics: {len(magnitudes)}, THD: {thd_pct:g} %, Gridsize: {grid}, Interpolation Degree: 1",
             "",
             "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    for i, magnitude in enumerate(magnitudes):
        lines.append(f" {i:<4d}    {i * tone_hz:<11.6g} {magnitude:<11.6g} {0:<11g} "
                     f"{magnitude / magnitudes[1] if i else 0:<11.6g} 0")
    return "\n".join(lines) + "\n\n"


def magnitudes(harmonics, points=POINTS, bin=BIN):
    values = [0.0, AMP] + [1e-12] * (points // (2 * bin) - 1)
    for harmonic, dbc in harmonics.items():
        values[harmonic] = AMP * 10 ** (dbc / 20)
    return values


def params(**changes):
    values = {"bench_period": PERIOD, "bench_settle": SETTLE, "bench_points": POINTS, "bench_bin": BIN,
              "bench_amp": AMP, "bench_vdd": VDD}
    values.update(changes)
    return "".join(f"{name} = {value:g}\n" for name, value in values.items())


def log_text(harmonics, continuous=None, **changes):
    """Fourier blocks of the held and the continuous output, then the printed parameters."""
    continuous = harmonics if continuous is None else continuous
    return (fourier_block(magnitudes(harmonics)) + fourier_block(magnitudes(continuous), vector="vout")
            + params(**changes))


def write_run(folder, data, text):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / thd.DATA).write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(text)


# ============================================================================
# THD of a record
# ============================================================================
def test_known_third_harmonic():
    assert thd.thd_dbc(tone(harmonics={3: -60}), BIN) == pytest.approx(-60, abs=0.5)
    assert thd.harmonic_dbc(tone(harmonics={3: -60}), BIN, 3) == pytest.approx(-60, abs=1e-9)


@pytest.mark.parametrize("second, third", [(-60, -70), (-70, -60)])
def test_unequal_harmonics_in_both_orders(second, third):
    samples = tone(harmonics={2: second, 3: third})
    assert thd.thd_dbc(samples, BIN) == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=1e-9)
    assert thd.harmonic_dbc(samples, BIN, 2) == pytest.approx(second, abs=1e-9)
    assert thd.harmonic_dbc(samples, BIN, 3) == pytest.approx(third, abs=1e-9)


def test_harmonic_at_nyquist_counts_once():
    # a cosine at N/2 has a mean square of its amplitude squared, twice a sine's
    samples = tone(harmonics={2: -60})
    samples += AMP * 1e-3 * np.cos(np.pi * np.arange(POINTS))
    assert thd.thd_dbc(samples, BIN) == pytest.approx(10 * math.log10(3e-6), abs=1e-9)


def test_pure_tone_reads_the_floor():
    assert thd.thd_dbc(tone(), BIN) == thd.FLOOR_DBC or thd.thd_dbc(tone(), BIN) < -250


def test_dc_is_left_out():
    assert thd.thd_dbc(tone(harmonics={3: -60}) + 0.25, BIN) == pytest.approx(-60, abs=1e-9)


def test_harmonic_bins_of_a_bin_two_tone():
    assert thd.harmonic_bins(2, 128) == list(range(4, 65, 2))
    assert thd.harmonic_bins(1, 64) == list(range(2, 33))


def test_long_record_reads_the_same_tone():
    samples = tone(2, 128, {3: -60})
    samples += AMP * 1e-2 * np.sin(2 * np.pi * 3 * np.arange(128) / 128)
    assert thd.thd_dbc(samples, 2) == pytest.approx(-60, abs=1e-9)


def test_fewest_points_just_past():
    thd.check_tone(1, 2 * thd.MIN_HARMONIC)
    with pytest.raises(RecordError, match="harmonics only up to"):
        thd.check_tone(1, 2 * thd.MIN_HARMONIC - 1)
    with pytest.raises(RecordError, match="harmonics only up to"):
        thd.thd_dbc(tone(points=9, harmonics={3: -60}), BIN)


@pytest.mark.parametrize("samples", [[0.1, math.nan] * 32, np.zeros((2, 64))])
def test_garbled_record_fails(samples):
    with pytest.raises(RecordError):
        thd.thd_dbc(samples, BIN)


def test_record_without_tone_fails():
    with pytest.raises(RecordError, match="no tone"):
        thd.thd_dbc(np.sin(2 * np.pi * 3 * np.arange(POINTS) / POINTS), BIN)


# ============================================================================
# the settle count on the z-domain reference
# ============================================================================
def model_record(settle, phase, bin=BIN, points=POINTS):
    _, vout = biquad_timestep.simulate(COUNTS, SwitchedSine(bin, points, settle + points, phase))
    return vout[settle:settle + points]


def test_reference_reads_under_the_limit_after_the_settle():
    for phase in 2 * np.pi * np.arange(64) / 64:
        assert thd.thd_dbc(model_record(SETTLE, phase), BIN) < biquad_timestep.THD_SETTLE_DBC


def test_reference_reads_over_the_limit_after_24_periods():
    readings = [thd.thd_dbc(model_record(24, phase), BIN) for phase in 2 * np.pi * np.arange(64) / 64]
    assert max(readings) > biquad_timestep.THD_SETTLE_DBC


def test_reference_reads_the_deck_phase_under_the_limit():
    phase = 2 * np.pi * BIN * FIRST_EDGE / (PERIOD * POINTS)
    assert thd.thd_dbc(model_record(SETTLE, phase), BIN) < biquad_timestep.THD_SETTLE_DBC


# ============================================================================
# input record
# ============================================================================
def test_coherent_input_passes():
    assert thd.check_input(tone(), BIN) < thd.INPUT_LEAK_DBC


def test_input_off_the_bins_fails():
    samples = AMP * np.sin(2 * np.pi * 1.05 * np.arange(POINTS) / POINTS)
    with pytest.raises(RecordError, match="not coherent"):
        thd.check_input(samples, BIN)


def test_input_on_another_bin_fails():
    with pytest.raises(RecordError, match="input record holds no tone on bin 1, its strongest bin is 2"):
        thd.check_input(tone(2), BIN)


def test_input_leak_just_past():
    limit = thd.INPUT_LEAK_DBC
    thd.check_input(tone(harmonics={5: limit - 0.01}), BIN)
    with pytest.raises(RecordError, match="not coherent"):
        thd.check_input(tone(harmonics={5: limit + 0.01}), BIN)


# ============================================================================
# ngspice fourier output
# ============================================================================
@pytest.mark.parametrize("vector", [thd.HELD, thd.CONTINUOUS])
def test_fourier_of_a_real_run(vector):
    table = thd.fourier_table((CASES / "thd_fourier.txt").read_text(), vector)
    thd.check_fourier(table, 31250.0, BIN, POINTS)
    found = thd.fourier_thd_dbc(table)
    assert found == pytest.approx(20 * math.log10(table["thd_pct"] / 100), abs=1e-3)
    assert len(table["rows"]) == POINTS // 2 + 1


def test_fourier_reads_the_harmonics():
    table = thd.fourier_table(log_text({2: -70, 3: -60}))
    assert thd.fourier_thd_dbc(table) == pytest.approx(10 * math.log10(1.1e-6), abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "no fourier output"),
    (fourier_block(magnitudes({3: -60}), vector="vout"), "no fourier output for vheld"),
    (fourier_block(magnitudes({3: -60})) * 2, "2 fourier blocks"),
    (fourier_block(magnitudes({3: -60})).replace("THD: ", "THD: x"), "unparsed THD in fourier summary"),
    (fourier_block(magnitudes({3: -60})).replace("Gridsize", "Grid"), "unparsed fourier summary"),
    (fourier_block(magnitudes({3: -60})).replace("--------", "========"), "unparsed fourier table heads"),
    (fourier_block(magnitudes({3: -60})).replace(" 7       ", " 8       "), "unparsed fourier row 7"),
    (fourier_block(magnitudes({3: -60})).split(" 20  ")[0], "unparsed fourier row 20"),
    (fourier_block(magnitudes({3: -60})).replace("0.0004 ", "nan    "), "not finite"),
])
def test_garbled_fourier_fails(text, message):
    with pytest.raises(RecordError, match=message):
        thd.fourier_table(text)


def test_fourier_thd_must_match_its_rows():
    text = fourier_block(magnitudes({3: -60}), thd_pct=0.11)
    with pytest.raises(RecordError, match="ngspice prints 0.11 %"):
        thd.fourier_thd_dbc(thd.fourier_table(text))


@pytest.mark.parametrize("grid, passes", [(100 * 64, True), (99 * 64, False), (100 * 64 + 1, False), (200, False)])
def test_fourier_grid_just_past(grid, passes):
    table = thd.fourier_table(fourier_block(magnitudes({3: -60}), grid=grid))
    if passes:
        thd.check_fourier(table, 31250.0, BIN, POINTS)
    else:
        with pytest.raises(RecordError, match="fourier grid"):
            thd.check_fourier(table, 31250.0, BIN, POINTS)


def test_fourier_at_another_frequency_fails():
    table = thd.fourier_table(fourier_block(magnitudes({3: -60}), tone_hz=31300.0))
    with pytest.raises(RecordError, match="fourier runs at 31300 Hz"):
        thd.check_fourier(table, 31250.0, BIN, POINTS)


def test_fourier_with_too_few_harmonics_fails():
    table = thd.fourier_table(fourier_block(magnitudes({3: -60})[:10]))
    with pytest.raises(RecordError, match="fourier gives 10 harmonics, the record covers 33"):
        thd.check_fourier(table, 31250.0, BIN, POINTS)


# ============================================================================
# bench figures and the post command
# ============================================================================
def test_figures_of_a_bench_record():
    found = thd.figures(bench_data({3: -60, 2: -75}), log_text({3: -61, 2: -76}, {3: -50}))
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(10 ** -6 + 10 ** -7.5), abs=1e-6)
    assert found["thd_fourier_dbc"] == pytest.approx(10 * math.log10(10 ** -6.1 + 10 ** -7.6), abs=1e-3)
    assert found["thd_continuous_dbc"] == pytest.approx(-50, abs=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-60, abs=1e-6)
    assert found["hd2_dbc"] == pytest.approx(-75, abs=1e-6)
    assert found["vout_vpp"] == pytest.approx(2 * AMP, rel=1e-9, abs=0)
    assert found["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["periods"] == SETTLE + POINTS


def test_post_reads_a_run_folder(tmp_path):
    write_run(tmp_path, bench_data({3: -60}), log_text({3: -60}))
    found = thd.post(tmp_path)
    assert found["thd_dbc"] == pytest.approx(-60, abs=1e-6)
    assert thd.main(["post", "--folder", str(tmp_path)]) == 0


def test_input_tone_off_the_record_fails():
    with pytest.raises(RecordError, match="not coherent"):
        thd.figures(bench_data({3: -60}, input_bin=1.02), log_text({3: -60}))


def test_too_few_samples_fails():
    data = bench_data({3: -60}, periods=SETTLE + POINTS - 2)
    with pytest.raises(RecordError, match=f"{SETTLE + POINTS - 1} sampling edges, the record needs {SETTLE} "
                                          f"to settle and {POINTS} to read"):
        thd.figures(data, log_text({3: -60}))


def test_settle_under_the_reference_fails():
    data = bench_data({3: -60}, settle=SETTLE - 1)
    with pytest.raises(RecordError, match=f"needs {SETTLE}"):
        thd.figures(data, log_text({3: -60}, bench_settle=SETTLE - 1))


def test_record_without_a_derived_settle_fails():
    with pytest.raises(RecordError, match="no settle count for bin 1 of a 32-point record"):
        thd.figures(bench_data({3: -60}, points=32), log_text({3: -60}, bench_points=32))


@pytest.mark.parametrize("text, message", [
    (params(), "no fourier output for vheld"),
    (fourier_block(magnitudes({3: -60})) + params(), "no fourier output for vout"),
    (fourier_block(magnitudes({3: -60})), "bench_period"),
    (log_text({3: -60}, bench_bin=1.5), "bench_bin=1.5 is not a whole number"),
    (log_text({3: -60}) + "Error: timestep too small\n", "ngspice reported"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(RecordError, match=message):
        thd.figures(bench_data({3: -60}), text)


def test_garbled_data_file_fails(tmp_path):
    write_run(tmp_path, bench_data({3: -60}), log_text({3: -60}))
    path = tmp_path / thd.DATA
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="line 101 is not numeric"):
        thd.post(tmp_path)
    assert thd.main(["post", "--folder", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    data = bench_data({3: -60})
    del data["v(xdut.ph2e)"]
    write_run(tmp_path, data, log_text({3: -60}))
    with pytest.raises(RecordError, match="vector v\\(xdut.ph2e\\) is missing"):
        thd.post(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RecordError, match="no ngspice log"):
        thd.post(tmp_path)
    (tmp_path / "run.log").write_text(log_text({3: -60}))
    with pytest.raises(RecordError, match="no data file"):
        thd.post(tmp_path)


def test_post_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main(["post"]) == 1


# ============================================================================
# decks
# ============================================================================
@pytest.mark.parametrize("name, record", [("short", "thd"), ("long", "thd_long")])
def test_decks_read_their_record(name, record):
    text = (thd.BENCHES / thd.DECKS[name]).read_text()
    assert text.splitlines()[0].startswith(f"{thd.DECKS[name][:-3]}: ")
    assert ".include biquad_reference.inc" in text
    for key in ("bin", "points", "settle", "amp"):
        assert f"bench_{key}={{{record}_{key}}}" in text
    assert f"set fourgridsize = {GRID}" in text
    assert "fourier $&fundamental vheld" in text
    assert "fourier $&fundamental vout" in text


def test_direct_deck_puts_models_after_the_title():
    lines = thd.deck_text("short").splitlines()
    assert lines[0].startswith("biquad_thd: ")
    assert lines[1:4] == [*thd.CORNER, ".include biquad.spice"]
