# ============================================================================
# biquad_reference.py     biquad reference file, switch runs and command line
# ============================================================================
import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np

from matchcells import spicerun
from matchcells.blocks.biquad import BRANCHES
from matchcells.blocks.biquad_design import (COUNTS, FS_HZ, MISTAKE_CHANGE_MIN, NAMES, OUTPUT_PHASE, UNIT_FF,
                                             ZTransferError, candidates, change, check_counts, choose_unit,
                                             corner_hz, dc_gain, figures, mistakes, noise_gains, poles, response,
                                             stable, transfer, unit_side_um, unit_table, violations)
from matchcells.cell import name_tag
from matchcells.characterise.biquad_timestep import (AGREE_DB, AGREE_DEG, THD_OUTPUT_VPP, THD_PHASES,
                                                     THD_SETTLE_DBC, Sine, measured_response, thd_figures)
from matchcells.primitives import CmosSwitch
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import get_tech

ROOT      = Path(__file__).resolve().parents[3]
REFERENCE = ROOT / "benches" / "biquad_reference.toml"
INCLUDE   = ROOT / "benches" / "biquad_reference.inc"
SPICEINIT = ROOT / "benches" / ".spiceinit"

# signal switches at the slow cold crossing
SWITCH_CORNER    = {"mos": "mos_ss", "vdd": 1.08, "temp": -40}
SWITCH_LEVELS    = (0.4, 0.6, 0.8)
SWITCH_WIDTHS_N  = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
SWITCH_STEP_V    = 1e-3
TAU_MAX_NS       = 15.0
SWITCH_TIMEOUT_S = 120


# ============================================================================
# signal switch on-resistance
# ============================================================================
def switch_cell(w_n):
    return CmosSwitch(w_n=w_n, w_p=2 * w_n)


def level_tag(level):
    return f"{level:g}".replace(".", "p")


def figure_name(w_n, level):
    return f"r_wn{name_tag(w_n)}_{level_tag(level)}"


def switch_header(title, corner=SWITCH_CORNER):
    """Deck lines up to the switches: models, supplies and the phase held closed."""
    return [title,
            f".lib cornerMOSlv.lib {corner['mos']}",
            f".temp {corner['temp']:g}",
            ".include cells.spice",
            f"VDD vdd 0 {corner['vdd']:g}",
            "VSS vss 0 0",
            f"VPH ph 0 {corner['vdd']:g}",
            "VPHB phb 0 0"]


