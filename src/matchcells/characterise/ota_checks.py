# ============================================================================
# ota_checks.py           OTA hand checks, loops and command line
# ============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from matchcells.characterise.benches import (BENCHES, CORNERS, VALUES, ChecksError, NetlistFile, bench_param,
                                             each_corner, read_values, simulate)
from matchcells.characterise.capacitance import CORNER as CAP_TYPICAL
from matchcells.characterise.capacitance import CapacitanceError, kit_figures
from matchcells.characterise.floorplan import FloorplanError, flat_devices
from matchcells.characterise.ota_point import OP_DECK, op_table, operating_point
from matchcells.blocks.ota import Ota
from matchcells.tech import MOS_MODELS, get_tech, spice_number

AC_DECK = BENCHES / "ota_ac.sp"
CM_DECK = BENCHES / "ota_cm.sp"
DC_DECK = BENCHES / "ota_dc.sp"
OFFSET_DECK = BENCHES / "ota_offset.sp"
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"

GAIN_BAND_DB = 4.0
SIGMA_BAND = 0.30
UGB_MIN_MHZ = 16.0
PM_MIN_DEG = 55.0

AC_FIGURES = ("vocm_dc", "vcmfb_dc", "a0_db", "ugb_mhz", "pm_deg")
CM_FIGURES = ("cm_before", "cm_final", "cm_peak", "cm_area", "cm_tau")
DC_FIGURES = ("vod1", "vod2", "vid1", "vid2", "vocm", "gain_db")


# ============================================================================
# gain hand calculation
# ============================================================================
def frequency(bench=OP_DECK):
    """Clock frequency from the period parameter of a bench."""
    return 1 / bench_param(bench, "period")


def sampling_capacitance(ota, corner):
    """CS group capacitance of the CMFB array in F and the cap corner it was taken at.

    The worst and best corners give CJ as an expression, which kit_figures does not
    evaluate, so those fall back to the typical figures.
    """
    try:
        figures, used = kit_figures(corner=corner.cap), corner.cap
    except CapacitanceError:
        try:
            figures, used = kit_figures(), CAP_TYPICAL
        except CapacitanceError as error:
            raise ChecksError(str(error)) from None
    array = ota.cmfb_caps
    counts = dict(zip(array.group_names(), array.group_counts()))
    side = array.unit
    return counts["CSP"] * (figures["CJ"] * side * side + figures["CJSW"] * 4 * side), used


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def hand_gain(point, fs=None):
    """Output resistances and gains of the OUTM half; the loaded gain adds 1/(fs*Cs) at the output."""
    rows = point.rows
    gm1 = rows["M1"].gm
    load = rows["ML1C"].gds * rows["ML1"].gds / rows["ML1C"].gm
    boost = 1 + rows["MA1"].gm / (rows["MA1"].gds + load)
    rn = boost * rows["M5"].gm / rows["M5"].gds / (rows["M3"].gds + rows["M1"].gds)
    rp = rows["M7"].gm / rows["M7"].gds / rows["M9"].gds
    rout = parallel(rn, rp)
    fs = fs or frequency()
    cs, cap_corner = sampling_capacitance(point.ota or Ota(), point.corner)
    switched = 1 / (fs * cs)
    return {"boost": boost, "rn": rn, "rp": rp, "rout": rout, "cs": cs, "cap_corner": cap_corner, "fs": fs,
            "r_switched": switched,
            "unloaded_db": 20 * math.log10(gm1 * rout),
            "loaded_db": 20 * math.log10(gm1 * parallel(rout, switched))}


# ============================================================================
# offset hand calculation
# ============================================================================
def mismatch_params(models=None):
    """Threshold mismatch coefficients in V um of the kit's low-voltage devices."""
    path = Path(models or get_tech().models) / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ChecksError(f"cannot read kit mismatch file {path} ({error})") from None
    values = {}
    for kind in MOS_MODELS:
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if match is None:
            raise ChecksError(f"{path}: no sg13g2_lv_{kind}_delvto_mm")
        values[kind] = spice_number(match.group(1))
    return values


