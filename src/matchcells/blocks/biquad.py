# ============================================================================
# biquad.py               fully differential SC biquad low-pass filter
# ============================================================================
import tomllib

import klayout.db as db
from dataclasses import dataclass
from pathlib import Path

from matchcells.blocks import biquad_layout
from matchcells.blocks.clockgen import ClockGen
from matchcells.blocks.ota import Ota
from matchcells.cell import Cell, check_kit, check_length, check_number
from matchcells.primitives import CapArray, CascodeMirror, CmosSwitch
from matchcells.primitives.cap_array import unit_maximum_um
from matchcells.tech import MOS_MODELS
from matchcells.views import spice

ROOT      = Path(__file__).resolve().parents[3]
REFERENCE = ROOT / "benches" / "biquad_reference.toml"

PORTS  = ["VDD", "VSS", "CLK", "INP", "INM", "OUTP", "OUTM", "VCM", "VCMI", "IBIAS"]
SIDES  = ("P", "M")
PHASES = ("PH1", "PH2")
NAMES  = ("CA", "CB", "C1", "C2", "C3", "C4")

# chosen unit, 110 fF (biquad note, section 4.3)
UNIT_UM = 8.5


# ============================================================================
# switched-capacitor branches
# ============================================================================
@dataclass(frozen=True)
class Branch:
    """A stray-insensitive switched capacitor.

    The bottom plate sits on the source (sense +1) or on the source's twin in the
    other half circuit (sense -1) during the sample phase and on VCM otherwise. The
    top plate sits on the integrator's summing node during the transfer phase and on
    VCMI otherwise. Sample equal to transfer is the delay-free, inverting form.
    """

    capacitor: str
    source: str
    integrator: str
    sample: str
    transfer: str
    sense: int


# Low-Q loop: OTA1 integrates on PH1 and holds through PH2, OTA2 integrates on
# PH2, and C4 discharges every PH1, so it damps CB like a resistor.
INPUT       = "VIN"
INTEGRATORS = {"V1": "CA", "VOUT": "CB"}
BRANCHES = (
    Branch("C1", INPUT, "V1", "PH2", "PH1", -1),
    Branch("C3", "VOUT", "V1", "PH2", "PH1", +1),
    Branch("C2", "V1", "VOUT", "PH2", "PH2", +1),
    Branch("C4", "VOUT", "VOUT", "PH2", "PH2", +1),
)

# Signal switch Wn of each capacitor (Wp twice that), from the on-resistance at the
# slow cold crossing (biquad note, section 5).
SIGNAL_WN = {"C1": 1.0, "C3": 1.0, "C2": 2.5, "C4": 2.0}

# Summing-node switch W of each top-plate node. The capacitors of one integrator
# and one phase pair share a top plate, so each switch serves their sum: 3.76 kohm
# for W 1 and 1.62 kohm for W 2 at 0.3 V, mos_ss, 1.08 V, -40 C.
SUMMING_W = {"V1": 1.0, "VOUT": 2.0}


def other(phase):
    return PHASES[1 - PHASES.index(phase)]


