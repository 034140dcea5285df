# ============================================================================
# biquad_response.py      corner and settled figures of biquad_response
# ============================================================================
import argparse
import sys

import numpy as np

from matchcells.characterise import biquad_record as record
from matchcells.blocks import biquad_design
from matchcells.characterise.biquad_record import RecordError
from matchcells.blocks.biquad import REFERENCE, read_reference

DATA      = "biquad_response.dat"
PARAMS    = ("bench_period", "bench_settle", "bench_points", "bench_vcm", "bench_vcmi", "bench_vdd")

# The output moves less in the last 25 ns of PH2 than its remaining error only
# while the settling time constant is under 25 ns / ln 2 = 36 ns, which the OTAs
# meet with room at the biquad's load.
SETTLE_WINDOW_S = 25e-9


def reference_corner_hz(path=REFERENCE):
    try:
        data = read_reference(path)
    except ValueError as error:
        raise RecordError(str(error)) from None
    try:
        return float(data["response"]["corner_khz"]) * 1e3, float(data["clock"]["fs_mhz"]) * 1e6
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path} gives no corner and clock: {error}") from None


def corner_hz(coefficients, fs_hz):
    """First -3 dB crossing below DC of the fitted response, by the reference's own search."""
    record.check_stable(coefficients)
    try:
        return biquad_design.corner_of(lambda f: np.abs(record.fitted_response(coefficients, f, fs_hz)))
    except biquad_design.ZTransferError as error:
        raise RecordError(f"fitted response: {error}") from None


def phase_ends(data, name, vdd, settle, points, period):
    edges = record.crossings(record.vector(data, "time"), record.vector(data, name), vdd / 2, falling=True)
    return record.record_instants(edges, settle, points, period)


def figures(data, params, reference=REFERENCE):
    """The response figures from the record and the printed bench parameters."""
    corner_ref, fs = reference_corner_hz(reference)
    period, vdd = params["bench_period"], params["bench_vdd"]
    settle = record.as_count("bench_settle", params["bench_settle"])
    points = record.as_count("bench_points", params["bench_points"])
    if abs(1 / period - fs) > 1e-6 * fs:
        raise RecordError(f"the bench clocks at {1 / period / 1e6:g} MHz, the reference at {fs / 1e6:g} MHz")
    time = record.vector(data, "time")

    def wave(name):
        return record.vector(data, name)

    def differential(name, instants):
        return record.at(time, wave(f"v({name}p)"), instants) - record.at(time, wave(f"v({name}m)"), instants)

    def common(name, instants):
        return (record.at(time, wave(f"v({name}p)"), instants) + record.at(time, wave(f"v({name}m)"), instants)) / 2

    ends2 = phase_ends(data, "v(xdut.ph2e)", vdd, settle, points, period)
    ends1 = phase_ends(data, "v(xdut.ph1e)", vdd, settle, points, period)

    # transfer on the tone bins
    x = record.spectrum(differential("in", ends2))
    y = record.spectrum(differential("out", ends2))
    bins = record.tone_bins(x)
    record.check_coherent(x, bins)
    z = np.exp(2j * np.pi * np.array(bins) / points)
    fit = record.fit_second_order(z, y[bins] / x[bins])
    corner = corner_hz(fit, fs)

    # settling over the last window of PH2
    moved, steps = [], []
    for name in ("out", "xdut.v1"):
        late = differential(name, ends2)
        early = differential(name, ends2 - SETTLE_WINDOW_S)
        moved.append(np.abs(late - early).max())
        steps.append(np.abs(np.diff(late)).max())
    if not min(steps) > 0:
        raise RecordError("the outputs do not move over the record")

    # common modes at the end of each phase
    both = np.concatenate([ends1, ends2])
    inputs = [common(f"xdut.s{k}", both) - params["bench_vcmi"] for k in (1, 2)]

    # supply current over the record
    span = (time >= ends2[0]) & (time <= ends2[-1])
    current = -np.trapezoid(wave("i(vdd)")[span], time[span]) / (time[span][-1] - time[span][0])

    return {
        "corner_error_pct": (corner / corner_ref - 1) * 100,
        "f3db_khz": corner / 1e3,
        "vocm_error_mv": record.worst(common("out", ends2) - params["bench_vcm"]) * 1e3,
        "v1cm_error_mv": record.worst(common("xdut.v1", ends2) - params["bench_vcm"]) * 1e3,
        "vcmi1_error_mv": record.worst(inputs[0]) * 1e3,
        "vcmi2_error_mv": record.worst(inputs[1]) * 1e3,
        "vcmi_error_mv": record.worst(np.concatenate(inputs)) * 1e3,
        "idd_ua": current * 1e6,
        "v1_peak_v": float(np.abs(np.concatenate([differential("xdut.v1", ends1),
                                                  differential("xdut.v1", ends2)])).max()),
        "settling_pct": max(m / s for m, s in zip(moved, steps)) * 100,
        "tones": float(len(bins)),
    }


def post(folder):
    data, params = record.read_run(folder, DATA, PARAMS)
    return figures(data, params)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_response")
    parser.add_argument("command", choices=["post"])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        found = post(arguments.folder or record.run_folder())
    except RecordError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    record.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