def pelgrom(delvto_mm, area_a, area_b=None):
    """Sigma of one device, or of the difference of two, in V; areas in um^2."""
    if area_b is None:
        return delvto_mm / math.sqrt(area_a)
    return delvto_mm * math.sqrt(1 / area_a + 1 / area_b)


def hand_offset(point, coefficients=None):
    """Input-referred offset sigma in V of each mismatched pair and their root sum of squares.

    The cascodes M5 to M8 are left out, because their mismatch reaches the input
    divided by their own intrinsic gain.
    """
    coefficients = coefficients or mismatch_params()
    rows = point.rows
    gm1 = rows["M1"].gm

    def pair(first, second):
        a, b = rows[first].device, rows[second].device
        return pelgrom(coefficients[a.kind], a.area, b.area)

    terms = {"input pair M1/M2": pair("M1", "M2"),
             "folding sources M3/M4": pair("M3", "M4") * rows["M3"].gm / gm1,
             "PMOS sources M9/M10": pair("M9", "M10") * rows["M9"].gm / gm1,
             "boosters MA1/MA2": pair("MA1", "MA2") * rows["M3"].gds / gm1}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# ============================================================================
# sign-off figures and checks
# ============================================================================
def measured_gain(values, corner="tt"):
    found = [value for where, value in values.get("dc_gain", []) if where == corner]
    if len(found) != 1:
        raise ChecksError(f"values.csv holds {len(found)} dc_gain rows at {corner}, not one")
    return found[0]


def monte_carlo_sigma(values):
    """Sigma in mV from the two offset_3sigma rows, mean - 3 sigma and mean + 3 sigma."""
    found = [value for _, value in values.get("offset_3sigma", [])]
    if len(found) != 2:
        raise ChecksError(f"values.csv holds {len(found)} offset_3sigma rows, not two")
    sigma = (max(found) - min(found)) / 6
    if sigma <= 0:
        raise ChecksError(f"offset_3sigma rows {found} give no spread")
    return sigma


@dataclass
class Check:
    name: str
    hand: float
    measured: float
    unit: str
    limit: str
    passed: bool

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name:12} hand {self.hand:9.3f} {self.unit:3} measured {self.measured:9.3f} {self.unit:3} "
                f"({self.limit}) {verdict}")


def gain_check(hand_db, measured_db, band=GAIN_BAND_DB):
    difference = measured_db - hand_db
    return Check("dc_gain", hand_db, measured_db, "dB", f"difference {difference:+.2f} dB, band {band:g} dB",
                 abs(difference) <= band)


def sigma_check(hand_mv, monte_carlo_mv, band=SIGMA_BAND):
    error = hand_mv / monte_carlo_mv - 1
    return Check("offset_sigma", hand_mv, monte_carlo_mv, "mV",
                 f"hand {100 * error:+.1f} % of the Monte Carlo, band {100 * band:g} %",
                 abs(hand_mv - monte_carlo_mv) <= band * monte_carlo_mv)


def measured_figures(values_path, corner="tt"):
    """dc_gain in dB at the corner and Monte Carlo offset sigma in mV from a sign-off values.csv."""
    values = read_values(values_path)
    return measured_gain(values, corner), monte_carlo_sigma(values)


def checks_against(point, gain_db, sigma_mv):
    """Gain and offset checks of an operating point against measured figures."""
    gain = gain_check(hand_gain(point)["unloaded_db"], gain_db)
    sigma = sigma_check(1e3 * hand_offset(point)["total"], sigma_mv)
    return [gain, sigma]


def hand_checks(point, values_path):
    """Gain and offset checks of a tt operating point against a sign-off values.csv."""
    return checks_against(point, *measured_figures(values_path, point.corner.name))


# ============================================================================
# open loop and common-mode loop
# ============================================================================
def open_loop(corner, ota=None, periods=None, netlist=None):
    """a0, UGB and PM at the operating point of an ota_op run at the same corner.

    netlist, an OTA read from a file (an extraction), takes the place of ota in
    the AC run only, at the operating point of ota.
    """
    ota = ota or Ota()
    point = operating_point(corner, ota, periods)
    params = {"vcmfb": point.nodes["vcmfb"], "vocm": point.nodes["vocm"]}
    run = simulate(AC_DECK, corner, AC_FIGURES, netlist or ota, params)
    return {**run.figures, "op_cpu_s": point.cpu_s, "cpu_s": run.cpu_s,
            "passed": run.figures["ugb_mhz"] >= UGB_MIN_MHZ and run.figures["pm_deg"] >= PM_MIN_DEG}


