# ============================================================================
# ota.py                  folded-cascode OTA with SC common-mode feedback
# ============================================================================
from dataclasses import dataclass, field
from pathlib import Path

from matchcells.cell import check_finger_width, check_integer, check_kit, check_length
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch
from matchcells.tech import MOS_MODELS
from matchcells.views import spice

PORTS = ["VDD", "VSS", "INP", "INM", "OUTP", "OUTM", "VCM", "IBIAS", "PH1", "PH1B", "PH2", "PH2B"]


@dataclass(frozen=True)
class Diode:
    """A diode-connected kit device that sets a cascode gate."""

    kind: str
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Ota:
    """Fully differential folded cascode, PMOS input pair, high-swing bias, SC CMFB.

    Device names follow the reference circuit: M1/M2 input pair, M3/M4 folding
    sources, M5/M6 NMOS cascodes, M7/M8 PMOS cascodes, M9/M10 PMOS sources and
    M0 the tail, which is a cascoded branch of the PMOS source mirror here.
    The NMOS cascodes are regulated by a common-source booster each (MA1/MA2),
    because the kit's NMOS output resistance alone leaves the gain near 53 dB.
    """

    name: str = "ota"
    pair: CcPair = field(default_factory=lambda: CcPair(kind="pmos", w=2.0, l=1.0, fingers=40, pattern="2d"))
    folding: CascodeMirror = field(default_factory=lambda: CascodeMirror(
        kind="nmos", w=2.0, l=2.0, w_cascode=1.0, l_cascode=1.0, ratios=(8, 8), taps=True,
        split_cascode=True))
    boosters: CcPair = field(default_factory=lambda: CcPair(kind="nmos", w=2.0, l=1.0, fingers=8, pattern="1d"))
    sources: CascodeMirror = field(default_factory=lambda: CascodeMirror(
        kind="pmos", w=8.0, l=2.0, w_cascode=8.0, l_cascode=0.5, ratios=(2, 2, 2, 8, 2, 1, 1)))
    bias: CascodeMirror = field(default_factory=lambda: CascodeMirror(
        kind="nmos", w=2.0, l=2.0, w_cascode=2.0, l_cascode=1.0, ratios=(3, 3, 3)))
    cascode_diode_n: Diode = field(default_factory=lambda: Diode("nmos", 1.0, 2.0, 1))
    cascode_diode_p: Diode = field(default_factory=lambda: Diode("pmos", 12.0, 2.0, 6))
    cmfb_caps: CapArray = field(default_factory=lambda: CapArray(unit=3.0, groups=(("CC", 8), ("CS", 2))))
    signal_switch: CmosSwitch = field(default_factory=lambda: CmosSwitch(w_n=1.0, l_n=0.13, w_p=2.0, l_p=0.13))
    bias_switch: CmosSwitch = field(default_factory=lambda: CmosSwitch(style="nmos", w_n=1.0, l_n=0.13))
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name={self.name!r} is not an identifier")
        checks = [("pair", self.pair, CcPair), ("folding", self.folding, CascodeMirror),
                  ("boosters", self.boosters, CcPair), ("sources", self.sources, CascodeMirror),
                  ("bias", self.bias, CascodeMirror), ("cascode_diode_n", self.cascode_diode_n, Diode),
                  ("cascode_diode_p", self.cascode_diode_p, Diode), ("cmfb_caps", self.cmfb_caps, CapArray),
                  ("signal_switch", self.signal_switch, CmosSwitch), ("bias_switch", self.bias_switch, CmosSwitch)]
        for name, value, kind in checks:
            if not isinstance(value, kind):
                raise ValueError(f"{name}={value!r} is not a {kind.__name__}")
        kinds = {"pair": (self.pair, "pmos"), "sources": (self.sources, "pmos"),
                 "folding": (self.folding, "nmos"), "boosters": (self.boosters, "nmos"),
                 "bias": (self.bias, "nmos"), "cascode_diode_n": (self.cascode_diode_n, "nmos"),
                 "cascode_diode_p": (self.cascode_diode_p, "pmos")}
        for name, (part, kind) in kinds.items():
            if part.kind != kind:
                raise ValueError(f"{name} must be {kind}, not {part.kind}")
        if len(self.folding.ratios) != 2 or not self.folding.taps or not self.folding.split_cascode:
            raise ValueError(f"folding={self.folding.name} needs two branches, their taps and split "
                             f"cascode gates")
        if len(self.sources.ratios) != 7:
            raise ValueError(f"sources ratios={self.sources.ratios} must hold the reference, two outputs, "
                             f"the tail, the cascode-bias feed and two booster loads")
        if len(self.bias.ratios) != 3:
            raise ValueError(f"bias ratios={self.bias.ratios} must hold the reference and two feeds")
        if self.signal_switch.style != "cmos" or self.bias_switch.style != "nmos":
            raise ValueError("signal_switch must be a cmos switch and bias_switch an nmos switch")
        names = [group for group, _ in self.cmfb_caps.groups]
        if names != ["CC", "CS"]:
            raise ValueError(f"cmfb_caps groups {names} must be CC and CS")
        for label in ("cascode_diode_n", "cascode_diode_p"):
            diode = getattr(self, label)
            check_integer(f"{label} fingers", diode.fingers, minimum=1, maximum=64)
            check_finger_width(f"{label} w/fingers", diode.w / diode.fingers, tech.limit_um(f"{diode.kind}_minW"),
                               tech.limit_um(f"{diode.kind}_maxW"))
            check_length(f"{label} l", diode.l, tech.limit_um(f"{diode.kind}_minL"),
                         maximum_um=tech.limit_um(f"{diode.kind}_maxL"))

    @property
    def ports(self):
        return list(PORTS)

    def parts(self):
        return [self.pair, self.folding, self.boosters, self.sources, self.bias, self.cmfb_caps,
                self.signal_switch, self.bias_switch]

    def devices(self):
        pair, fold, src, bias = self.pair, self.folding, self.sources, self.bias
        diode_n, diode_p = self.cascode_diode_n, self.cascode_diode_p
        lines = [
            "* input pair M1 (INP) and M2 (INM)",
            f"XPAIR FM FP INP INM TAIL VDD {pair.name}",
            "* folding sources M3/M4 under CMFB control, NMOS cascodes M5/M6 regulated by MA1/MA2",
            f"XFOLD VCMFB GAM GAP VSS OUTM OUTP FM FP VSS {fold.name}",
            f"XBOOST GAM GAP FM FP VSS VSS {self.boosters.name}",
            "* PMOS sources M9/M10, cascodes M7/M8, tail M0, cascode-bias feed, booster loads",
            f"XSRC VBP VCP VDD VBP OUTM OUTP TAIL VCN GAM GAP VDD {src.name}",
            "* bias reference from IBIAS, feeds to the PMOS reference and the PMOS cascode diode",
            f"XBIAS IBIAS VCN VSS IBIAS VBP VCP VSS {bias.name}",
            "* cascode gate diodes",
            spice.mos_line("MCN", "VCN", "VCN", "VSS", "VSS", MOS_MODELS["nmos"], diode_n.w, diode_n.l,
                           diode_n.fingers),
            spice.mos_line("MCP", "VCP", "VCP", "VDD", "VDD", MOS_MODELS["pmos"], diode_p.w, diode_p.l,
                           diode_p.fingers),
            "* switched-capacitor common-mode feedback",
            f"XCAPS VCMFB OUTP VCMFB OUTM XSP YSP XSM YSM VSS {self.cmfb_caps.name}",
            f"XS1P YSP VCM PH1 PH1B VDD VSS {self.signal_switch.name}",
            f"XS1M YSM VCM PH1 PH1B VDD VSS {self.signal_switch.name}",
            f"XS2P YSP OUTP PH2 PH2B VDD VSS {self.signal_switch.name}",
            f"XS2M YSM OUTM PH2 PH2B VDD VSS {self.signal_switch.name}",
            f"XS3P XSP IBIAS PH1 PH1B VSS {self.bias_switch.name}",
            f"XS3M XSM IBIAS PH1 PH1B VSS {self.bias_switch.name}",
            f"XS4P XSP VCMFB PH2 PH2B VSS {self.bias_switch.name}",
            f"XS4M XSM VCMFB PH2 PH2B VSS {self.bias_switch.name}",
        ]
        self._check_ports()
        return lines

    def _check_ports(self):
        expected = {
            self.pair.name: 6, self.folding.name: 9, self.boosters.name: 6, self.sources.name: 11,
            self.bias.name: 7, self.cmfb_caps.name: 9, self.signal_switch.name: 6, self.bias_switch.name: 5,
        }
        for part in self.parts():
            if len(part.ports) != expected[part.name]:
                raise RuntimeError(f"{part.name} has ports {part.ports}, the OTA wiring expects "
                                   f"{expected[part.name]}")

    def netlist(self):
        seen = []
        texts = [spice.subcircuit(self.name, self.ports, self.devices(), "matchcells.blocks.ota")]
        for part in self.parts():
            if part.name in seen:
                continue
            seen.append(part.name)
            texts.append(part.netlist())
        return "\n".join(texts)

    def write(self, build):
        build = Path(build)
        text = self.netlist()
        (build / "netlist").mkdir(parents=True, exist_ok=True)
        target = build / "netlist" / f"{self.name}.spice"
        target.write_text(text)
        return target
