# ============================================================================
# biquad_noise.py         sampled output noise of the biquad
# ============================================================================
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from matchcells import spicerun
from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_record, biquad_timestep
from matchcells.characterise.benches import ChecksError, bench_param
from matchcells.blocks.biquad import BRANCHES, INTEGRATORS, UNIT_UM, check_counts, read_counts
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import get_tech

ROOT      = Path(__file__).resolve().parents[3]
SUPPLY    = ROOT / "benches" / "biquad_supply.inc"
SPICEINIT = ROOT / "benches" / ".spiceinit"

PHASES = ("PH1", "PH2")
FS_HZ  = biquad_design.FS_HZ

# noise analysis
START_HZ   = 1e3
STOP_HZ    = 1e10
PER_DECADE = 50
TIMEOUT_S  = 300

# network checks
LOW_GAIN_BAND = 0.02
VOCM_BAND_V   = 0.005
VOD_MAX_V     = 0.001
MIN_ROWS      = 10

# bench-only operating point: chokes open at every analysed frequency
CHOKE_H   = 1e12
CMFB_GAIN = 10

GAIN_PERIODS = 400
COLUMNS      = ("frequency", "onoise_spectrum", "inoise_spectrum")

LOCAL_HEADER = """* tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


class NoiseError(ValueError):
    pass


# ============================================================================
# the OTA around each integrator in each phase
# ============================================================================
@dataclass(frozen=True)
class Network:
    """Capacitors a side, in units, on one OTA while one phase is on.

    feedback runs from the output to the summing node, summing from the summing
    node to a driven node, and load from the output to a driven node.
    """

    node: str
    phase: str
    feedback: int
    summing: int
    load: int

    @property
    def ota(self):
        return list(INTEGRATORS).index(self.node) + 1

    @property
    def label(self):
        return f"ota{self.ota}_{self.phase.lower()}"


def networks(counts, branches=BRANCHES):
    counts = check_counts(counts)
    found = []
    for node, integrating in INTEGRATORS.items():
        for phase in PHASES:
            feedback, summing, load = counts[integrating], 0, 0
            for branch in branches:
                units = counts[branch.capacitor]
                if branch.integrator == node and branch.transfer == phase:
                    if branch.sample == phase and branch.source == node:
                        if branch.sense < 0:
                            raise NoiseError(f"{branch.capacitor} feeds {node} back from the other half")
                        feedback += units
                    else:
                        summing += units
                elif branch.source == node and branch.sample == phase:
                    load += units
            found.append(Network(node, phase, feedback, summing, load))
    return found


def clocks(phase):
    """PH1, PH1B, PH2, PH2B of the OTA's own common-mode feedback, frozen in the phase."""
    return ("hi", "0", "0", "hi") if phase == "PH1" else ("0", "hi", "hi", "0")


def network_lines(network, unit_f):
    number = network.ota * 10 + PHASES.index(network.phase) + 1
    summing_p, summing_m, gate = f"s{number}p", f"s{number}m", f"g{number}"
    out_p, out_m = f"o{number}p", f"o{number}m"
    lines = [f"* OTA{network.ota} at the end of {network.phase}",
             f"IB{number} vdd ib{number} {{ibias}}",
             f"X{number} vdd vss {summing_m} {gate} {out_p} {out_m} vcm ib{number} "
             f"{' '.join(clocks(network.phase))} ota",
             f"VN{number} {gate} {summing_p} 0 ac 1"]
    for name, units, first, second in (("CF", network.feedback, out_p, summing_p),
                                       ("CF", network.feedback, out_m, summing_m),
                                       ("CS", network.summing, summing_p, "0"),
                                       ("CS", network.summing, summing_m, "0"),
                                       ("CL", network.load, out_p, "0"),
                                       ("CL", network.load, out_m, "0")):
        if units:
            side = "P" if first.endswith("p") else "M"
            lines.append(f"{name}{number}{side} {first} {second} {units * unit_f:.6e}")
    lines += [f"L{number}P {summing_p} r{number}p {CHOKE_H:g}",
              f"L{number}M {summing_m} r{number}m {CHOKE_H:g}",
              f"E{number}P r{number}p 0 vol='v({out_p}) - vcm + vcmi'",
              f"E{number}M r{number}m 0 vol='v({out_m}) - vcm + vcmi'",
              f"L{number}H x{number}.vcmfb h{number} {CHOKE_H:g}",
              f"E{number}H h{number} 0 vol='v(x{number}.vbn) + {CMFB_GAIN:g}*((v({out_p})+v({out_m}))/2 - vcm)'"]
    return number, lines


def supply_values(path=SUPPLY):
    try:
        return {name: bench_param(path, name) for name in ("vcm", "vcmi", "ibias")}
    except ChecksError as error:
        raise NoiseError(str(error)) from None


