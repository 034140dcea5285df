# ============================================================================
# biquad_coupling.py      clock coupling onto the summing nodes and top plates
# ============================================================================
import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import sympy

from matchcells import spicerun
from matchcells.blocks import biquad_design
from matchcells.blocks.biquad import BRANCHES, INTEGRATORS, PHASES, SIDES, Biquad, other, read_counts
from matchcells.characterise import biquad_offset
from matchcells.characterise.benches import CORNERS, ChecksError, bench_lines, set_params
from matchcells.characterise.biquad_record import RecordError
from matchcells.tech import spice_number

ROOT      = Path(__file__).resolve().parents[3]
BENCHES   = ROOT / "benches"
SPICEINIT = BENCHES / ".spiceinit"
SCHEMATIC = ROOT / "netlist" / "biquad.spice"
TIMEOUT_S = 1200
WORKERS   = 2

CLOCKS = ("PH1", "PH1B", "PH2", "PH2B", "PH1E", "PH1EB", "PH2E", "PH2EB")
UNIT_F = biquad_design.UNIT_FF * 1e-15

CAPACITOR = re.compile(r"^\s*c\S*\s", re.IGNORECASE)
RELTOL    = re.compile(r"^\s*\.options?\s+reltol\s*=\s*\S+\s*$", re.IGNORECASE)


class CouplingError(ValueError):
    pass


# ============================================================================
# nets of the block
# ============================================================================
def summing_nets():
    return [Biquad.summing(node, side) for node in INTEGRATORS for side in SIDES]


def top_plates():
    """{net: (integrator, transfer phase, units)} of each shared top plate."""
    counts = read_counts()
    found = {}
    for branch in BRANCHES:
        for side in SIDES:
            net = Biquad.top_plate(branch, side)
            integrator, transfer, units = found.get(net, (branch.integrator, branch.transfer, 0))
            if (integrator, transfer) != (branch.integrator, branch.transfer):
                raise CouplingError(f"{net} is shared by branches of other integrators or phases")
            found[net] = (integrator, transfer, units + counts[branch.capacitor])
    return found