def read_reference(path=REFERENCE):
    """The committed reference as a dict; a missing or garbled file raises ValueError."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"no biquad reference at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not TOML: {error}") from None


def read_counts(path=REFERENCE):
    """Units a side of each capacitor, from the committed reference."""
    data = read_reference(path)
    counts = data.get("counts")
    if not isinstance(counts, dict):
        raise ValueError(f"{path} has no [counts] table")
    return counts


def check_counts(counts):
    if not isinstance(counts, dict):
        raise ValueError(f"counts={counts!r} is not a dict of {NAMES}")
    missing = [name for name in NAMES if name not in counts]
    unknown = sorted(set(counts) - set(NAMES), key=str)
    if missing or unknown:
        raise ValueError(f"counts must name exactly {NAMES}: missing {missing}, unknown {unknown}")
    for name in NAMES:
        value = counts[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
            raise ValueError(f"counts[{name}]={value!r} is not an even integer of at least 2, which "
                             f"CapArray needs to place both halves point-symmetric")
    return {name: counts[name] for name in NAMES}


# ============================================================================
# the block
# ============================================================================
@dataclass(frozen=True)
class Biquad(Cell):
    """Two-integrator loop of two OTAs, two capacitor arrays, switches, clock and bias.

    Half circuit P carries INP, V1P (OTA1 OUTP) and OUTP (OTA2 OUTP). Each integrating
    capacitor runs from an OTA output to the input that makes its feedback negative,
    so the summing node S1P is OTA1's INM. A branch of sense -1 takes its source from
    the other half. IBIAS sinks into an NMOS cascode mirror, whose outputs feed a PMOS
    cascode mirror that sources one copy into each OTA's IBIAS port.
    """

    unit: float = UNIT_UM
    counts: dict = None
    ota: Ota = None
    clockgen: ClockGen = None
    name: str = "biquad"
    kit: str = "ihp-sg13g2"

    generator = "matchcells.blocks.biquad"
    lef_cover = True

    def __post_init__(self):
        tech = check_kit(self.kit)
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name={self.name!r} is not an identifier")
        check_length("unit", self.unit, tech.limit_um("cmim_minLW"), maximum_um=unit_maximum_um(tech))
        object.__setattr__(self, "counts", check_counts(read_counts() if self.counts is None else self.counts))
        if self.ota is None:
            object.__setattr__(self, "ota", Ota.from_spec())
        if self.clockgen is None:
            object.__setattr__(self, "clockgen", ClockGen())
        for label, value, kind in (("ota", self.ota, Ota), ("clockgen", self.clockgen, ClockGen)):
            if not isinstance(value, kind):
                raise ValueError(f"{label}={value!r} is not a {kind.__name__}")
        for capacitor, w_n in SIGNAL_WN.items():
            check_number(f"signal switch Wn of {capacitor}", w_n, minimum=0)

    @property
    def ports(self):
        return list(PORTS)

    # parts
    def arrays(self):
        """One CapArray an integrator: its integrating capacitor first, then the branches into it."""
        found = {}
        for node, integrating in INTEGRATORS.items():
            groups = [(integrating, self.counts[integrating])]
            groups += [(branch.capacitor, self.counts[branch.capacitor]) for branch in BRANCHES
                       if branch.integrator == node]
            found[node] = CapArray(unit=self.unit, groups=tuple(groups), split_tracks=True)
        return found

    def signal_switch(self, capacitor):
        w_n = SIGNAL_WN[capacitor]
        return CmosSwitch(w_n=w_n, l_n=0.13, w_p=2 * w_n, l_p=0.13)

    def summing_switch(self, integrator):
        return CmosSwitch(style="nmos", w_n=SUMMING_W[integrator], l_n=0.13)

    def bias_sources(self):
        """PMOS reference and two outputs at the current density of the OTA's own sources."""
        sources = self.ota.sources
        return CascodeMirror(kind="pmos", w=sources.w, l=sources.l, w_cascode=sources.w_cascode,
                             l_cascode=sources.l_cascode, ratios=(1, 1, 1), unit_fingers=sources.unit_fingers)

    def bias_sinks(self):
        return self.ota.bias

    def cascode_diode(self):
        return self.ota.cascode_diode_p

    def parts(self):
        """Every primitive instantiated directly, each name once."""
        listed = [*self.arrays().values(), self.bias_sinks(), self.bias_sources()]
        listed += [self.signal_switch(branch.capacitor) for branch in BRANCHES]
        listed += [self.summing_switch(node) for node in INTEGRATORS]
        unique, seen = [], set()
        for part in listed:
            if part.name not in seen:
                seen.add(part.name)
                unique.append(part)
        return unique

    # nets
    @staticmethod
    def net(node, side):
        """The net of a model node on one side."""
        if node == INPUT:
            return f"IN{side}"
        if node == "VOUT":
            return f"OUT{side}"
        if node == "V1":
            return f"V1{side}"
        raise ValueError(f"unknown node {node!r}")

    @staticmethod
    def summing(node, side):
        return f"S{list(INTEGRATORS).index(node) + 1}{side}"

    @staticmethod
    def top_plate(branch, side):
        """Top plates of the branches of one integrator and one phase pair are one net."""
        return f"T{list(INTEGRATORS).index(branch.integrator) + 1}{branch.sample[-1]}{branch.transfer[-1]}{side}"

    # netlist
    def devices(self):
        lines = ["* clock phases from CLK",
                 f"XCLK VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB {self.clockgen.name}"]

        # bias: IBIAS into the NMOS mirror, turned round by the PMOS mirror
        sinks, sources, diode = self.bias_sinks(), self.bias_sources(), self.cascode_diode()
        lines += ["* bias: IBIAS into the NMOS mirror, whose outputs feed the PMOS reference and its",
                  "* cascode gate diode; the PMOS mirror sources one copy into each OTA",
                  f"XBN NBG IBIAS VSS IBIAS PBG PCG NBG NB1 NB2 VSS {sinks.name}",
                  f"XBP PBG PCG VDD PBG IB1 IB2 VDD {sources.name}",
                  spice.mos_line("MPC", "PCG", "PCG", "VDD", "VDD", MOS_MODELS["pmos"], diode.w, diode.l,
                                 diode.fingers)]

        # integrators
        lines.append("* OTA1 integrates on CA, OTA2 on CB; each summing node is the input fed back from its output")
        for index, node in enumerate(INTEGRATORS, start=1):
            out_p, out_m = self.net(node, "P"), self.net(node, "M")
            lines.append(f"XOTA{index} VDD VSS {self.summing(node, 'M')} {self.summing(node, 'P')} {out_p} {out_m} "
                         f"VCM IB{index} PH1 PH1B PH2 PH2B {self.ota.name}")

        # capacitor arrays, top plates facing the summing nodes
        lines.append("* capacitor arrays: top plates on the summing side, bottom plates on the signal side")
        for index, (node, array) in enumerate(self.arrays().items(), start=1):
            nets = []
            for group, _ in array.groups:
                for side in SIDES:
                    if group == INTEGRATORS[node]:
                        nets += [self.summing(node, side), self.net(node, side)]
                    else:
                        branch = self.branch(group)
                        nets += [self.top_plate(branch, side), f"B{group}{side}"]
            lines.append(f"XARR{index} {' '.join(nets)} VSS {array.name}")

        # switches
        lines.append("* bottom plates: CmosSwitch to the source on the sample phase, to VCM on the other")
        for branch in BRANCHES:
            cell = self.signal_switch(branch.capacitor)
            for side in SIDES:
                source_side = side if branch.sense > 0 else SIDES[1 - SIDES.index(side)]
                bottom = f"B{branch.capacitor}{side}"
                sample, rest = branch.sample, other(branch.sample)
                lines.append(f"XSS{branch.capacitor}{side} {bottom} {self.net(branch.source, source_side)} "
                             f"{sample} {sample}B VDD VSS {cell.name}")
                lines.append(f"XSV{branch.capacitor}{side} {bottom} VCM {rest} {rest}B VDD VSS {cell.name}")
        lines.append("* top plates: nmos_switch to the summing node or VCMI, on the early phases")
        for key, (branch, side) in self.top_plates().items():
            cell = self.summing_switch(branch.integrator)
            transfer, rest = branch.transfer, other(branch.transfer)
            lines.append(f"XST{key} {key} {self.summing(branch.integrator, side)} {transfer}E {transfer}EB VSS "
                         f"{cell.name}")
            lines.append(f"XSI{key} {key} VCMI {rest}E {rest}EB VSS {cell.name}")
        self._check_ports()
        return lines

    def branch(self, capacitor):
        for branch in BRANCHES:
            if branch.capacitor == capacitor:
                return branch
        raise ValueError(f"no branch for {capacitor}")

    def top_plates(self):
        """{net: (first branch, side)} of every shared top-plate net."""
        found = {}
        for branch in BRANCHES:
            for side in SIDES:
                found.setdefault(self.top_plate(branch, side), (branch, side))
        return found

    def _check_ports(self):
        expected = {"ota": 12, "clockgen": 11}
        for label, cell in (("ota", self.ota), ("clockgen", self.clockgen)):
            if len(cell.ports) != expected[label]:
                raise RuntimeError(f"{cell.name} has ports {cell.ports}, the biquad wiring expects "
                                   f"{expected[label]}")
        if len(self.bias_sinks().ports) != 10 or len(self.bias_sources().ports) != 7:
            raise RuntimeError("the bias mirrors' ports differ from the biquad wiring")

    def netlist(self):
        texts = [spice.subcircuit(self.name, self.ports, self.devices(), "matchcells.blocks.biquad")]
        seen = set()
        for part in [*self.ota.parts(), *self.parts()]:
            if part.name not in seen:
                seen.add(part.name)
                texts.append(part.netlist())
        texts.insert(1, spice.subcircuit(self.ota.name, self.ota.ports, self.ota.devices(), "matchcells.blocks.ota"))
        texts.insert(2, self.clockgen.netlist())
        return "\n".join(texts)

    def instances(self):
        """{instance: (cell, {port: net})} of every subcircuit instance, from the netlist lines."""
        arrays = self.arrays()
        cells = {"XCLK": self.clockgen, "XBN": self.bias_sinks(), "XBP": self.bias_sources(),
                 "XOTA1": self.ota, "XOTA2": self.ota, "XARR1": arrays["V1"], "XARR2": arrays["VOUT"]}
        found = {}
        for line in self.devices():
            words = line.split()
            if not words or words[0].startswith("*") or words[0] == "XMPC":
                continue
            name = words[0]
            if name in cells:
                cell = cells[name]
            elif name[:3] in ("XSS", "XSV"):
                cell = self.signal_switch(name[3:-1])
            elif name[:3] in ("XST", "XSI"):
                cell = self.summing_switch(list(INTEGRATORS)[int(name[4]) - 1])
            else:
                raise RuntimeError(f"{name} is no instance the biquad layout knows")
            if words[-1] != cell.name or len(words) - 2 != len(cell.ports):
                raise RuntimeError(f"{name} does not instantiate {cell.name} with its {len(cell.ports)} ports")
            found[name] = (cell, dict(zip(cell.ports, words[1:-1])))
        return found

    @staticmethod
    def integrators():
        return dict(INTEGRATORS)

    @staticmethod
    def branches():
        return BRANCHES

    def draw(self, canvas):
        return biquad_layout.draw(self, canvas)

    def matched(self):
        """Matched sets of the drawn biquad as (part, box, groups) entries, as Ota.matched() gives them.

        The OTAs' own entries are carried over through their placements; the arrays and
        the bias mirrors add theirs.
        """
        if not hasattr(self, "_origin"):
            self.layout()
        left, bottom = self._origin
        parts = self._placed

        def corners(box):
            return ((box.left - left) / 1000, (box.bottom - bottom) / 1000, (box.right - left) / 1000,
                    (box.top - bottom) / 1000)

        entries = []
        for name in ("XOTA1", "XOTA2"):
            for part, box, groups in self.ota.matched():
                inner = db.Box(*(round(value * 1000) for value in box)).transformed(parts[name].trans)
                entries.append((f"{name} {part}", corners(inner), groups))
        for name in ("XARR1", "XARR2", "XBN", "XBP"):
            cell, _ = self.instances()[name]
            for part, groups in cell.matched_groups():
                entries.append((f"{name} {part}", corners(parts[name].box), groups))
        return entries


__all__ = ["Biquad", "Branch", "BRANCHES", "INPUT", "INTEGRATORS", "SIGNAL_WN", "SUMMING_W"]