def deck_text(header, netlist, found, unit_f, supply=None):
    supply = supply or supply_values()
    lines = ["biquad_noise: sampled OTA noise of each integrator and phase",
             *header.splitlines(),
             f".include {netlist}",
             f".param vcm={supply['vcm']:g} vcmi={supply['vcmi']:g} ibias={supply['ibias']:g}",
             "VSS vss 0 0", "VDD vdd 0 {vdd}", "VHI hi 0 {vdd}", "VCM vcm 0 {vcm}", "VCMI vcmi 0 {vcmi}",
             "",
             "* Each summing node is held at DC by a choke to its output less VCM - VCMI, and",
             "* each CMFB node by a choke to a servo on the output common mode. Chokes and",
             "* controlled sources add no noise, and the chokes are open above 1 Hz.",
             "* VN sits where the OTA's input-referred noise does."]
    numbers = []
    for network in found:
        number, body = network_lines(network, unit_f)
        numbers.append(number)
        lines += [*body, ""]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for number in numbers:
        control += [f"let vocm_{number} = (v(o{number}p) + v(o{number}m)) / 2",
                    f"let vod_{number} = v(o{number}p) - v(o{number}m)",
                    f"print vocm_{number} vod_{number}"]
    for number in numbers:
        control += [f"noise v(s{number}p,s{number}m) vn{number} dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                    "setplot previous",
                    f"wrdata noise_{number}.dat {' '.join(COLUMNS[1:])}",
                    "destroy all"]
    lines += [*control, ".endc", ".end", ""]
    return "\n".join(lines), numbers


# ============================================================================
# spectra
# ============================================================================
def read_spectrum(path):
    """frequency, output and input-referred noise densities of a wrdata file."""
    names, table = biquad_record.read_table(path, NoiseError, "noise file")
    if tuple(names) != COLUMNS:
        raise NoiseError(f"{path}: the header is not {' '.join(COLUMNS)}")
    if len(table) < MIN_ROWS:
        raise NoiseError(f"{path} holds {len(table)} frequencies, fewer than {MIN_ROWS}")
    if np.any(table <= 0):
        raise NoiseError(f"{path} holds a value that is not finite and positive")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not rise from row to row")
    return table[:, 0], table[:, 1], table[:, 2]


def corner_hz(frequency, response):
    """First fall of the closed-loop response 3 dB under its low-frequency value, on log f."""
    if abs(response[0] - 1) > LOW_GAIN_BAND:
        raise NoiseError(f"the summing node follows the noise source by {response[0]:.4f} at "
                         f"{frequency[0]:g} Hz, not 1 within {LOW_GAIN_BAND:g}")
    level = response[0] / math.sqrt(2)
    below = np.nonzero(response < level)[0]
    if not below.size:
        raise NoiseError(f"the closed-loop response never falls 3 dB up to {frequency[-1]:g} Hz")
    high = below[0]
    f0, f1 = math.log(frequency[high - 1]), math.log(frequency[high])
    r0, r1 = response[high - 1], response[high]
    return math.exp(f0 + (level - r0) * (f1 - f0) / (r1 - r0))


def thermal_density(frequency, inoise, low_hz, high_hz):
    """Lowest input-referred density in V^2/Hz between low_hz and high_hz."""
    if not high_hz > low_hz:
        raise NoiseError(f"the closed-loop corner {high_hz / 1e6:.3f} MHz lies under half the clock rate "
                         f"{low_hz / 1e6:.3f} MHz")
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 2:
        raise NoiseError(f"fewer than two analysed frequencies between {low_hz:g} and {high_hz:g} Hz")
    return float(np.min(inoise[band]) ** 2)


@dataclass
class Sampled:
    network: Network
    density: float
    corner_hz: float
    gain: float

    @property
    def bandwidth_hz(self):
        return math.pi / 2 * self.corner_hz

    @property
    def variance(self):
        return self.density * self.bandwidth_hz

    @property
    def output_variance(self):
        return self.variance * self.gain


# The spectrum is not integrated, because above the loop's bandwidth the summing
# node keeps about 0.4 of VN through the OTA's input capacitance up to 10 GHz, a
# path that the switch resistance cuts off in the filter. The flicker part is left
# out; from 1 Hz to fs/2 it adds about 1.3 uVrms at the output, through OTA1.
def sampled(network, frequency, onoise, inoise, gain, fs_hz=FS_HZ):
    """Summing-node sample of variance S (pi/2) f3dB, S the input-referred floor between fs/2 and f3dB."""
    corner = corner_hz(frequency, onoise / inoise)
    return Sampled(network, thermal_density(frequency, inoise, fs_hz / 2, corner), corner, gain)


# ============================================================================
# z-domain gains from a summing node
# ============================================================================
def summing_response(counts, source, start, branches=BRANCHES, periods=GAIN_PERIODS):
    """VOUT at the end of each PH2 for a unit voltage on one summing node at the end of one phase of period 0.

    Every capacitor on the summing node at the end of the phase holds the node's
    voltage, and the integrating capacitor held it at the end of the phase before.
    """
    counts = check_counts(counts)
    nodes = list(INTEGRATORS)
    if source not in nodes or start not in PHASES:
        raise NoiseError(f"no summing node of {source!r} at the end of {start!r}")
    matrices = biquad_timestep.phase_matrices(counts, branches)
    on_node = {(node, phase): counts[INTEGRATORS[node]] + sum(counts[branch.capacitor] for branch in branches
                                                                if branch.integrator == node
                                                                and branch.transfer == phase)
               for node in nodes for phase in PHASES}
    state, before, outputs = np.zeros(2), np.zeros(2), []
    for period in range(periods):
        for phase in PHASES:
            a, b, _, _ = matrices[phase]
            now = np.zeros(2)
            if period == 0 and phase == start:
                now[nodes.index(source)] = 1.0
            right = b @ state
            for row, node in enumerate(nodes):
                right[row] += on_node[(node, phase)] * now[row] - counts[INTEGRATORS[node]] * before[row]
            state, before = np.linalg.solve(a, right), now
        outputs.append(state[nodes.index("VOUT")])
    return np.array(outputs)


