# ============================================================================
# biquad_offset.py        settled offset of the biquad at zero input
# ============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from matchcells.blocks import biquad_design
from matchcells.blocks.biquad import read_counts
from matchcells.characterise import biquad_record as record
from matchcells.characterise.benches import ChecksError, bench_param
from matchcells.characterise.biquad_record import RecordError

ROOT   = Path(__file__).resolve().parents[3]
BENCH  = ROOT / "benches" / "biquad_offset.sp"
DATA   = "biquad_offset.dat"
PARAMS = ("bench_period", "bench_settle", "bench_vcm", "bench_vcmi", "bench_vdd")

# The settle count takes the start-up departure from START_ERROR_V down to
# RESOLUTION_V. The bound covers the largest departure seen, 35 mV of output
# common mode on the schematic at tt with the default reltol, and the post
# script fails on a record that departs further.
START_ERROR_V = 50e-3
RESOLUTION_V  = 1e-6

# Each reading is the mean over SPAN_S ending LEAD_S before the fall of the early
# phase. On the extraction PH2E takes about 1.4 ns to fall and kicks the
# differential output by about 13 mV on the way, so a reading at the crossing
# lands inside the kick and moves with the time points around it.
LEAD_S        = 5e-9
SPAN_S        = 20e-9
WINDOW_POINTS = 401


# ============================================================================
# settle count
# ============================================================================
def summing_poles(counts):
    """Per-period factor of the common mode of each summing node.

    The OTA does not hold its input common mode. Each transfer shares the
    summing node's charge on its integrating capacitor with the top plates,
    which the other phase returned to VCMI.
    """
    counts = biquad_design.check_counts(counts)
    return [counts["CA"] / (counts["CA"] + counts["C1"] + counts["C3"]),
            counts["CB"] / (counts["CB"] + counts["C2"] + counts["C4"])]


def slowest(magnitudes):
    """The largest pole magnitude; one on or outside the unit circle raises."""
    magnitudes = [float(value) for value in magnitudes]
    if not magnitudes:
        raise RecordError("no poles to take the slowest from")
    largest = max(magnitudes)
    if not 0 <= largest < 1:
        raise RecordError(f"pole magnitude {largest:.6g} does not decay")
    return largest


def settle_periods(counts=None, start=START_ERROR_V, resolution=RESOLUTION_V):
    """Periods after which the slowest pole has taken start down to resolution."""
    counts = biquad_design.check_counts(read_counts() if counts is None else counts)
    if not 0 < resolution < start:
        raise RecordError(f"resolution {resolution!r} must be positive and under the start error {start!r}")
    magnitude = slowest([*np.abs(biquad_design.poles(counts)), *summing_poles(counts)])
    if magnitude == 0:
        return 1
    tau = -1 / math.log(magnitude)
    return math.ceil(tau * math.log(start / resolution) - 1e-9)


# ============================================================================
# record
# ============================================================================
def falling(data, name, vdd):
    return record.crossings(record.vector(data, "time"), record.vector(data, name), vdd / 2, falling=True)


def figures(data, params, needed=None):
    """The offset figures at the PH2 end after the settle count, from the record and the printed parameters.

    The readings are the means over the window before each early-phase fall.
    """
    period, vdd, vcm, vcmi = (params[name] for name in ("bench_period", "bench_vdd", "bench_vcm", "bench_vcmi"))
    settle = record.as_count("bench_settle", params["bench_settle"])
    needed = settle_periods() if needed is None else needed
    if settle < needed:
        raise RecordError(f"the bench settles {settle} periods, the slowest pole needs {needed}")

    # PH2 ends up to the reading, and the PH1 end before it
    ends2 = record.record_instants(falling(data, "v(xdut.ph2e)", vdd), 0, settle + 1, period)
    ends1 = falling(data, "v(xdut.ph1e)", vdd)
    ends1 = ends1[(ends1 < ends2[-1]) & (ends1 > ends2[-1] - period)]
    if len(ends1) != 1:
        raise RecordError(f"{len(ends1)} PH1 ends in the period before the reading, not one")
    time = record.vector(data, "time")
    if min(ends2[0], ends1[0]) - LEAD_S - SPAN_S < time[0]:
        raise RecordError(f"the first phase end at {min(ends2[0], ends1[0]) * 1e9:.2f} ns leaves no window")

    def read(name, instants):
        wave = record.vector(data, name)
        return np.array([np.mean(np.interp(np.linspace(edge - LEAD_S - SPAN_S, edge - LEAD_S, WINDOW_POINTS),
                                           time, wave)) for edge in instants])

    def differential(name, instants):
        return read(f"v({name}p)", instants) - read(f"v({name}m)", instants)

    def common(name, instants):
        return (read(f"v({name}p)", instants) + read(f"v({name}m)", instants)) / 2

    # readings at every PH2 end
    series = {"vod": differential("out", ends2), "v1d": differential("xdut.v1", ends2),
              "vocm": common("out", ends2), "v1cm": common("xdut.v1", ends2),
              "s1cm": common("xdut.s1", ends2), "s2cm": common("xdut.s2", ends2)}

    # start-up departure against the bound that the settle count assumes
    departure = max(float(np.abs(values - values[-1]).max()) for values in series.values())
    if departure > START_ERROR_V:
        raise RecordError(f"the record departs {departure * 1e3:.3f} mV from its settled value, over the "
                          f"{START_ERROR_V * 1e3:g} mV that the settle count assumes")

    return {
        "vod_uv": series["vod"][-1] * 1e6,
        "v1d_uv": series["v1d"][-1] * 1e6,
        "vocm_error_mv": (series["vocm"][-1] - vcm) * 1e3,
        "v1cm_error_mv": (series["v1cm"][-1] - vcm) * 1e3,
        "vcmi1_error_mv": (common("xdut.s1", ends1)[0] - vcmi) * 1e3,
        "vcmi2_error_mv": (series["s2cm"][-1] - vcmi) * 1e3,
        "last_step_uv": max(abs(series[name][-1] - series[name][-2]) for name in ("vod", "v1d")) * 1e6,
        "startup_mv": departure * 1e3,
    }


def post(folder):
    data, params = record.read_run(folder, DATA, PARAMS)
    return figures(data, params)


# ============================================================================
# command line
# ============================================================================
def show_settle(arguments):
    counts = biquad_design.check_counts(read_counts())
    poles = np.abs(biquad_design.poles(counts))
    magnitude = slowest([*poles, *summing_poles(counts)])
    print(f"filter_pole = {poles.max():.6f}")
    for number, value in enumerate(summing_poles(counts), start=1):
        print(f"summing{number}_pole = {value:.6f}")
    print(f"tau_periods = {-1 / math.log(magnitude):.4f}")
    print(f"settle_periods = {settle_periods(counts)}")
    try:
        written = bench_param(BENCH, "settle")
    except ChecksError as error:
        raise RecordError(str(error)) from None
    if written < settle_periods(counts):
        raise RecordError(f"{BENCH.name} settles {written:g} periods, under the {settle_periods(counts)} needed")


def show_post(arguments):
    record.report(post(arguments.folder or record.run_folder()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_offset")
    commands = parser.add_subparsers(dest="command", required=True)
    reading = commands.add_parser("post", help="offset figures of a biquad_offset run folder")
    reading.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    reading.set_defaults(action=show_post)
    settle = commands.add_parser("settle", help="settle count from the slowest pole, against the bench's")
    settle.set_defaults(action=show_settle)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (RecordError, ValueError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