# ============================================================================
# extracted capacitors
# ============================================================================
def read_capacitors(path):
    """{(net, net): F} of the C lines of a flat netlist, names in upper case, pairs sorted.

    Repeated pairs are summed. A line that is not 'Cname a b value' with a finite,
    non-negative value raises, as does a file without any C line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CouplingError(f"cannot read {path} ({error.strerror or error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not CAPACITOR.match(line):
            continue
        words = line.split()
        if len(words) != 4:
            raise CouplingError(f"{path} line {number}: {len(words)} fields, a capacitor takes 4: {line.strip()}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise CouplingError(f"{path} line {number}: value {words[3]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CouplingError(f"{path} line {number}: value {words[3]!r} is not a finite capacitance")
        first, second = sorted((words[1].upper(), words[2].upper()))
        if first == second:
            continue
        found[(first, second)] = found.get((first, second), 0.0) + value
    if not found:
        raise CouplingError(f"{path} holds no capacitor between two nets")
    return found


def between(capacitors, net, other_net):
    return capacitors.get(tuple(sorted((net.upper(), other_net.upper()))), 0.0)


def total(capacitors, net):
    """All capacitance from a net to every other net."""
    net = net.upper()
    return sum(value for pair, value in capacitors.items() if net in pair)


def coupling_table(capacitors, nets=None, clocks=CLOCKS):
    """{net: {clock: F}} of the summing nodes and top plates."""
    nets = [*summing_nets(), *top_plates()] if nets is None else nets
    return {net: {clock: between(capacitors, net, clock) for clock in clocks} for net in nets}


def twin(net):
    if not net or net[-1] not in SIDES:
        raise CouplingError(f"{net!r} is not a net of one half circuit")
    return net[:-1] + SIDES[1 - SIDES.index(net[-1])]


def imbalances(table):
    """(P net, M net, clock, P value, M value) of every twin pair, the largest difference first."""
    rows = []
    for net in table:
        if net.endswith("P") and twin(net) in table:
            for clock in table[net]:
                rows.append((net, twin(net), clock, table[net][clock], table[twin(net)].get(clock, 0.0)))
    if not rows:
        raise CouplingError("no twin nets in the table")
    return sorted(rows, key=lambda row: -abs(row[3] - row[4]))


# ============================================================================
# charge balance
# ============================================================================
def clock_level(clock, phase, vdd):
    """Level of a clock line just before the early line of the phase falls.

    At that instant the phase and its early line are high and the other phase's
    lines low. The falling edge itself is counted after the switch opens. On the
    schematic it takes about 0.1 ns against a top-plate time constant of 1.6 ns
    or more, so its coupled charge stays on the plate.
    """
    match = re.fullmatch(r"PH([12])(E?)(B?)", clock.upper())
    if not match or phase not in PHASES:
        raise CouplingError(f"clock {clock!r} or phase {phase!r} is not one of the biquad's")
    high = f"PH{match.group(1)}" == phase
    if match.group(3):
        high = not high
    return vdd if high else 0.0


def net_charge(net, clock, capacitance, vdd):
    """Charge that a coupling puts into the summing node each period, in the steady state.

    A node that stays on one summing node returns to the same voltage and clock
    level each period, so it adds and takes back the same charge. A top plate
    leaves VCMI at the end of the other phase and its summing node at the end of
    its transfer phase, and it gives that node the change of the coupled charge
    between those two instants.
    """
    if not math.isfinite(capacitance) or capacitance < 0:
        raise CouplingError(f"{net} to {clock}: capacitance {capacitance!r} is not a finite, non-negative value")
    if net in summing_nets():
        clock_level(clock, PHASES[0], vdd)
        return 0.0
    plates = top_plates()
    if net not in plates:
        raise CouplingError(f"{net} is neither a summing node nor a top plate")
    _, transfer, _ = plates[net]
    return capacitance * (clock_level(clock, transfer, vdd) - clock_level(clock, other(transfer), vdd))


def plate_charges(table, vdd):
    """{net: C a period} summed over the clocks."""
    return {net: sum(net_charge(net, clock, value, vdd) for clock, value in row.items()) for net, row in table.items()}


@lru_cache(maxsize=1)
def injection_solution():
    """V1 and VOUT at the PH2 end, at DC and zero input, with Q1 and Q2 added to each integrator's balance.

    A charge q given each period to a summing node enters its balance like a
    bottom plate that steps by q over its unit capacitance.
    """
    equations, unknowns = biquad_design.charge_equations(BRANCHES)
    charges = {node: sympy.Symbol(f"Q_{node}") for node in INTEGRATORS}
    order = list(unknowns)
    for node in INTEGRATORS:
        phases = {branch.transfer for branch in BRANCHES if branch.integrator == node}
        if len(phases) != 1:
            raise CouplingError(f"the branches into {node} transfer on {sorted(phases)}, not one phase")
        equations[order.index((node, phases.pop()))] += charges[node]
    silent = {biquad_design.VIN: 0, biquad_design.R: 1}
    silent.update({biquad_design.noise_symbol(branch.capacitor): 0 for branch in BRANCHES})
    equations = [equation.subs(silent) for equation in equations]
    solution = sympy.solve(equations, list(unknowns.values()), dict=True)
    if len(solution) != 1:
        raise CouplingError("the DC charge balance has no single solution")
    values = solution[0]
    return ({node: values[unknowns[(node, biquad_design.OUTPUT_PHASE)]] for node in INTEGRATORS}, charges)


def dc_gains(counts=None):
    """{(output node, integrator): V per unit-capacitor volt} at DC."""
    counts = biquad_design.check_counts(read_counts() if counts is None else counts)
    outputs, charges = injection_solution()
    numbers = {biquad_design.COUNT_SYMBOLS[name]: value for name, value in counts.items()}
    return {(node, source): float(sympy.diff(expression, charges[source]).subs(numbers))
            for node, expression in outputs.items() for source in INTEGRATORS}


def predict(table, vdd, counts=None, unit_f=UNIT_F, extra=None):
    """Differential offsets and summing-node common modes that the clock couplings give, in V.

    extra holds further capacitance on each top plate (F), over which the
    common-mode charge spreads along with the plate's capacitors.
    """
    counts = biquad_design.check_counts(read_counts() if counts is None else counts)
    extra = extra or {}
    plates = top_plates()
    charges = plate_charges(table, vdd)
    gains = dc_gains(counts)
    result = {}

    # summing-node common modes, and the differential charge into each integrator
    into = {}
    for number, node in enumerate(INTEGRATORS, start=1):
        pairs = [(net, twin(net)) for net, (integrator, _, _) in plates.items()
                 if integrator == node and net.endswith("P")]
        if len(pairs) != 1:
            raise CouplingError(f"{node} has {len(pairs)} top-plate pairs, not one")
        pair = pairs[0]
        capacitance = 2 * plates[pair[0]][2] * unit_f + sum(extra.get(net, 0.0) for net in pair)
        result[f"vcmi{number}"] = sum(charges.get(net, 0.0) for net in pair) / capacitance
        into[node] = (charges.get(pair[0], 0.0) - charges.get(pair[1], 0.0)) / unit_f

    # differential, through the DC gains
    for node, label in (("VOUT", "vod"), ("V1", "v1d")):
        result[label] = sum(gains[(node, source)] * into[source] for source in INTEGRATORS)
    return result


def plate_offsets(extra, common, counts=None, unit_f=UNIT_F):
    """Differential offsets, in V, that unequal twin top plates give with a summing-node common-mode error.

    Each transfer takes the error (V, by integrator) times its own plate's
    capacitance from the summing node, so the difference of the twins' extra
    capacitance (F) turns the error into a differential charge.
    """
    counts = biquad_design.check_counts(read_counts() if counts is None else counts)
    gains = dc_gains(counts)
    into = {node: 0.0 for node in INTEGRATORS}
    for net, (integrator, _, _) in top_plates().items():
        if net.endswith("P"):
            if integrator not in common or not math.isfinite(common[integrator]):
                raise CouplingError(f"no finite common-mode error of {integrator}")
            difference = extra.get(net, 0.0) - extra.get(twin(net), 0.0)
            into[integrator] -= difference * common[integrator] / unit_f
    return {label: sum(gains[(node, source)] * into[source] for source in INTEGRATORS)
            for node, label in (("VOUT", "vod"), ("V1", "v1d"))}


# ============================================================================
# second method: the schematic with ideal capacitors added
# ============================================================================
def node(source):
    """Bench node of a clock inside the biquad, or of the bench's ground rail."""
    return "vss" if source == "VSS" else f"xdut.{source.lower()}"