def switch_deck(widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS, corner=SWITCH_CORNER):
    lines = switch_header("signal switch on-resistance", corner)
    prints = []
    for w_n in widths_n:
        cell = switch_cell(w_n)
        for level in levels:
            tag = figure_name(w_n, level)[2:]
            lines.append(f"X{tag} a{tag} b{tag} ph phb vdd vss {cell.name}")
            lines.append(f"VA{tag} a{tag} 0 {level + SWITCH_STEP_V / 2:.6g}")
            lines.append(f"VB{tag} b{tag} 0 {level - SWITCH_STEP_V / 2:.6g}")
            prints.append(f"let {figure_name(w_n, level)} = {SWITCH_STEP_V:g} / i(vb{tag})")
            prints.append(f"print {figure_name(w_n, level)}")
    lines += [".control", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def parse_resistances(output, widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS):
    names = [figure_name(w_n, level) for w_n in widths_n for level in levels]
    values = spicerun.figures(output, names, ZTransferError)
    table = {}
    for w_n in widths_n:
        for level in levels:
            resistance = values[figure_name(w_n, level)]
            if resistance <= 0:
                raise ZTransferError(f"switch Wn {w_n:g} um at {level:g} V: resistance {resistance:g} ohm")
            table[(w_n, level)] = resistance
    return table


def switch_resistances(widths_n=SWITCH_WIDTHS_N, levels=SWITCH_LEVELS):
    """{(Wn, level): ohm} at the slow cold crossing, Wp = 2 Wn."""
    cells = "".join(switch_cell(w_n).netlist() for w_n in widths_n)
    result = spicerun.run(switch_deck(widths_n, levels), {"cells.spice": cells}, error=ZTransferError,
                          timeout=SWITCH_TIMEOUT_S, deck_name="switch_resistance.sp", prefix="biquad_reference-",
                          strict=True, spiceinit=SPICEINIT)
    return parse_resistances(result.output, widths_n, levels)


def worst_resistance(table, w_n):
    values = [resistance for (width, _), resistance in table.items() if width == w_n]
    if not values:
        raise ZTransferError(f"no resistance measured for Wn {w_n:g} um")
    return max(values)


def time_constant_ns(resistance, capacitance_f):
    return resistance * capacitance_f * 1e9


def switch_widths(table, unit_f, counts=None, branches=BRANCHES, limit_ns=TAU_MAX_NS):
    """Per switched capacitor, the narrowest measured Wn with R C under the limit."""
    counts = check_counts(COUNTS if counts is None else counts)
    widths = sorted({width for width, _ in table})
    chosen = {}
    for branch in branches:
        capacitance = counts[branch.capacitor] * unit_f
        for w_n in widths:
            tau = time_constant_ns(worst_resistance(table, w_n), capacitance)
            if tau < limit_ns:
                chosen[branch.capacitor] = (w_n, tau)
                break
        else:
            raise ZTransferError(f"{branch.capacitor}: no measured width keeps R C under {limit_ns:g} ns")
    return chosen


# ============================================================================
# committed reference
# ============================================================================
def reference_text(counts=None, branches=BRANCHES, thd=None):
    counts = check_counts(COUNTS if counts is None else counts)
    values = figures(counts, branches)
    thd = thd or thd_figures(counts, branches)
    lines = ["# Generated by make reference (python -m matchcells.characterise.biquad_reference write); do not edit.",
             "[clock]",
             f"fs_mhz       = {FS_HZ / 1e6:.1f}",
             f'output_phase = "{OUTPUT_PHASE}"',
             "",
             "[counts]"]
    lines += [f"{name:<12} = {counts[name]}" for name in NAMES]
    lines += ["",
              "[response]",
              f"corner_khz   = {values['corner_khz']:.6f}",
              f"dc_gain_db   = {round(values['dc_gain_db'], 6) + 0.0:.6f}"]
    for name, record in thd.items():
        lines += ["",
                  f"[{name}]",
                  f"tone_khz     = {record['bin'] * FS_HZ / record['points'] / 1e3:.4f}",
                  f"bin          = {record['bin']}",
                  f"points       = {record['points']}",
                  f"settle       = {record['settle']}",
                  f"amplitude_v  = {record['amplitude_v']:.6f}",
                  f"output_vpp   = {THD_OUTPUT_VPP:.3f}",
                  f"settle_dbc   = {THD_SETTLE_DBC:.1f}",
                  f"phases       = {THD_PHASES}"]
    return "\n".join(lines) + "\n"


def include_text(counts=None, branches=BRANCHES, thd=None):
    """The THD records as .param lines for the decks."""
    thd = thd or thd_figures(counts, branches)
    lines = ["* Generated by make reference (python -m matchcells.characterise.biquad_reference write); do not edit."]
    for name, record in thd.items():
        lines.append(f".param {name}_bin={record['bin']} {name}_points={record['points']} "
                     f"{name}_settle={record['settle']} {name}_amp={record['amplitude_v']:.6f}")
    return "\n".join(lines) + "\n"


def write_reference(path=REFERENCE, include=None):
    """Write the TOML reference and the deck include beside it."""
    path = Path(path)
    include = path.with_suffix(".inc") if include is None else Path(include)
    thd = thd_figures()
    path.write_text(reference_text(thd=thd))
    include.write_text(include_text(thd=thd))
    return path, include


# ============================================================================
# command line
# ============================================================================
def show_model():
    functions = transfer()
    values = figures()
    lines = [f"Vout/Vin = {functions['H']}", f"V1/Vin   = {functions['G']}"]
    lines += [f"{name:<16} = {value:.6f}" for name, value in values.items()]
    for capacitor, gain in noise_gains().items():
        lines.append(f"{'noise_gain_' + capacitor:<16} = {gain:.6f}")
    for name, record in thd_figures().items():
        lines.append(f"{name + '_settle':<16} = {record['settle']}")
        lines.append(f"{name + '_amp_v':<16} = {record['amplitude_v']:.6f}")
    problems = violations(values)
    lines += [f"FAIL {problem}" for problem in problems]
    return lines, not problems


def show_check(bins=(3, 13, 51), points=256, settle=200):
    lines, problems = [], []
    for bin in bins:
        sine = Sine(bin, points, settle)
        for measured, key in zip(measured_response(COUNTS, sine), ("H", "G")):
            ratio = measured / complex(response(COUNTS, sine.f_hz, key=key))
            gain, phase = 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))
            lines.append(f"{key} at {sine.f_hz / 1e3:9.4f} kHz: gain_diff_db = {gain:+.3e} "
                         f"phase_diff_deg = {phase:+.3e}")
            if abs(gain) >= AGREE_DB or abs(phase) >= AGREE_DEG:
                problems.append(f"{key} at {sine.f_hz / 1e3:g} kHz disagrees with the time steps")
    for label, branches in mistakes():
        largest = float(np.abs(poles(COUNTS, branches)).max())
        if stable(COUNTS, branches):
            text = f"dc_gain = {dc_gain(COUNTS, branches):+.4f} corner_khz = {corner_hz(COUNTS, branches) / 1e3:.3f}"
        else:
            text = "unstable"
        moved = change(COUNTS, branches)
        lines.append(f"{label:<26} largest_pole = {largest:.4f} change = {moved:.3g} {text}")
        if moved <= MISTAKE_CHANGE_MIN:
            problems.append(f"{label} changes the response by only {moved:.3g}")
    lines += [f"FAIL {problem}" for problem in problems]
    return lines, not problems