def summing_gains(counts, branches=BRANCHES):
    """{(node, phase): sum of squared PH2 output samples} of every summing node and phase end."""
    return {(node, phase): float(np.sum(np.square(summing_response(counts, node, phase, branches))))
            for node in INTEGRATORS for phase in PHASES}


def ktc_uv(unit_f, counts):
    try:
        return biquad_design.output_noise_uv(unit_f, dict(counts))
    except biquad_design.ZTransferError as error:
        raise NoiseError(str(error)) from None


# ============================================================================
# run
# ============================================================================
@dataclass
class Result:
    unit_f: float
    ktc_uv: float
    parts: list
    cpu_s: float

    @property
    def ota_uv(self):
        return math.sqrt(sum(part.output_variance for part in self.parts)) * 1e6

    @property
    def total_uv(self):
        return math.hypot(self.ktc_uv, self.ota_uv)


def check_operating_point(figures, numbers, vcm):
    for number in numbers:
        vocm, vod = figures[f"vocm_{number}"], figures[f"vod_{number}"]
        if abs(vocm - vcm) > VOCM_BAND_V or abs(vod) > VOD_MAX_V:
            raise NoiseError(f"network {number}: outputs at {vocm:.4f} V common mode and {vod * 1e3:.3f} mV apart, "
                             f"not within {VOCM_BAND_V * 1e3:g} mV of {vcm:g} V and {VOD_MAX_V * 1e3:g} mV")


def measure(header, netlist, folder, counts=None, unit_um=UNIT_UM):
    counts = check_counts(read_counts() if counts is None else counts)
    unit_f = unit_capacitance(get_tech(), unit_um)
    supply = supply_values()
    found = networks(counts)
    text, numbers = deck_text(header, netlist, found, unit_f, supply)
    folder = Path(folder)
    (folder / "biquad_noise.sp").write_text(text)
    files = [f"noise_{number}.dat" for number in numbers]
    result = spicerun.run(text, outputs=files, error=NoiseError, timeout=TIMEOUT_S, deck_name="biquad_noise.sp",
                          prefix="biquad_noise-", strict=True, spiceinit=SPICEINIT)
    (folder / "biquad_noise.log").write_text(result.output)
    names = [f"{kind}_{number}" for number in numbers for kind in ("vocm", "vod")]
    check_operating_point(spicerun.figures(result.output, names, NoiseError), numbers, supply["vcm"])

    gains = summing_gains(counts)
    parts = []
    for network, number, file in zip(found, numbers, files):
        path = folder / file
        path.write_text(result.files[file])
        parts.append(sampled(network, *read_spectrum(path), gains[(network.node, network.phase)]))
    return Result(unit_f, ktc_uv(unit_f, counts), parts, result.cpu_s)


def report_lines(result):
    lines = [f"vn_uvrms = {result.total_uv:.6g}",
             f"vn_ktc_uvrms = {result.ktc_uv:.6g}",
             f"vn_ota_uvrms = {result.ota_uv:.6g}",
             f"unit_ff = {result.unit_f * 1e15:.6g}"]
    for part in result.parts:
        label = part.network.label
        lines += [f"en_{label}_nv = {math.sqrt(part.density) * 1e9:.6g}",
                  f"f3db_{label}_mhz = {part.corner_hz / 1e6:.6g}",
                  f"sn_{label}_uvrms = {math.sqrt(part.variance) * 1e6:.6g}",
                  f"gain_{label} = {part.gain:.6g}",
                  f"vn_{label}_uvrms = {math.sqrt(part.output_variance) * 1e6:.6g}"]
    lines.append(f"cpu_s = {result.cpu_s:.2f}")
    return lines


def signoff_inputs():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not set; run with --local outside signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"no file {path}")
    return header.read_text(), netlist, Path(os.environ["SIGNOFF_DIR"])


def local_inputs(folder):
    from matchcells.blocks.biquad import Biquad

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "biquad.spice"
    netlist.write_text(Biquad().netlist())
    return LOCAL_HEADER, netlist.resolve(), folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_noise")
    parser.add_argument("--local", metavar="FOLDER", default=None,
                        help="run at tt on the schematic netlist in FOLDER, outside signoff")
    arguments = parser.parse_args(argv)
    try:
        inputs = local_inputs(arguments.local) if arguments.local else signoff_inputs()
        result = measure(*inputs)
    except (NoiseError, spicerun.SpiceError) as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