def probe_deck(probes, corner="tt", reltol=None):
    """The offset bench at a corner with ideal capacitors from a clock or VSS to a net."""
    lines = bench_lines(biquad_offset.BENCH)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise CouplingError(f"{biquad_offset.BENCH} has no .end")
    corner = CORNERS[corner]
    body = set_params(lines[1:ends[-1]], {"vdd": corner.vdd})
    header = [lines[0], f"* corner {corner.name}", f".lib cornerMOSlv.lib {corner.mos}",
              f".lib cornerCAP.lib {corner.cap}", f".temp {corner.temp:g}", ".include biquad.spice"]
    added = [f"CPROBE{index} xdut.{net.lower()} {node(source)} {value:.6e}"
             for index, (source, net, value) in enumerate(probes)]

    # the bench's own reltol line is replaced, so no second line is left to win
    if reltol is not None:
        if not 0 < reltol <= 1e-3:
            raise CouplingError(f"reltol {reltol!r} must lie above 0 and at most the default 1e-3")
        body = [line for line in body if not RELTOL.match(line)]
        body.insert(0, f".options reltol={reltol:g}")
    return "\n".join(header + added + body + [".end", ""])


def probe_run(probes, netlist=SCHEMATIC, reltol=None):
    deck = probe_deck(probes, reltol=reltol)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CouplingError(f"cannot read {netlist} ({error.strerror or error})") from None
    result = spicerun.run(deck, {"biquad.spice": text}, (biquad_offset.DATA,), error=CouplingError,
                          timeout=TIMEOUT_S, deck_name="biquad_offset.sp", prefix="biquad-probe-", strict=True,
                          spiceinit=SPICEINIT)
    with tempfile.TemporaryDirectory(prefix="biquad-probe-post-") as folder:
        folder = Path(folder)
        (folder / "run.log").write_text(result.output)
        (folder / biquad_offset.DATA).write_text(result.files[biquad_offset.DATA])
        try:
            return biquad_offset.post(folder), result.cpu_s
        except RecordError as error:
            raise CouplingError(f"probe {probes}: {error}") from None


def parse_probe(word):
    """SOURCE:NET:FARAD with a clock or VSS as source, for example PH1:T222P:5f; + joins several."""
    probes = []
    for part in word.split("+"):
        fields = part.split(":")
        if len(fields) != 3:
            raise CouplingError(f"a probe is SOURCE:NET:FARAD, not {part!r}")
        source, net, text = fields[0].upper(), fields[1].upper(), fields[2]
        if source != "VSS":
            clock_level(source, PHASES[0], 1.0)
        if net not in top_plates() and net not in summing_nets():
            raise CouplingError(f"{net} is neither a summing node nor a top plate")
        try:
            value = spice_number(text)
        except ValueError:
            raise CouplingError(f"probe value {text!r} is not a number") from None
        if not 0 < value < 1e-12:
            raise CouplingError(f"probe value {text!r} must lie between 0 and 1 pF")
        probes.append((source, net, value))
    return probes