def damping(overshoot):
    """zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2); a response without overshoot gives 1, a bound."""
    if overshoot <= 0:
        return 1.0
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin(zeta):
    """PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) of the loop w^2 / (s (s + 2 zeta w))."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def common_mode_loop(corner, ota=None, periods=None):
    ota = ota or Ota()
    run = simulate(CM_DECK, corner, CM_FIGURES, ota, {"settle": periods} if periods else {})
    figures = run.figures
    step = figures["cm_final"] - figures["cm_before"]
    if step <= 0:
        raise ChecksError(f"ota_cm at {corner.name}: the common mode moved {step * 1e3:+.3f} mV on a "
                          f"positive current step")

    # the peak is a sampled point and the final value an interpolated one, so a
    # monotonic response can show a peak a few microvolts under the final value
    overshoot = max(0.0, (figures["cm_peak"] - figures["cm_final"]) / step)
    zeta = damping(overshoot)
    return {"cm_step_mv": step * 1e3, "cm_overshoot_pct": 100 * overshoot, "cm_zeta": zeta,
            "cm_pm_deg": phase_margin(zeta), "cm_pm_bound": overshoot == 0, "cm_tau_ns": figures["cm_tau"] * 1e9,
            "vocm": figures["cm_before"], "cpu_s": run.cpu_s}


def dc_gain(corner, ota=None):
    run = simulate(DC_DECK, corner, DC_FIGURES, ota)
    return {**run.figures, "cpu_s": run.cpu_s}


def sample_cost(ota=None, seed=1):
    """Offset and CPU seconds of one ota_offset run on the kit's tt mismatch models."""
    corner = CORNERS["tt"]
    corner = replace(corner, name=f"tt_seed{seed}", mos=f"{corner.mos}_mismatch")
    run = simulate(OFFSET_DECK, corner, ("vos_mv",), ota, extra=(f".option seed={seed}",))
    return {"vos_mv": run.figures["vos_mv"], "cpu_s": run.cpu_s}


# ============================================================================
# command line
# ============================================================================
def corner_names(choice):
    return list(CORNERS) if choice == "all" else [choice]


def show_op(arguments):
    points = each_corner(lambda corner: operating_point(corner, periods=arguments.periods),
                         corner_names(arguments.corner))
    for point in points:
        print("\n".join(op_table(point)))
        gain = hand_gain(point)
        print(f"hand gain {gain['unloaded_db']:.2f} dB unloaded, {gain['loaded_db']:.2f} dB with 1/(fs*Cs) = "
              f"{gain['r_switched'] / 1e6:.1f} MOhm ({gain['cap_corner']}), Rn {gain['rn'] / 1e6:.1f} MOhm, "
              f"Rp {gain['rp'] / 1e6:.1f} MOhm")
        print()
    return 0


def show_hand(arguments):
    # The values file is read before the op run, because a bad file would
    # otherwise be found only after the simulation.
    corner = CORNERS["tt"]
    measured = measured_figures(arguments.values, corner.name)

    point = operating_point(corner, periods=arguments.periods)
    gain = hand_gain(point)
    offset = hand_offset(point)
    print(f"hand gain at tt: {gain['unloaded_db']:.2f} dB unloaded, {gain['loaded_db']:.2f} dB loaded by "
          f"1/(fs*Cs) with Cs {gain['cs'] * 1e15:.2f} fF ({gain['cap_corner']}) at {gain['fs'] / 1e6:g} MHz")
    print(f"    Rn {gain['rn'] / 1e6:.2f} MOhm (booster gain {gain['boost']:.1f}), Rp {gain['rp'] / 1e6:.2f} MOhm, "
          f"Rout {gain['rout'] / 1e6:.2f} MOhm")
    print("hand offset sigma at tt, input-referred:")
    for name, value in offset.items():
        print(f"    {name:24} {value * 1e3:7.4f} mV")
    checks = checks_against(point, *measured)
    for check in checks:
        print(check.line())
    return 0 if all(check.passed for check in checks) else 1


