# ============================================================================
# capacitance.py          group capacitance of a cap array netlist
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

from matchcells import spicerun
from matchcells.tech import get_tech, spice_number

FREQUENCY = 1e6
CORNER_FILE = "cornerCAP.lib"
CORNER = "cap_typ"
MODEL_FILE = "capacitors_mod.lib"
MODEL = "cmim_core"
SPICEINIT = spicerun.SPICEINIT
TIMEOUT_S = 60
FIGURE = re.compile(r"^im_(\d+)\s*=\s*(\S+)\s*$")


class CapacitanceError(RuntimeError):
    pass


# ============================================================================
# kit figures and hand value
# ============================================================================
def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CapacitanceError(f"cannot read kit model file {path} ({error})") from None


def _number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise CapacitanceError(f"{where}: {text!r} is not a number") from None


def corner_params(models, corner=CORNER):
    path = Path(models) / CORNER_FILE
    block = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", _read(path), re.I | re.M | re.S)
    if block is None:
        raise CapacitanceError(f"{path}: no .LIB {corner} section")
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", block.group(1), re.I | re.M):
        params[name.lower()] = value
    return params


def kit_figures(models=None, corner=CORNER):
    """CJ in F/um^2 and CJSW in F/um of cmim_core at a corner."""
    models = Path(models) if models else get_tech().models
    path = models / MODEL_FILE
    line = re.search(rf"^\.model\s+{MODEL}\s+C\s*\((.*?)\)", _read(path), re.I | re.M)
    if line is None:
        raise CapacitanceError(f"{path}: no .model {MODEL} line")
    fields = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.group(1))}
    params = corner_params(models, corner)

    figures = {}
    for key in ("CJ", "CJSW"):
        if key not in fields:
            raise CapacitanceError(f"{path}: {MODEL} has no {key}")
        value = fields[key]
        if re.fullmatch(r"[A-Za-z_]\w*", value):
            if value.lower() not in params:
                raise CapacitanceError(f"{models / CORNER_FILE}: {key}={value} is not a parameter of {corner}")
            value = params[value.lower()]
        figures[key] = _number(value, f"{MODEL} {key}")
    return figures


def hand_values(cell, models=None):
    """count * (CJ*w*l + CJSW*2*(w+l)) for every group of a CapArray, in F."""
    # cap_cmim passes w/sf and l/sf (sf = 1e-6) to cmim_core, so the model sees um
    figures = kit_figures(models)
    side = cell.unit
    unit = figures["CJ"] * side * side + figures["CJSW"] * 2 * (side + side)
    return {group: count * unit for group, count in zip(cell.group_names(), cell.group_counts())}


# ============================================================================
# deck, run and parse
# ============================================================================
def subcircuit(netlist):
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise CapacitanceError("no .subckt line in the netlist")


def port_groups(ports):
    return [port[:-2] for port in ports if port.endswith("_T") and f"{port[:-2]}_B" in ports]


def deck(netlist, ports, groups, frequency=FREQUENCY):
    """One copy of the array for each group, its top plate driven and every other port on ground."""
    name, _ = subcircuit(netlist)
    lines = [f"* group capacitance of {name}", f".lib {CORNER_FILE} {CORNER}", netlist.strip(), ""]
    for index, group in enumerate(groups, 1):
        nodes = [f"top_{index}" if port == f"{group}_T" else "0" for port in ports]
        lines.append(f"Xg{index} {' '.join(nodes)} {name}")
        lines.append(f"Vg{index} top_{index} 0 dc 0 ac 1")

    lines += ["", ".control", "set numdgt=12", f"ac lin 1 {frequency:.6e} {frequency:.6e}"]
    for index, _ in enumerate(groups, 1):
        lines.append(f"let im_{index} = imag(vg{index}#branch)")
        lines.append(f"print im_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, groups, frequency=FREQUENCY):
    """Capacitance of each group from the printed source currents."""
    currents = {}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("im_"):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise CapacitanceError(f"cannot parse ngspice line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CapacitanceError(f"cannot parse ngspice line {line!r}") from None
        index = int(match.group(1))
        if index in currents:
            raise CapacitanceError(f"ngspice printed im_{index} twice")
        currents[index] = value

    result = {}
    for index, group in enumerate(groups, 1):
        if index not in currents:
            raise CapacitanceError(f"ngspice printed no figure for group {group} (im_{index})")

        # i(V) flows into the source's plus node, so the current into the array is its negative
        farads = -currents[index] / (2 * math.pi * frequency)
        if not math.isfinite(farads) or farads <= 0:
            raise CapacitanceError(f"group {group} measured {farads:g} F, not a capacitance")
        result[group] = farads
    return result


def run(text, spiceinit=SPICEINIT, ngspice="ngspice", timeout=TIMEOUT_S):
    """Run a deck in batch mode in its own folder; returns the log."""
    result = spicerun.run(text, error=CapacitanceError, timeout=timeout, deck_name="deck.cir",
                          prefix="capacitance-", strict=True, spiceinit=spiceinit, ngspice=ngspice)
    return result.output


def measure(cell, ports=None, groups=None, frequency=FREQUENCY, **options):
    """{group: F} of a CapArray, or of its netlist text with its port list."""
    if isinstance(cell, str):
        netlist = cell
        ports = list(ports) if ports is not None else subcircuit(netlist)[1]
    else:
        netlist = cell.netlist()
        ports = list(cell.ports)
    present = port_groups(ports)
    groups = list(groups) if groups is not None else present
    if not groups:
        raise CapacitanceError(f"no group to measure among ports {ports}")
    absent = [group for group in groups if group not in present]
    if absent:
        raise CapacitanceError(f"no group {absent}: the array has {present}")
    return parse(run(deck(netlist, ports, groups, frequency), **options), groups, frequency)


# ============================================================================
# command line
# ============================================================================
def main(argv=None):
    from matchcells.catalog import cells
    from matchcells.primitives import CapArray

    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.capacitance")
    parser.parse_args(argv)
    print(f"{'cell':34} {'group':6} {'measured fF':>12} {'hand fF':>10} {'error %':>8}")
    for cell in cells():
        if not isinstance(cell, CapArray):
            continue
        hand = hand_values(cell)
        for group, farads in measure(cell).items():
            error = 100 * (farads / hand[group] - 1)
            print(f"{cell.name:34} {group:6} {farads * 1e15:12.3f} {hand[group] * 1e15:10.3f} {error:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