# ============================================================================
# command line
# ============================================================================
def show_table(arguments):
    capacitors = read_capacitors(arguments.netlist)
    table = coupling_table(capacitors)
    vdd = arguments.vdd
    charges = plate_charges(table, vdd)

    # couplings in fF, net charge in fC a period, all capacitance of the net in fF
    print(f"{'net':7}" + "".join(f"{clock:>8}" for clock in CLOCKS) + f"{'q_fC':>9}{'total_fF':>10}")
    for net, row in table.items():
        print(f"{net:7}" + "".join(f"{row[clock] * 1e15:8.4f}" for clock in CLOCKS)
              + f"{charges[net] * 1e15:9.4f}{total(capacitors, net) * 1e15:10.2f}")
    worst = imbalances(table)[0]
    print(f"worst_imbalance_ff = {(worst[3] - worst[4]) * 1e15:.4f} ({worst[2]} to {worst[0]} "
          f"{worst[3] * 1e15:.4f}, to {worst[1]} {worst[4] * 1e15:.4f})")

    extra = {net: total(capacitors, net) for net in top_plates()}
    found = predict(table, vdd, extra=extra)
    for name, value in found.items():
        print(f"{name}_predicted_uv = {value * 1e6:.2f}")
    if arguments.vcmi_mv:
        common = dict(zip(INTEGRATORS, (value * 1e-3 for value in arguments.vcmi_mv)))
        for name, value in plate_offsets(extra, common).items():
            print(f"{name}_plates_uv = {value * 1e6:.2f}")
            print(f"{name}_total_uv = {(value + found[name]) * 1e6:.2f}")


def show_probe(arguments):
    probes = [parse_probe(word) for word in arguments.probe]
    vdd = CORNERS["tt"].vdd
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda group: probe_run(group, reltol=arguments.reltol), [[]] + probes))
    (base, base_cpu), rest = found[0], found[1:]
    print(f"base: vod_uv = {base['vod_uv']:.2f}, v1d_uv = {base['v1d_uv']:.2f}, "
          f"vcmi1_error_mv = {base['vcmi1_error_mv']:.4f}, vcmi2_error_mv = {base['vcmi2_error_mv']:.4f}, "
          f"cpu_s = {base_cpu:.1f}")
    print(f"{'probe':34} {'figure':6} {'measured_uv':>12} {'predicted_uv':>12}")
    for group, (figures, cpu_s) in zip(probes, rest):
        table = {name: {clock: 0.0 for clock in CLOCKS} for name in [*summing_nets(), *top_plates()]}
        extra = {}
        for source, net, value in group:
            if source != "VSS":
                table[net][source] += value
            extra[net] = extra.get(net, 0.0) + value
        expected = predict(table, vdd, extra=extra)
        common = {"V1": figures["vcmi1_error_mv"] * 1e-3, "VOUT": figures["vcmi2_error_mv"] * 1e-3}
        for name, value in plate_offsets(extra, common).items():
            expected[name] += value
        label = " + ".join(f"{source} to {net} {value * 1e15:g} fF" for source, net, value in group)
        rows = (("vod", (figures["vod_uv"] - base["vod_uv"]) * 1e-6),
                ("v1d", (figures["v1d_uv"] - base["v1d_uv"]) * 1e-6),
                ("vcmi1", (figures["vcmi1_error_mv"] - base["vcmi1_error_mv"]) * 1e-3),
                ("vcmi2", (figures["vcmi2_error_mv"] - base["vcmi2_error_mv"]) * 1e-3))
        for name, measured in rows:
            print(f"{label:34} {name:6} {measured * 1e6:12.2f} {expected[name] * 1e6:12.2f}")
        print(f"{label:34} cpu_s = {cpu_s:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.biquad_coupling")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="clock couplings of an extracted netlist and the offsets they give")
    table.add_argument("--netlist", required=True, help="flat extracted netlist of the biquad")
    table.add_argument("--vdd", type=float, default=CORNERS["tt"].vdd)
    table.add_argument("--vcmi-mv", type=float, nargs=2, metavar=("VCMI1", "VCMI2"),
                       help="summing-node common-mode errors of the extracted run, for the plates' share")
    table.set_defaults(action=show_table)
    probe = commands.add_parser("probe", help="schematic offset bench with ideal capacitors added, a group a run")
    probe.add_argument("probe", nargs="+", metavar="SOURCE:NET:FARAD")
    probe.add_argument("--reltol", type=float, help="ngspice reltol of every run in place of the bench's")
    probe.set_defaults(action=show_probe)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (CouplingError, RecordError, ChecksError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
