# ============================================================================
# injection.py            switch charge-injection bench runner
# ============================================================================
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matchcells import spicerun
from matchcells.catalog import cells
from matchcells.primitives import CmosSwitch
from matchcells.tech import get_tech

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches"
DECK = BENCHES / "switch_injection.sp"
SPICEINIT = BENCHES / ".spiceinit"

LEVELS = (0.4, 0.6, 0.8)
BUILDS = ("dummies", "bare")
FIGURES = ("supply_v", "hold_f", "vth_v", "cov_f", "before", "after", "final")
NETS = {"A": "a", "B": "b", "PH": "ph", "PHB": "phb", "VDD": "vdd", "VSS": "vss"}

WORKERS = 2
TIMEOUT_S = 300
SETTLE_MV = 0.01
BAND = 0.35
HAND_LEVEL = 0.6
EPSILON_0 = 8.8541878128e-12

DUMMY = re.compile(r"XM[NP]D", re.IGNORECASE)
ERROR = re.compile(r"error|failed|fatal|abort", re.IGNORECASE)


class InjectionError(RuntimeError):
    pass


# switches under test
def switches():
    """The first catalogued CMOS switch and the first NMOS-only one."""
    found = {}
    for cell in cells():
        if isinstance(cell, CmosSwitch):
            found.setdefault(cell.style, cell)
    missing = {"cmos", "nmos"} - set(found)
    if missing:
        raise InjectionError(f"the catalogue holds no {sorted(missing)} switch")
    return [found["cmos"], found["nmos"]]


def level_tag(level):
    return f"{level:g}".replace(".", "p")


# netlists
def is_dummy(line):
    words = line.split()
    return bool(words) and DUMMY.match(words[0]) is not None


def bare_netlist(text):
    """The subcircuit with the dummy instances dropped (XMNDA, XMPDB and so on)."""
    return "".join(line for line in text.splitlines(keepends=True) if not is_dummy(line))


def instance(cell):
    return f"XDUT {' '.join(NETS[port] for port in cell.ports)} {cell.name}"


def dut_text(cell, vin):
    return "\n".join(["* switch under test, written by matchcells.characterise.injection",
                      f".param vin={vin:g}",
                      ".include cell.spice",
                      instance(cell), ""])


# ngspice output
def parse(text, names=FIGURES):
    """The figures of one run; any error line, bad value or missing figure raises."""
    return spicerun.figures(text, names, InjectionError, ERROR)


def simulate(cell, vin, netlist=None, deck=DECK):
    """Figures of one run in a fresh folder; netlist defaults to the cell's own."""
    netlist = cell.netlist() if netlist is None else netlist
    deck = Path(deck)
    if not deck.is_file():
        raise InjectionError(f"{deck}: no such file")
    files = {"cell.spice": netlist, "dut.spice": dut_text(cell, vin)}
    try:
        result = spicerun.run(deck.read_text(), files, error=InjectionError, timeout=TIMEOUT_S,
                              deck_name=deck.name, prefix="injection-", spiceinit=SPICEINIT)
        return settled(parse(result.output))
    except InjectionError as error:
        raise InjectionError(f"{cell.name} at {vin:g} V: {error}") from None


def settled(figures):
    drift = (figures["final"] - figures["after"]) * 1e3
    if abs(drift) > SETTLE_MV:
        raise InjectionError(f"hold voltage not settled: final differs from after by {drift:.4f} mV")
    return figures


def step_mv(figures):
    return (figures["after"] - figures["before"]) * 1e3


# bench
def measure(switch_cells=None, levels=LEVELS):
    """{cell name: {(level, build): figures}} over every level, with and without dummies."""
    switch_cells = switches() if switch_cells is None else switch_cells
    jobs = []
    for cell in switch_cells:
        for level in levels:
            jobs.append((cell, level, "dummies", cell.netlist()))
            jobs.append((cell, level, "bare", bare_netlist(cell.netlist())))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(simulate, cell, level, netlist) for cell, level, _, netlist in jobs]
        figures = [run.result() for run in runs]

    results = {cell.name: {} for cell in switch_cells}
    for (cell, level, build, _), values in zip(jobs, figures):
        results[cell.name][(level, build)] = values
    return results


def steps(results):
    return {name: {key: step_mv(values) for key, values in points.items()}
            for name, points in results.items()}


def problems(step_table):
    """Every level at which the dummies fail to reduce the step magnitude."""
    found = []
    for name, points in step_table.items():
        for level in sorted({level for level, _ in points}):
            try:
                dummies, bare = points[(level, "dummies")], points[(level, "bare")]
            except KeyError as error:
                raise InjectionError(f"{name} at {level:g} V: no {error.args[0][1]} figure") from None
            if abs(dummies) >= abs(bare):
                found.append(f"{name} at {level:g} V: step {dummies:+.4f} mV with dummies, "
                             f"{bare:+.4f} mV bare")
    return found


