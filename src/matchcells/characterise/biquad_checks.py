# ============================================================================
# biquad_checks.py        ideal model, switch and bias checks of the biquad
# ============================================================================
import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from matchcells import spicerun
from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_reference, biquad_response
from matchcells.characterise.biquad_record import RecordError
from matchcells.characterise.benches import CORNERS, ChecksError, bench_lines, bench_param, set_params
from matchcells.blocks.biquad import BRANCHES, INTEGRATORS, SIDES, Biquad, other, read_counts
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import get_tech

ROOT          = Path(__file__).resolve().parents[3]
BENCHES       = ROOT / "benches"
SPICEINIT     = BENCHES / ".spiceinit"
RESPONSE_DECK = BENCHES / "biquad_response.sp"
SUPPLY        = BENCHES / "biquad_supply.inc"
TIMEOUT_S     = 600

# ideal model
# The switches take 1 kohm. At 10 ohm the trapezoidal rule rings on the
# picosecond RC of each closing switch, which put the corner 0.08 % high.
IDEAL_GAIN   = 1e5
IDEAL_RON    = 1e3
IDEAL_ROFF   = 1e13
IDEAL_RBIAS  = 100e3
IDEAL_CORNER = "tt"
DELAY_Z0     = 1e3

# Phase edges after the CLK edge that ends or starts each phase, in ns. The
# early phase ends before its phase and starts before it, as in ClockGen.
EARLY_END_NS   = 2
PHASE_END_NS   = 4
EARLY_START_NS = 8
PHASE_START_NS = 10

# ideal corner against the z-domain function
AGREE_POINTS = 0.2

# switch time constants
SWITCH_CORNER = biquad_reference.SWITCH_CORNER
SIGNAL_LEVELS = biquad_reference.SWITCH_LEVELS
STEP_V        = biquad_reference.SWITCH_STEP_V
TAU_MAX_NS    = biquad_reference.TAU_MAX_NS

# OTA bias current (design review R14)
BIAS_UA        = 5.0
BIAS_TOLERANCE = 0.02
OTA_BIAS_PIN   = 8


class BiquadCheckError(ChecksError):
    pass


# ============================================================================
# bench text
# ============================================================================
def corner_deck(title, corner, netlist_name, body, models=True):
    """Title, corner and netlist lines, then the body with VDD set, and .end."""
    if corner not in CORNERS:
        raise BiquadCheckError(f"corner {corner!r} is not one of {sorted(CORNERS)}")
    corner = CORNERS[corner]
    header = [title, f"* corner {corner.name}: {corner.mos}, {corner.cap}, {corner.temp:g} C, VDD {corner.vdd:g} V"]
    if models:
        header += [f".lib cornerMOSlv.lib {corner.mos}", f".lib cornerCAP.lib {corner.cap}"]
    header += [f".temp {corner.temp:g}", f".include {netlist_name}"]
    body = set_params(body, {"vdd": corner.vdd})
    while body and body[-1].strip().lower() in ("", ".end"):
        body = body[:-1]
    return "\n".join(header + body + [".end", ""])


def run(deck, files, outputs=(), name="deck.sp", prefix="biquad-checks-", ngspice="ngspice"):
    return spicerun.run(deck, files, outputs, error=BiquadCheckError, timeout=TIMEOUT_S, deck_name=name,
                        prefix=prefix, strict=True, spiceinit=SPICEINIT, ngspice=ngspice)


def figures(output, names):
    return spicerun.figures(output, names, BiquadCheckError)


# ============================================================================
# ideal biquad
# ============================================================================
def ideal_counts(changes=None):
    """The committed counts with the given ones replaced."""
    try:
        counts = dict(read_counts())
    except ValueError as error:
        raise BiquadCheckError(str(error)) from None
    for name, value in (changes or {}).items():
        if name not in counts:
            raise BiquadCheckError(f"unknown capacitor {name!r}, expected one of {sorted(counts)}")
        counts[name] = value
    try:
        return biquad_design.check_counts(counts)
    except biquad_design.ZTransferError as error:
        raise BiquadCheckError(str(error)) from None


def level(phase):
    """Logic net of a phase, 0 or 1 (l1e for PH1E)."""
    return f"l{phase[2:].lower()}"