def show_candidates(limit=12):
    lines = []
    for total, counts, values in candidates()[:limit]:
        text = " ".join(f"{name}={counts[name]}" for name in NAMES)
        lines.append(f"{total:3d}  {text}  corner_khz={values['corner_khz']:.3f} q={values['pole_q']:.4f} "
                     f"peak_ratio={values['peak_ratio']:.4f} fault_shift_pct={values['fault_shift_pct']:.3f}")
    return lines, bool(lines)


def show_units():
    rows = unit_table()
    lines = [f"{'target_ff':>9} {'side_um':>8} {'unit_ff':>8} {'noise_uv':>9} {'arrays_um2':>11} {'filter_um2':>11}"]
    for row in rows:
        lines.append(f"{row['target_ff']:>9} {row['side_um']:>8.3f} {row['unit_ff']:>8.2f} {row['noise_uv']:>9.1f} "
                     f"{row['arrays_um2']:>11.0f} {row['filter_um2']:>11.0f}")
    picked = choose_unit(rows)
    lines.append(f"chosen_unit_ff = {picked['unit_ff']:.2f} (side {picked['side_um']:.3f} um)")
    return lines, True


def show_switches():
    table = switch_resistances()
    lines = []
    for (w_n, level), resistance in sorted(table.items()):
        lines.append(f"{figure_name(w_n, level):<14} = {resistance:.1f}")
    unit_f = unit_capacitance(get_tech(), unit_side_um(UNIT_FF * 1e-15))
    for capacitor, (w_n, tau) in switch_widths(table, unit_f).items():
        lines.append(f"{capacitor}: {COUNTS[capacitor]} units, Wn {w_n:g} um Wp {2 * w_n:g} um, "
                     f"tau_ns = {tau:.2f}")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_reference")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the reference file and its deck include beside it")
    write.add_argument("path", nargs="?", default=str(REFERENCE))
    commands.add_parser("show", help="transfer functions and figures of the chosen counts")
    commands.add_parser("check", help="time-step check and model mistakes")
    commands.add_parser("choose", help="count sets that meet every limit")
    commands.add_parser("units", help="kT/C noise and array area against the unit")
    commands.add_parser("switches", help="switch on-resistance at the slow cold crossing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            for path in write_reference(arguments.path):
                print(f"wrote {path}")
            return 0
        show = {"show": show_model, "check": show_check, "choose": show_candidates, "units": show_units,
                "switches": show_switches}[arguments.command]
        lines, passed = show()
    except ZTransferError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
