# ============================================================================
# biquad_psrr.py          supply rejection of the biquad over mismatch seeds
# ============================================================================
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from matchcells import spicerun
from matchcells.characterise import biquad_record
from matchcells.characterise.benches import ChecksError, bench_lines, set_params

ROOT      = Path(__file__).resolve().parents[3]
BENCH     = ROOT / "benches" / "biquad_psrr.sp"
SPICEINIT = ROOT / "benches" / ".spiceinit"

SEEDS     = (1, 2, 3, 4, 5)
SETTLE    = 24
STEP_V    = 0.02
FILES     = ("psrr_low.dat", "psrr_high.dat")
TIMEOUT_S = 1800

# reading window, ending before the CLK edge that starts the fall of PH2E
LEAD_S = 5e-9
SPAN_S = 20e-9
WINDOW_POINTS = 401

# guards against a run that reads as a high rejection because nothing moved
VDD_TOLERANCE_V = 1e-6
VOD_MAX_V       = 0.05
VOCM_BAND_V     = 0.05

MOS_LINE  = re.compile(r"^(\s*\.lib\s+\S*cornerMOSlv\.lib\s+)(\w+)\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)
ALTER     = re.compile(r"^(\s*alterparam\s+vdd\s*=\s*)(\S+)\s*$", re.IGNORECASE)

LOCAL_HEADER = """* tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""
LOCAL_VDD = 1.2


class PsrrError(ValueError):
    pass


# ============================================================================
# deck
# ============================================================================
def mismatch_header(text, seed):
    """The corner header on the mismatch section of its MOS corner, with the given seed."""
    seed = biquad_record.check_count("seed", seed, 1)
    lines, found = [], 0
    for line in text.splitlines():
        if SEED_LINE.match(line):
            continue
        match = MOS_LINE.match(line)
        if match:
            found += 1
            section = match.group(2)
            if not section.lower().endswith("_mismatch"):
                section += "_mismatch"
            line = match.group(1) + section
        lines.append(line)
    if found != 1:
        raise PsrrError(f"the corner header names cornerMOSlv.lib {found} times, not once")
    return lines + [f".option seed={seed}"]


def supply_levels(lines, vdd):
    """The body lines with the two alterparam levels centred on vdd, and the levels."""
    lines = list(lines)
    places = [index for index, line in enumerate(lines) if ALTER.match(line)]
    if len(places) != 2:
        raise PsrrError(f"the bench sets vdd by alterparam {len(places)} times, not twice")
    try:
        written = [float(ALTER.match(lines[index]).group(2)) for index in places]
    except ValueError:
        raise PsrrError(f"an alterparam level is not a number: {[lines[index] for index in places]}") from None
    step = written[1] - written[0]
    if not math.isclose(step, STEP_V, abs_tol=1e-9):
        raise PsrrError(f"the bench steps vdd by {step:g} V from low to high, not {STEP_V:g} V")
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise PsrrError(f"supply {vdd!r} is not a positive number")
    levels = (vdd - STEP_V / 2, vdd + STEP_V / 2)
    for index, level in zip(places, levels):
        lines[index] = ALTER.match(lines[index]).group(1) + f"{level:.6g}"
    return lines, levels


def deck_text(header, netlist, vdd, seed, settle=SETTLE, bench=BENCH):
    """Title, mismatch header, netlist and the bench body with its levels and settle."""
    if not Path(bench).is_file():
        raise PsrrError(f"no bench {bench}")
    try:
        lines = bench_lines(bench)
        body = set_params(lines[1:], {"settle": settle, "vdd": vdd})
    except ChecksError as error:
        raise PsrrError(str(error)) from None
    body, levels = supply_levels(body, vdd)
    text = "\n".join([lines[0], *mismatch_header(header, seed), f".include {netlist}", *body, ""])
    return text, levels


# ============================================================================
# reading
# ============================================================================
@dataclass
class Level:
    vdd: float
    vod: np.ndarray
    vocm: np.ndarray


def read_level(path, vdd, vcm, settle):
    """Differential and common-mode output at every PH2E fall up to the one after settle periods."""
    data = biquad_record.read_data(path)
    time = data["time"]
    supply = biquad_record.vector(data, "v(vdd)")
    if np.max(np.abs(supply - vdd)) > VDD_TOLERANCE_V:
        raise PsrrError(f"{Path(path).name}: VDD runs from {supply.min():.6f} to {supply.max():.6f} V, "
                        f"not {vdd:.6f} V")
    outp, outm = biquad_record.vector(data, "v(outp)"), biquad_record.vector(data, "v(outm)")
    edges = biquad_record.crossings(time, biquad_record.vector(data, "v(xdut.ph2e)"), vdd / 2)
    if len(edges) < settle + 1:
        raise PsrrError(f"{Path(path).name}: {len(edges)} PH2E falls, the reading needs {settle + 1}")
    edges = edges[:settle + 1]
    if edges[0] - LEAD_S - SPAN_S < time[0]:
        raise PsrrError(f"{Path(path).name}: the first PH2E fall at {edges[0] * 1e9:.2f} ns leaves no window")

    # The mean over a window averages out the alternating ringing that the
    # trapezoidal steps leave on the outputs, about 3 uV from step to step.
    vod, vocm = [], []
    for edge in edges:
        grid = np.linspace(edge - LEAD_S - SPAN_S, edge - LEAD_S, WINDOW_POINTS)
        vod.append(np.mean(np.interp(grid, time, outp - outm)))
        vocm.append(np.mean(np.interp(grid, time, (outp + outm) / 2)))
    level = Level(vdd, np.array(vod), np.array(vocm))
    if abs(level.vod[-1]) > VOD_MAX_V:
        raise PsrrError(f"{Path(path).name}: the output is {level.vod[-1] * 1e3:.3f} mV apart at the reading, "
                        f"more than {VOD_MAX_V * 1e3:g} mV")
    if abs(level.vocm[-1] - vcm) > VOCM_BAND_V:
        raise PsrrError(f"{Path(path).name}: the output common mode is {level.vocm[-1]:.4f} V, more than "
                        f"{VOCM_BAND_V * 1e3:g} mV from {vcm:g} V")
    return level


def rejection_db(low, high, index=-1):
    """20 log10 of the supply step over the change of the differential output at one reading."""
    step = high.vdd - low.vdd
    change = float(high.vod[index] - low.vod[index])
    if not step > 0:
        raise PsrrError(f"levels {low.vdd:g} and {high.vdd:g} V do not rise")
    if change == 0:
        raise PsrrError("the differential output did not change with the supply")
    return 20 * math.log10(step / abs(change))


def lowest(values):
    """The lowest rejection of a {seed: dB} table, and its seed."""
    if not values:
        raise PsrrError("no seed to take the lowest rejection from")
    for seed, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PsrrError(f"seed {seed}: rejection {value!r} is not a finite number")
    seed = min(values, key=lambda key: values[key])
    return values[seed], seed


# ============================================================================
# runs
# ============================================================================
@dataclass
class Sample:
    seed: int
    low: Level
    high: Level
    cpu_s: float

    @property
    def psrr_db(self):
        return rejection_db(self.low, self.high)

    def change_uv(self, index=-1):
        return float((self.high.vod[index] - self.low.vod[index]) * 1e6)


def run_seed(header, netlist, vdd, seed, folder, settle=SETTLE):
    text, levels = deck_text(header, netlist, vdd, seed, settle)
    folder = Path(folder)
    name = f"psrr_seed{seed}"
    (folder / f"{name}.sp").write_text(text)
    result = spicerun.run(text, outputs=FILES, error=PsrrError, timeout=TIMEOUT_S, deck_name=f"{name}.sp",
                          prefix="biquad_psrr-", strict=True, spiceinit=SPICEINIT)
    (folder / f"{name}.log").write_text(result.output)
    vcm = biquad_record.printed(result.output, ["vcm"])["vcm"]
    read = []
    for file, level in zip(FILES, levels):
        path = folder / f"{name}_{file}"
        path.write_text(result.files[file])
        read.append(read_level(path, level, vcm, settle))
    return Sample(seed, *read, result.cpu_s)


def signoff_inputs():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PsrrError(f"{', '.join(missing)} not set; run with --local outside signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise PsrrError(f"no file {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise PsrrError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return header.read_text(), netlist, vdd, Path(os.environ["SIGNOFF_DIR"])


def local_inputs(folder):
    from matchcells.blocks.biquad import Biquad

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "biquad.spice"
    netlist.write_text(Biquad().netlist())
    return LOCAL_HEADER, netlist.resolve(), LOCAL_VDD, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_psrr")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--trace", action="store_true", help="print the rejection at every PH2E fall")
    parser.add_argument("--local", metavar="FOLDER", default=None,
                        help="run at tt on the schematic netlist in FOLDER, outside signoff")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, vdd, folder = local_inputs(arguments.local) if arguments.local else signoff_inputs()
        biquad_record.check_count("settle", arguments.settle, 1)
        if len(set(arguments.seeds)) != len(arguments.seeds):
            raise PsrrError(f"seeds {arguments.seeds} repeat")
        samples = [run_seed(header, netlist, vdd, seed, folder, arguments.settle) for seed in arguments.seeds]
        table = {sample.seed: sample.psrr_db for sample in samples}
        worst, _ = lowest(table)
    except (PsrrError, spicerun.SpiceError, biquad_record.RecordError) as error:
        print(f"FAIL {error}")
        return 1

    for sample in samples:
        if arguments.trace:
            for index in range(len(sample.low.vod)):
                print(f"seed {sample.seed} fall {index}: change {sample.change_uv(index):+.3f} uV")
        print(f"psrr_db_seed{sample.seed} = {sample.psrr_db:.6g}")
        print(f"dvod_uv_seed{sample.seed} = {sample.change_uv():.6g}")
        print(f"vod_mv_seed{sample.seed} = {sample.low.vod[-1] * 1e3:.6g}")
        print(f"cpu_s_seed{sample.seed} = {sample.cpu_s:.1f}")
    print(f"psrr_db = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