def phase_lines():
    lines = ["* CLK through lossless lines as ideal delays",
             "BCK ck VSS v='v(CLK,VSS)/v(VDD,VSS)'"]
    for delay in sorted({EARLY_END_NS, PHASE_END_NS, EARLY_START_NS, PHASE_START_NS}):
        lines.append(f"TD{delay} ck VSS g{delay} VSS z0={DELAY_Z0:g} td={delay}n")
        lines.append(f"RD{delay} g{delay} VSS {DELAY_Z0:g}")

    lines.append("* each phase starts on its later delay and ends on its earlier one")
    for phase, clock_high in (("PH1", True), ("PH2", False)):
        for suffix, start, end in (("E", EARLY_START_NS, EARLY_END_NS), ("", PHASE_START_NS, PHASE_END_NS)):
            logic = level(phase + suffix)
            if clock_high:
                product = f"v(g{start},VSS)*v(g{end},VSS)"
            else:
                product = f"(1-v(g{start},VSS))*(1-v(g{end},VSS))"
            lines.append(f"BL{phase}{suffix} {logic} VSS v='{product}'")
            lines.append(f"B{phase}{suffix} {phase}{suffix} VSS v='v({logic},VSS)*v(VDD,VSS)'")
    return lines


def ideal_netlist(counts=None, unit_f=None):
    """The biquad on ideal switches, capacitors and OTAs, wired from the block's branch table."""
    counts = ideal_counts() if counts is None else biquad_design.check_counts(counts)
    block = Biquad()
    unit_f = unit_capacitance(get_tech(), block.unit) if unit_f is None else unit_f
    lines = [*phase_lines(),
             "* bias pin",
             f"RIB IBIAS VSS {IDEAL_RBIAS:g}",
             "* integrators"]
    for index, (node, integrating) in enumerate(INTEGRATORS.items(), start=1):
        lines.append(f"XOTA{index} {block.summing(node, 'M')} {block.summing(node, 'P')} {block.net(node, 'P')} "
                     f"{block.net(node, 'M')} VCM VSS ota_ideal")
        for side in SIDES:
            lines.append(f"C{integrating}{side} {block.summing(node, side)} {block.net(node, side)} "
                         f"{counts[integrating] * unit_f:.6e}")

    lines.append("* switched capacitors")
    for branch in BRANCHES:
        for side in SIDES:
            lines.append(f"C{branch.capacitor}{side} {block.top_plate(branch, side)} B{branch.capacitor}{side} "
                         f"{counts[branch.capacitor] * unit_f:.6e}")

    lines.append("* bottom plates")
    for branch in BRANCHES:
        for side in SIDES:
            source_side = side if branch.sense > 0 else SIDES[1 - SIDES.index(side)]
            bottom = f"B{branch.capacitor}{side}"
            lines.append(f"SSS{branch.capacitor}{side} {bottom} {block.net(branch.source, source_side)} "
                         f"{level(branch.sample)} VSS ideal_switch")
            lines.append(f"SSV{branch.capacitor}{side} {bottom} VCM {level(other(branch.sample))} VSS ideal_switch")

    lines.append("* top plates")
    for key, (branch, side) in block.top_plates().items():
        lines.append(f"SST{key} {key} {block.summing(branch.integrator, side)} {level(branch.transfer + 'E')} "
                     f"VSS ideal_switch")
        lines.append(f"SSI{key} {key} VCMI {level(other(branch.transfer) + 'E')} VSS ideal_switch")

    ota = [f"EP OUTP VCM INP INM {IDEAL_GAIN / 2:g}",
           f"EM OUTM VCM INM INP {IDEAL_GAIN / 2:g}",
           "* nodes that the bench servos reach",
           "RBN VBN VSS 1meg",
           "RCMFB VCMFB VBN 1meg"]
    texts = [f".subckt {block.name} {' '.join(block.ports)}", *lines, f".ends {block.name}", "",
             ".subckt ota_ideal INP INM OUTP OUTM VCM VSS", *ota, ".ends ota_ideal", "",
             f".model ideal_switch sw vt=0.5 vh=0 ron={IDEAL_RON:g} roff={IDEAL_ROFF:g}", ""]
    return "\n".join(texts)


def expected_error_pct(counts, reference=biquad_response.REFERENCE):
    """Corner of the z-domain function against the committed reference, in %."""
    try:
        corner_ref, _ = biquad_response.reference_corner_hz(reference)
        return (biquad_design.corner_hz(counts) / corner_ref - 1) * 100
    except (RecordError, biquad_design.ZTransferError) as error:
        raise BiquadCheckError(f"z-domain corner: {error}") from None