def show_ac(arguments):
    netlist = NetlistFile(Path(arguments.netlist)) if arguments.netlist else None
    if netlist:
        try:
            netlist.netlist()
        except OSError as error:
            raise ChecksError(str(error)) from None
    results = each_corner(lambda corner: open_loop(corner, periods=arguments.periods, netlist=netlist),
                          corner_names(arguments.corner))
    print(f"{'corner':6} {'a0_db':>7} {'ugb_mhz':>8} {'pm_deg':>7} {'vocm_dc':>8} {'op CPU s':>9} {'ac CPU s':>9}")
    for name, result in zip(corner_names(arguments.corner), results):
        verdict = "pass" if result["passed"] else f"FAIL (UGB >= {UGB_MIN_MHZ:g} MHz, PM >= {PM_MIN_DEG:g} deg)"
        print(f"{name:6} {result['a0_db']:7.2f} {result['ugb_mhz']:8.2f} {result['pm_deg']:7.2f} "
              f"{result['vocm_dc']:8.4f} {result['op_cpu_s']:9.1f} {result['cpu_s']:9.1f} {verdict}")
    return 0 if all(result["passed"] for result in results) else 1


def show_cm(arguments):
    results = each_corner(lambda corner: common_mode_loop(corner, periods=arguments.periods),
                          corner_names(arguments.corner))
    print(f"{'corner':6} {'step mV':>8} {'cm_overshoot_pct':>16} {'zeta':>6} {'cm_pm_deg':>9} {'tau ns':>7} "
          f"{'CPU s':>6}")
    for name, result in zip(corner_names(arguments.corner), results):
        margin = f"{'>=' if result['cm_pm_bound'] else ''}{result['cm_pm_deg']:.1f}"
        print(f"{name:6} {result['cm_step_mv']:8.3f} {result['cm_overshoot_pct']:16.2f} {result['cm_zeta']:6.3f} "
              f"{margin:>9} {result['cm_tau_ns']:7.1f} {result['cpu_s']:6.1f}")
    return 0


def show_dc(arguments):
    results = each_corner(dc_gain, corner_names(arguments.corner))
    for name, result in zip(corner_names(arguments.corner), results):
        print(f"{name:6} gain_db {result['gain_db']:.3f}  vocm {result['vocm']:.4f}  {result['cpu_s']:.1f} CPU s")
    return 0


def show_cost(arguments):
    ota = NetlistFile(Path(arguments.netlist)) if arguments.netlist else Ota()
    try:
        text = ota.netlist()
        mos, _ = flat_devices(text, "ota")
    except (OSError, FloorplanError) as error:
        raise ChecksError(str(error)) from None
    result = sample_cost(ota, arguments.seed)
    print(f"{mos} MOS instances, ota_offset at tt seed {arguments.seed}: vos {result['vos_mv']:.3f} mV in "
          f"{result['cpu_s']:.1f} CPU s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.ota_checks")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action in (("op", show_op), ("ac", show_ac), ("cm", show_cm), ("dc", show_dc)):
        command = commands.add_parser(name)
        command.add_argument("--corner", choices=[*CORNERS, "all"], default="tt")
        if name != "dc":
            command.add_argument("--periods", type=int, default=None)
        if name == "ac":
            command.add_argument("--netlist", default=None,
                                 help="an OTA netlist file (an extraction) for the AC run, at the "
                                      "schematic's operating point")
        command.set_defaults(action=action)
    cost = commands.add_parser("cost")
    cost.add_argument("--netlist", default=None)
    cost.add_argument("--seed", type=int, default=1)
    cost.set_defaults(action=show_cost)
    hand = commands.add_parser("hand")
    hand.add_argument("--values", default=str(VALUES))
    hand.add_argument("--periods", type=int, default=None)
    hand.set_defaults(action=show_hand)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except ChecksError as error:
        print(f"FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
