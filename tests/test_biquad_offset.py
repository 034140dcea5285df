# ============================================================================
# test_biquad_offset.py   settle count and offset figures at zero input
# ============================================================================
import math

import numpy as np
import pytest

from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_offset
from matchcells.characterise.benches import bench_param
from matchcells.characterise.biquad_record import RecordError

PERIOD     = 500e-9
STEP       = 1e-9
FIRST_EDGE = 127.5e-9
VDD, VCM, VCMI = 1.2, 0.6, 0.3
SETTLE     = 47

# settled values of the synthetic record
VOD, V1D   = -80e-6, 200e-6
VOCM, V1CM = 0.6004, 0.5997
S1CM, S2CM = 0.3021, 0.2990
S1_PH1     = 1e-3


def params(settle=SETTLE):
    return {"bench_period": PERIOD, "bench_settle": float(settle), "bench_vcm": VCM, "bench_vcmi": VCMI,
            "bench_vdd": VDD}


def synthetic(settle=SETTLE, start=30e-3, ratio=0.8):
    """A record with a PH2 end at FIRST_EDGE + n PERIOD and a PH1 end half a period later.

    Every value steps a quarter period after each PH2 end and departs from its
    settled value by start times ratio to the number of the next PH2 end. S1
    reads S1_PH1 higher over the middle half of each period, which holds the PH1 end.
    """
    time = np.arange(0, (settle + 1) * PERIOD, STEP)
    since = (time - FIRST_EDGE) % PERIOD
    ph2e = np.where(since > PERIOD / 2, VDD, 0.0)
    ph1e = np.where(since < PERIOD / 2, VDD, 0.0)
    ph1e[time < FIRST_EDGE] = 0.0
    following = np.ceil((time - FIRST_EDGE - PERIOD / 4) / PERIOD).clip(0)
    departure = start * ratio ** following
    middle = np.where((since > PERIOD / 4) & (since < 3 * PERIOD / 4) & (time > FIRST_EDGE), S1_PH1, 0.0)
    data = {"time": time, "v(xdut.ph1e)": ph1e, "v(xdut.ph2e)": ph2e}
    for name, mean, half in (("outp", VOCM, VOD / 2), ("xdut.v1p", V1CM, V1D / 2),
                             ("xdut.s1p", S1CM, 0.0), ("xdut.s2p", S2CM, 0.0)):
        extra = middle if name == "xdut.s1p" else 0.0
        data[f"v({name})"] = mean + half + departure + extra
        data[f"v({name[:-1]}m)"] = mean - half + departure + extra
    return data


def write(folder, data, settle=SETTLE):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / biquad_offset.DATA).write_text("\n".join(lines) + "\n")
    log = [f"{name} = {value:.9e}" for name, value in params(settle).items()]
    (folder / "run.log").write_text("\n".join(log) + "\n")


# ============================================================================
# settle count
# ============================================================================
def test_settle_count_of_the_committed_counts():
    # poles of 2z / (24z^2 - 37z + 15) have |p|^2 = 15/24
    tau = -1 / math.log(math.sqrt(15 / 24))
    assert biquad_offset.settle_periods() == math.ceil(tau * math.log(50e-3 / 1e-6)) == 47


def test_settle_count_follows_the_start_error():
    tau = -1 / math.log(math.sqrt(15 / 24))
    assert biquad_offset.settle_periods(start=5e-3) == math.ceil(tau * math.log(5e3)) == 37


def test_summing_node_pole_sets_the_count_when_slowest():
    counts = dict(biquad_design.COUNTS, CA=16)
    assert biquad_offset.summing_poles(counts)[0] == pytest.approx(0.8, abs=1e-12)
    assert biquad_offset.settle_periods(counts) == math.ceil(math.log(5e4) / -math.log(0.8)) == 49


def test_slowest_in_either_order():
    assert biquad_offset.slowest([0.79, 0.75]) == pytest.approx(0.79, abs=1e-12)
    assert biquad_offset.slowest([0.75, 0.79]) == pytest.approx(0.79, abs=1e-12)


@pytest.mark.parametrize("values", [[], [0.5, 1.0], [1.2]])
def test_no_decaying_pole_fails(values):
    with pytest.raises(RecordError):
        biquad_offset.slowest(values)