def response_deck():
    lines = bench_lines(RESPONSE_DECK)
    return corner_deck(lines[0], IDEAL_CORNER, "biquad_ideal.spice", lines[1:], models=False)


def post_response(output, data_text):
    """Response figures of a run, read by the bench's own post script."""
    with tempfile.TemporaryDirectory(prefix="biquad-ideal-post-") as folder:
        folder = Path(folder)
        (folder / "run.log").write_text(output)
        (folder / biquad_response.DATA).write_text(data_text)
        try:
            return biquad_response.post(folder)
        except RecordError as error:
            raise BiquadCheckError(f"biquad_response on the ideal model: {error}") from None


def ideal_run(changes=None, ngspice="ngspice"):
    counts = ideal_counts(changes)
    result = run(response_deck(), {"biquad_ideal.spice": ideal_netlist(counts)}, (biquad_response.DATA,),
                 name="biquad_response.sp", prefix="biquad-ideal-", ngspice=ngspice)
    found = post_response(result.output, result.files[biquad_response.DATA])
    expected = expected_error_pct(counts)
    return {"corner_error_pct": found["corner_error_pct"], "expected_error_pct": expected,
            "difference_points": found["corner_error_pct"] - expected, "f3db_khz": found["f3db_khz"],
            "settling_pct": found["settling_pct"], "cpu_s": result.cpu_s}


def ideal_problems(found, limit=AGREE_POINTS):
    difference = found["corner_error_pct"] - found["expected_error_pct"]
    if not math.isfinite(difference):
        return [f"corner_error_pct = {found['corner_error_pct']} against {found['expected_error_pct']} is not "
                f"a finite difference"]
    if abs(difference) > limit:
        return [f"corner_error_pct = {found['corner_error_pct']:+.4f} is {difference:+.4f} points from the "
                f"z-domain {found['expected_error_pct']:+.4f}, over {limit:g}"]
    return []


# ============================================================================
# switch time constants
# ============================================================================
@dataclass(frozen=True)
class Switch:
    name: str
    cell: str
    plate: str
    resistance: float
    capacitance: float

    @property
    def tau_ns(self):
        return self.resistance * self.capacitance * 1e9


@dataclass(frozen=True)
class Series:
    name: str
    bottom: Switch
    top: Switch

    @property
    def tau_ns(self):
        return self.bottom.tau_ns + self.top.tau_ns


def switch_cells(block, supply=SUPPLY):
    """{cell name: (cell, levels)}: signal switches at three levels, summing switches at VCMI."""
    vcmi = bench_param(supply, "vcmi")
    cells = {}
    for branch in BRANCHES:
        cell = block.signal_switch(branch.capacitor)
        cells[cell.name] = (cell, SIGNAL_LEVELS)
    for node in INTEGRATORS:
        cell = block.summing_switch(node)
        cells[cell.name] = (cell, (vcmi,))
    return cells


def figure_name(cell_name, voltage):
    return f"r_{cell_name}_{biquad_reference.level_tag(voltage)}"