def worst(values):
    """The value of largest magnitude, the first one on a tie."""
    values = list(values)
    if not values:
        raise InjectionError("no steps to pick the worst from")
    return max(values, key=abs)


# hand calculation
def model_block(text, model):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".model" and words[1] == model:
            block = [line]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                block.append(following)
            return "\n".join(block)
    raise InjectionError(f"model {model} is not in the kit's parameter file")


def oxide_capacitance(models=None, model="sg13g2_lv_nmos_psp", corner="mos_tt"):
    """Cox in F/m2 from toxo and epsroxo of the kit model, with the corner's toxo factor."""
    models = get_tech().models if models is None else Path(models)
    try:
        block = model_block((models / "sg13g2_moslv_parm.lib").read_text(), model)
        corners = (models / "cornerMOSlv.lib").read_text()
    except OSError as error:
        raise InjectionError(f"kit model file unreadable: {error}") from None

    thickness = re.search(r"\btoxo\s*=\s*'?\s*([0-9.eE+-]+)\s*(?:\*\s*(\w+))?", block)
    permittivity = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", block)
    if not thickness or not permittivity:
        raise InjectionError(f"model {model} gives no toxo or epsroxo")
    tox = float(thickness.group(1))
    if thickness.group(2):
        section = re.search(rf"^\.LIB\s+{corner}\b(.*?)^\.ENDL", corners, re.M | re.S | re.I)
        factor = section and re.search(rf"\.param\s+{thickness.group(2)}\s*=\s*([0-9.eE+-]+)",
                                       section.group(1))
        if not factor:
            raise InjectionError(f"corner {corner} does not set {thickness.group(2)}")
        tox *= float(factor.group(1))
    return float(permittivity.group(1)) * EPSILON_0 / tox


def hand_value(figures, vin, w_um, l_um, cox):
    """Half the channel charge plus the overlap feedthrough after turn-off, in mV."""
    supply, hold = figures["supply_v"], figures["hold_f"]
    vth, overlap = figures["vth_v"], figures["cov_f"]
    charge = w_um * l_um * 1e-12 * cox * (supply - vin - vth)
    channel = -charge / (2 * hold) * 1e3
    feedthrough = -overlap * (vin + vth) / (hold + overlap) * 1e3
    return {"vth_v": vth, "cox_ff_um2": cox * 1e3, "cov_ff": overlap * 1e15, "qch_fc": charge * 1e15,
            "channel_mv": channel, "feedthrough_mv": feedthrough, "hand_mv": channel + feedthrough}


def agrees(simulated, hand, band=BAND):
    return simulated * hand > 0 and abs(simulated - hand) <= band * abs(hand)


def hand_check(results, cell, level=HAND_LEVEL):
    figures = results[cell.name][(level, "bare")]
    check = hand_value(figures, level, cell.w_n, cell.l_n, oxide_capacitance())
    check["sim_mv"] = step_mv(figures)
    check["sim_over_hand"] = check["sim_mv"] / check["hand_mv"]
    return check


# report
def run():
    """Steps of both switches, the hand check and the verdict."""
    switch_cells = switches()
    results = measure(switch_cells)
    step_table = steps(results)
    check_cell = next(cell for cell in switch_cells if cell.style == "nmos")
    found = problems(step_table)
    return {"steps": step_table, "hand": hand_check(results, check_cell), "hand_cell": check_cell.name,
            "problems": found, "passed": not found}


def report(outcome):
    lines = []
    for name, points in outcome["steps"].items():
        lines.append(name)
        for level, build in sorted(points, key=lambda key: (key[0], BUILDS.index(key[1]))):
            figure = f"step_mv_{level_tag(level)}_{build}"
            lines.append(f"    {figure:<24} = {points[(level, build)]:9.4f}")
        for build in BUILDS:
            picked = worst(value for (_, kind), value in points.items() if kind == build)
            lines.append(f"    {'worst_mv_' + build:<24} = {picked:9.4f}")
    lines.append(f"hand check of {outcome['hand_cell']} bare at {HAND_LEVEL:g} V")
    for name, value in outcome["hand"].items():
        lines.append(f"    {name:<24} = {value:9.4f}")
    for problem in outcome["problems"]:
        lines.append(f"FAIL dummies do not reduce the step: {problem}")
    lines.append(f"verdict = {'pass' if outcome['passed'] else 'fail'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.injection")
    parser.parse_args(argv)
    try:
        outcome = run()
    except InjectionError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(report(outcome)))
    return 0 if outcome["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