@pytest.mark.parametrize("start, resolution", [(1e-6, 1e-6), (50e-3, 0.0), (50e-3, -1e-6)])
def test_bad_resolution_fails(start, resolution):
    with pytest.raises(RecordError):
        biquad_offset.settle_periods(start=start, resolution=resolution)


def test_bench_settles_the_derived_count():
    assert bench_param(biquad_offset.BENCH, "settle") >= biquad_offset.settle_periods()


def test_settle_command_passes_on_the_bench(capsys):
    assert biquad_offset.main(["settle"]) == 0
    assert "settle_periods = 47" in capsys.readouterr().out


# ============================================================================
# figures
# ============================================================================
def test_figures_read_the_settled_record():
    found = biquad_offset.figures(synthetic(), params(), needed=SETTLE)
    assert found["vod_uv"] == pytest.approx(VOD * 1e6, abs=1e-3)
    assert found["v1d_uv"] == pytest.approx(V1D * 1e6, abs=1e-3)
    assert found["vocm_error_mv"] == pytest.approx((VOCM - VCM) * 1e3, abs=1e-3)
    assert found["v1cm_error_mv"] == pytest.approx((V1CM - VCM) * 1e3, abs=1e-3)
    assert found["vcmi1_error_mv"] == pytest.approx((S1CM + S1_PH1 - VCMI) * 1e3, abs=1e-3)
    assert found["vcmi2_error_mv"] == pytest.approx((S2CM - VCMI) * 1e3, abs=1e-3)
    assert found["startup_mv"] == pytest.approx(30.0 * (1 - 0.8 ** SETTLE), abs=1e-6)


def test_kick_at_the_early_phase_fall_is_not_read():
    # a 12 mV differential kick over the 2 ns around each PH2E fall, about as on the extraction
    data = synthetic()
    since = (data["time"] - FIRST_EDGE + 1e-9) % PERIOD
    kick = np.where(since < 2e-9, 6e-3, 0.0)
    data["v(outp)"] = data["v(outp)"] - kick
    data["v(outm)"] = data["v(outm)"] + kick
    found = biquad_offset.figures(data, params(), needed=SETTLE)
    assert found["vod_uv"] == pytest.approx(VOD * 1e6, abs=1e-3)


def test_differential_step_is_not_the_common_one():
    # a departure common to both sides leaves the differential step at zero
    found = biquad_offset.figures(synthetic(), params(), needed=SETTLE)
    assert found["last_step_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("start, fails", [(49.9e-3, False), (50.1e-3, True)])
def test_start_up_bound(start, fails):
    # the first reading departs start from the settled one
    data = synthetic(start=start / (1 - 0.8 ** SETTLE), ratio=0.8)
    if fails:
        with pytest.raises(RecordError, match="departs"):
            biquad_offset.figures(data, params(), needed=SETTLE)
    else:
        biquad_offset.figures(data, params(), needed=SETTLE)


@pytest.mark.parametrize("settle, fails", [(SETTLE - 1, True), (SETTLE, False)])
def test_settle_under_the_derived_count_fails(settle, fails):
    data = synthetic(settle=settle)
    if fails:
        with pytest.raises(RecordError, match="slowest pole"):
            biquad_offset.figures(data, params(settle), needed=SETTLE)
    else:
        biquad_offset.figures(data, params(settle), needed=SETTLE)


def test_short_record_fails():
    data = synthetic(settle=SETTLE - 5)
    with pytest.raises(RecordError, match="sampling edges"):
        biquad_offset.figures(data, params(SETTLE), needed=SETTLE)


def test_post_reads_a_run_folder(tmp_path):
    write(tmp_path, synthetic())
    found = biquad_offset.post(tmp_path)
    assert found["vod_uv"] == pytest.approx(VOD * 1e6, abs=1e-3)


def test_missing_vector_fails(tmp_path):
    data = synthetic()
    del data["v(xdut.s2m)"]
    write(tmp_path, data)
    with pytest.raises(RecordError, match="missing"):
        biquad_offset.post(tmp_path)


def test_garbled_data_fails(tmp_path):
    write(tmp_path, synthetic())
    path = tmp_path / biquad_offset.DATA
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        biquad_offset.post(tmp_path)


def test_missing_log_fails(tmp_path):
    write(tmp_path, synthetic())
    (tmp_path / "run.log").unlink()
    with pytest.raises(RecordError, match="no ngspice log"):
        biquad_offset.post(tmp_path)


def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    assert biquad_offset.main(["post", "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().err