def switch_deck(cells, corner=SWITCH_CORNER):
    lines = biquad_reference.switch_header("biquad switch on-resistance", corner)
    prints = []
    for index, (name, (cell, voltages)) in enumerate(cells.items()):
        supplies = "vdd vss" if cell.style == "cmos" else "vss"
        for voltage in voltages:
            tag = f"{index}_{biquad_reference.level_tag(voltage)}"
            lines += [f"X{tag} a{tag} b{tag} ph phb {supplies} {name}",
                      f"VA{tag} a{tag} 0 {voltage + STEP_V / 2:.6g}",
                      f"VB{tag} b{tag} 0 {voltage - STEP_V / 2:.6g}"]
            prints += [f"let {figure_name(name, voltage)} = {STEP_V:g} / i(vb{tag})",
                       f"print {figure_name(name, voltage)}"]
    lines += [".control", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def parse_resistances(output, cells):
    """{(cell name, level): ohm}; a bad, missing or non-positive figure raises."""
    keys = [(name, voltage) for name, (_, voltages) in cells.items() for voltage in voltages]
    values = figures(output, [figure_name(*key) for key in keys])
    table = {}
    for key in keys:
        resistance = values[figure_name(*key)]
        if not resistance > 0:
            raise BiquadCheckError(f"{key[0]} at {key[1]:g} V: resistance {resistance:g} ohm")
        table[key] = resistance
    return table


def worst_resistance(table, cell_name):
    values = [resistance for (name, _), resistance in table.items() if name == cell_name]
    if not values:
        raise BiquadCheckError(f"no resistance measured for {cell_name}")
    return max(values)


def measure_resistances(block, ngspice="ngspice"):
    cells = switch_cells(block)
    netlist = "".join(cell.netlist() for cell, _ in cells.values())
    result = run(switch_deck(cells), {"cells.spice": netlist}, name="switch_resistance.sp",
                 prefix="biquad-switches-", ngspice=ngspice)
    return parse_resistances(result.output, cells), result.cpu_s


def plate_capacitance(block, unit_f):
    """{net: F} of every switched plate; a shared top plate holds the sum of its capacitors."""
    found = {}
    for branch in BRANCHES:
        value = block.counts[branch.capacitor] * unit_f
        for side in SIDES:
            found[f"B{branch.capacitor}{side}"] = value
            top = block.top_plate(branch, side)
            found[top] = found.get(top, 0.0) + value
    return found


def switches(block, table, unit_f):
    """Every switch instance of the block with its cell's largest resistance and the plate it serves."""
    plates = plate_capacitance(block, unit_f)
    cells = {name for name, _ in table}
    found = []
    for line in block.devices():
        words = line.split()
        if not words or words[-1] not in cells:
            continue
        if words[1] not in plates:
            raise BiquadCheckError(f"{words[0]} switches {words[1]}, which is not a capacitor plate")
        found.append(Switch(words[0], words[-1], words[1], worst_resistance(table, words[-1]), plates[words[1]]))
    if not found:
        raise BiquadCheckError("no switch of the measured cells is in the biquad")
    return found


def series(block, found):
    """Per switched capacitor and side, its slowest bottom switch in series with its slowest top switch."""
    chains = []
    for branch in BRANCHES:
        for side in SIDES:
            bottom = [switch for switch in found if switch.plate == f"B{branch.capacitor}{side}"]
            top = [switch for switch in found if switch.plate == block.top_plate(branch, side)]
            if not bottom or not top:
                raise BiquadCheckError(f"{branch.capacitor}{side} lacks a bottom or a top switch")
            chains.append(Series(f"{branch.capacitor}{side}", slowest(bottom), slowest(top)))
    return chains


def slowest(rows):
    rows = list(rows)
    if not rows:
        raise BiquadCheckError("no time constants to take the largest from")
    return max(rows, key=lambda row: row.tau_ns)


def switch_problems(rows, limit=TAU_MAX_NS):
    return [f"{row.name}: tau_ns = {row.tau_ns:.3f} is over {limit:g}" for row in rows if not row.tau_ns <= limit]


def switch_report(table, rows, chains):
    lines = [f"{figure_name(name, voltage)} = {resistance:.1f}" for (name, voltage), resistance in table.items()]
    lines.append(f"{'switch':10} {'cell':36} {'plate':7} {'r_kohm':>8} {'c_ff':>8} {'tau_ns':>7}")
    for row in rows:
        lines.append(f"{row.name:10} {row.cell:36} {row.plate:7} {row.resistance / 1e3:8.2f} "
                     f"{row.capacitance * 1e15:8.2f} {row.tau_ns:7.2f}")
    lines.append(f"{'capacitor':10} {'bottom':10} {'top':10} {'tau_ns':>7}")
    for chain in chains:
        lines.append(f"{chain.name:10} {chain.bottom.name:10} {chain.top.name:10} {chain.tau_ns:7.2f}")
    largest, longest = slowest(rows), slowest(chains)
    lines += [f"tau_switch_max_ns = {largest.tau_ns:.3f} ({largest.name})",
              f"tau_series_max_ns = {longest.tau_ns:.3f} ({longest.name})"]
    return lines


# ============================================================================
# OTA bias currents
# ============================================================================
def ammeter_netlist(text, name="biquad", otas=len(INTEGRATORS)):
    """The netlist with a 0 V source in series with each OTA's bias pin inside the biquad."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]]
              == [".subckt", name]]
    if len(starts) != 1:
        raise BiquadCheckError(f"the netlist holds {len(starts)} .subckt {name} lines, not one")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise BiquadCheckError(f"subcircuit {name} has no .ends")

    for number in range(1, otas + 1):
        hits = [index for index in range(starts[0], end) if lines[index].split()[:1] == [f"XOTA{number}"]]
        if len(hits) != 1:
            raise BiquadCheckError(f"{name} holds {len(hits)} XOTA{number} lines, not one")
        words = lines[hits[0]].split()
        pin = f"IB{number}"
        if len(words) <= OTA_BIAS_PIN or words[OTA_BIAS_PIN] != pin:
            raise BiquadCheckError(f"XOTA{number} does not take {pin} on its bias pin: {lines[hits[0]]}")
        words[OTA_BIAS_PIN] = f"{pin}S"
        lines[hits[0]] = " ".join(words)

    lines[end:end] = [f"VIB{number} IB{number} IB{number}S 0" for number in range(1, otas + 1)]
    return "\n".join(lines) + "\n"


def bias_names(otas=len(INTEGRATORS)):
    return [f"ib{number}_ua" for number in range(1, otas + 1)]


def bias_deck(corner, otas=len(INTEGRATORS)):
    body = [*bench_lines(SUPPLY),
            "* inputs at VCM",
            "VINP inp 0 {vcm}",
            "VINM inm 0 {vcm}",
            ".control",
            "op"]
    for number, figure in enumerate(bias_names(otas), start=1):
        body += [f"let {figure} = 1e6 * v.xdut.vib{number}#branch", f"print {figure}"]
    body.append(".endc")
    return corner_deck("biquad OTA bias currents", corner, "biquad.spice", body)


def bias_currents(corner, netlist=None, ngspice="ngspice"):
    """{ib1_ua, ib2_ua} at the servo-held operating point, and the CPU seconds."""
    netlist = ammeter_netlist(Biquad().netlist() if netlist is None else netlist)
    result = run(bias_deck(corner), {"biquad.spice": netlist}, name="biquad_bias.sp",
                 prefix=f"biquad-bias-{corner}-", ngspice=ngspice)
    return figures(result.output, bias_names()), result.cpu_s


def bias_deviation_pct(currents, nominal=BIAS_UA):
    """The deviation from nominal of largest size, sign kept."""
    if not currents:
        raise BiquadCheckError("no bias currents to take the largest deviation from")
    deviations = [(value / nominal - 1) * 100 for value in currents.values()]
    return max(deviations, key=abs)


def bias_problems(corner, currents, nominal=BIAS_UA, tolerance=BIAS_TOLERANCE):
    return [f"{name} = {value:.4f} at {corner} is {(value / nominal - 1) * 100:+.3f} % from {nominal:g} uA, "
            f"over {tolerance * 100:g} %"
            for name, value in currents.items() if not abs(value / nominal - 1) <= tolerance]


# ============================================================================
# command line
# ============================================================================
def parse_changes(words):
    changes = {}
    for word in words or ():
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\d+", value):
            raise BiquadCheckError(f"--counts takes NAME=UNITS, not {word!r}")
        if name in changes:
            raise BiquadCheckError(f"--counts names {name} twice")
        changes[name] = int(value)
    return changes


def show_ideal(arguments):
    found = ideal_run(parse_changes(arguments.counts))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return ideal_problems(found)


def show_switches(arguments):
    block = Biquad()
    table, cpu_s = measure_resistances(block)
    rows = switches(block, table, unit_capacitance(get_tech(), block.unit))
    chains = series(block, rows)
    print("\n".join(switch_report(table, rows, chains)))
    print(f"cpu_s = {cpu_s:.2f}")
    return switch_problems(rows) + switch_problems(chains)


def show_bias(arguments):
    names = list(CORNERS) if arguments.corner == "all" else [arguments.corner]
    problems = []
    for corner in names:
        currents, cpu_s = bias_currents(corner)
        for name, value in currents.items():
            print(f"{name}_{corner} = {value:.4f}")
        print(f"ib_error_pct_{corner} = {bias_deviation_pct(currents):+.3f}")
        print(f"cpu_s_{corner} = {cpu_s:.2f}")
        problems += bias_problems(corner, currents)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_checks")
    commands = parser.add_subparsers(dest="command", required=True)
    ideal = commands.add_parser("ideal", help="response bench on the ideal model against the z-domain corner")
    ideal.add_argument("--counts", nargs="*", default=[], metavar="NAME=UNITS")
    ideal.set_defaults(action=show_ideal)
    switch = commands.add_parser("switches", help="switch time constants at ss, 1.08 V, -40 C")
    switch.set_defaults(action=show_switches)
    bias = commands.add_parser("bias", help="OTA bias currents inside the biquad")
    bias.add_argument("--corner", choices=[*CORNERS, "all"], default="all")
    bias.set_defaults(action=show_bias)
    arguments = parser.parse_args(argv)
    try:
        problems = arguments.action(arguments)
    except (ChecksError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
