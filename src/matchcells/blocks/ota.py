# ============================================================================
# ota.py                  folded-cascode OTA with SC common-mode feedback
# ============================================================================
import math
from contextlib import contextmanager
from dataclasses import dataclass, field
from fractions import Fraction

from matchcells.blocks import ota_layout
from matchcells.cell import Cell, check_finger_width, check_integer, check_kit, check_length, check_number
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch
from matchcells.primitives.cap_array import MAX_UNITS
from matchcells.primitives.cascode_mirror import MAX_RATIO, MAX_ROW_PAIRS
from matchcells.primitives.cc_pair import MAX_FINGERS
from matchcells.sizing import size
from matchcells.sizing.gmid import GMID_MAX, GMID_MIN, LENGTHS_UM, VGS_STOP_V
from matchcells.tech import MOS_MODELS
from matchcells.views import spice

PAIR_UNIT_FINGERS = 4
FINGER_FLOOR_UM   = 0.3
PORTS = ["VDD", "VSS", "INP", "INM", "OUTP", "OUTM", "VCM", "IBIAS", "PH1", "PH1B", "PH2", "PH2B"]

# ============================================================================
# spec fields by bound
# ============================================================================
CURRENTS   = ("ibias", "pair_current", "output_current", "booster_current")
GM_IDS     = ("pair_gm_id", "stack_gm_id", "cascode_gm_id", "pmos_cascode_gm_id", "booster_gm_id",
              "source_gm_id")
AREAS      = ("pair_area", "folding_area", "source_area")
VOLTAGES   = ("source_margin", "body_shift")
ROW_PAIRS  = ("folding_row_pairs", "source_row_pairs")
CAP_COUNTS = ("cmfb_cc", "cmfb_cs")

# length field: (device kind, sized from the gm/ID tables)
LENGTHS = {"pair_length":         ("pmos", True),
           "folding_length":      ("nmos", True),
           "cascode_length":      ("nmos", True),
           "booster_length":      ("nmos", True),
           "source_length":       ("pmos", True),
           "pmos_cascode_length": ("pmos", True),
           "bias_cascode_length": ("nmos", False)}

SOURCE_BRANCHES = ("ibias", "output_current", "output_current", "2 x pair_current", "booster_current",
                   "booster_current")


def _picoamps(current):
    return round(current * 1e12)


@dataclass(frozen=True)
class OtaSpec:
    """Currents, gm/ID targets, lengths and minimum areas from which the OTA is sized."""

    ibias: float = 5e-6
    pair_current: float = 10e-6
    output_current: float = 5e-6
    booster_current: float = 5e-6

    pair_gm_id: float = 22.0
    stack_gm_id: float = 18.0
    cascode_gm_id: float = 25.0
    pmos_cascode_gm_id: float = 25.0
    booster_gm_id: float = 24.0
    source_gm_id: float = 22.0

    pair_length: float = 1.0
    folding_length: float = 2.0
    cascode_length: float = 1.0
    booster_length: float = 1.0
    source_length: float = 1.0
    pmos_cascode_length: float = 0.5
    bias_cascode_length: float = 1.0

    pair_area: float = 16.0
    folding_area: float = 144.0
    source_area: float = 32.0

    source_margin: float = 0.03
    body_shift: float = 0.03
    finger: float = 2.0

    folding_row_pairs: int = 2
    source_row_pairs: int = 1

    cmfb_unit: float = 4.25
    cmfb_cc: int = 4
    cmfb_cs: int = 2

    def __post_init__(self):
        tech = check_kit("ihp-sg13g2")
        for name, value in self.__dict__.items():
            if name in ROW_PAIRS or name in CAP_COUNTS:
                check_integer(name, value)
            else:
                check_number(name, value)

        # lengths
        for name, (kind, tabled) in LENGTHS.items():
            value = getattr(self, name)
            check_length(name, value, tech.limit_um(f"{kind}_minL"), maximum_um=tech.limit_um(f"{kind}_maxL"))
            if tabled and not any(abs(value - length) < 1e-9 for length in LENGTHS_UM):
                listed = ", ".join(f"{length:g}u" for length in LENGTHS_UM)
                raise ValueError(f"{name}={value}u is not a length of the gm/ID tables ({listed})")

        # gm/ID targets
        for name in GM_IDS:
            value = getattr(self, name)
            if value < GMID_MIN:
                raise ValueError(f"{name}={value} is under the gm/ID table minimum {GMID_MIN:g}/V")
            if value > GMID_MAX:
                raise ValueError(f"{name}={value} is over the gm/ID table maximum {GMID_MAX:g}/V")

        # diode finger
        # Fingers under 0.3 um would need the 10 nm grid, and the sizing never draws them.
        check_length("finger", self.finger, max(FINGER_FLOOR_UM, tech.limit_um("pmos_minW")),
                     maximum_um=tech.limit_um("pmos_maxW"), bound="the finger floor")

        # areas and voltages
        for name in AREAS:
            check_number(name, getattr(self, name), minimum=0)
        for name in VOLTAGES:
            value = getattr(self, name)
            if value < 0:
                raise ValueError(f"{name}={value} V is under its bound 0 V")
            if value > VGS_STOP_V:
                raise ValueError(f"{name}={value} V is over {VGS_STOP_V:g} V, the top of the gm/ID sweep "
                                 f"that sets the PMOS cascode diode")

        self._check_currents()

        # row pairs
        for name in ROW_PAIRS:
            value = check_integer(name, getattr(self, name), minimum=1, maximum=MAX_ROW_PAIRS)
            if value > 1 and value % 2:
                raise ValueError(f"{name}={value} must be 1 or even, so the rows pair off point-symmetric "
                                 f"about the array centre")
        for branch, ratio in zip(SOURCE_BRANCHES, self.source_ratios()):
            if 2 * ratio % self.source_row_pairs:
                raise ValueError(f"source_row_pairs={self.source_row_pairs} does not split the {2 * ratio} "
                                 f"units of the {branch} branch of the PMOS source mirror evenly")

        # CMFB capacitors
        for name in CAP_COUNTS:
            value = check_integer(name, getattr(self, name), minimum=2, maximum=MAX_UNITS)
            if value % 2:
                raise ValueError(f"{name}={value} is odd, and each CMFB group is split into equal P and M "
                                 f"halves")
        try:
            CapArray(unit=self.cmfb_unit)
        except ValueError as error:
            raise ValueError(f"cmfb_unit={self.cmfb_unit} is not a drawable CapArray unit ({error})") from error

    def _check_currents(self):
        for name in CURRENTS:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name}={getattr(self, name)} is not above its bound 0")

        # folding and bias mirrors
        folding = self.pair_current + self.output_current
        low, high = self.ibias / MAX_RATIO, self.ibias * MAX_RATIO
        if not low <= folding <= high:
            raise ValueError(f"pair_current={self.pair_current} and output_current={self.output_current} fold "
                             f"{folding:.9g} A, outside {low:.9g} A to {high:.9g} A, the 1/{MAX_RATIO} to "
                             f"{MAX_RATIO} times ibias={self.ibias} that the folding and bias mirrors can draw")

        # PMOS source mirror
        currents = dict(zip(SOURCE_BRANCHES, self.source_currents()))
        largest, smallest = max(currents, key=currents.get), min(currents, key=currents.get)
        span = currents[largest] / currents[smallest]
        if span > MAX_RATIO:
            raise ValueError(f"PMOS source mirror branches span {span:.9g} to 1 from {largest} to {smallest}, "
                             f"over the bound of {MAX_RATIO} to 1 (ibias={self.ibias}, "
                             f"output_current={self.output_current}, pair_current={self.pair_current}, "
                             f"booster_current={self.booster_current})")

        # unit counts
        # A slack of 1e-3 pA absorbs the float error of values such as 5e-6.
        for name in CURRENTS:
            value = getattr(self, name)
            picoamps = value * 1e12
            if not math.isfinite(picoamps) or abs(picoamps - round(picoamps)) > 1e-3:
                raise ValueError(f"{name}={value} is not a whole number of pA, the step in which mirror ratios "
                                 f"are counted")
        share = self.folding_share()
        if share.numerator > MAX_RATIO or share.denominator > MAX_RATIO:
            unit = _picoamps(self.ibias) // share.denominator * 1e-12
            raise ValueError(f"pair_current={self.pair_current} and output_current={self.output_current} over "
                             f"ibias={self.ibias} need {share.numerator}:{share.denominator} units, over the "
                             f"bound of {MAX_RATIO} units a branch, because their largest common unit is "
                             f"{unit:g} A")
        ratios = self.source_ratios()
        if max(ratios) > MAX_RATIO:
            unit = self.ibias / ratios[0]
            counts = ":".join(str(ratio) for ratio in ratios)
            raise ValueError(f"ibias={self.ibias}, output_current={self.output_current}, "
                             f"pair_current={self.pair_current} and booster_current={self.booster_current} "
                             f"need {counts} units in the PMOS source mirror, over the bound of {MAX_RATIO} "
                             f"units a branch, because their largest common unit is {unit:g} A")

    def folding_share(self):
        """Folding current over ibias, counted in whole pA."""
        return Fraction(_picoamps(self.pair_current) + _picoamps(self.output_current), _picoamps(self.ibias))

    def source_currents(self):
        """Branch currents of the PMOS source mirror: reference, M9, M10, tail, two booster loads."""
        return [self.ibias, self.output_current, self.output_current, 2 * self.pair_current,
                self.booster_current, self.booster_current]

    def source_ratios(self):
        """Unit counts of the PMOS source mirror branches, counted in whole pA."""
        picoamps = [_picoamps(self.ibias), _picoamps(self.output_current), _picoamps(self.output_current),
                    2 * _picoamps(self.pair_current), _picoamps(self.booster_current),
                    _picoamps(self.booster_current)]
        unit = math.gcd(*picoamps)
        return tuple(value // unit for value in picoamps)


@contextmanager
def _sizing(spec, part, *names):
    """Adds the spec fields that size part to any error raised while it is sized."""
    try:
        yield
    except ValueError as error:
        fields = ", ".join(f"{name}={getattr(spec, name)}" for name in names)
        raise ValueError(f"{part} cannot be sized from {fields}: {error}") from error


def _finger_um(part, width, fingers, widest):
    """Finger width on the 5 nm grid that spreads width over fingers, at least FINGER_FLOOR_UM."""
    finger = max(FINGER_FLOOR_UM, math.ceil(width / fingers / 0.005 - 1e-6) * 0.005)
    if finger > widest + 1e-9:
        raise ValueError(f"{part} width {width:g} um over {fingers} fingers needs {finger:g} um fingers, "
                         f"over the kit maximum {widest:g} um")
    return round(finger, 3)


def _diode_width(kind, length, vgs, current, finger):
    """The width that carries current at vgs, in fingers no wider than finger."""
    branch = size.curve_for(kind, length, size.NOMINAL, size.SATURATED_VDS_V)
    low, high = float(branch.vgs_v.min()), float(branch.vgs_v.max())
    if not low <= vgs <= high:
        raise ValueError(f"diode VSG {vgs:.3f} V is outside {low:g} V to {high:g} V, the range of the gm/ID "
                         f"table {size.label(kind, size.NOMINAL, length, size.SATURATED_VDS_V)}")
    width = current / size.point_at_vgs(branch, vgs).id_a_per_um
    fingers = max(1, math.ceil(width / finger - 1e-9))
    if fingers > MAX_FINGERS:
        raise ValueError(f"diode width {width:.4g} um needs {fingers} fingers of at most {finger:g} um, "
                         f"over the bound of {MAX_FINGERS} fingers")

    # Rounding to 10 nm can step past a finger limit that sits on the 5 nm grid, so the limit caps it.
    each = min(finger, max(FINGER_FLOOR_UM, round(width / fingers, 2)))
    return Diode(kind, round(each * fingers, 3), length, fingers)


@dataclass(frozen=True)
class Diode:
    """A diode-connected kit device that sets a cascode gate."""

    kind: str
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Ota(Cell):
    """Fully differential folded cascode, PMOS input pair, high-swing bias, SC CMFB.

    Device names follow the reference circuit: M1/M2 input pair, M3/M4 folding
    sources, M5/M6 NMOS cascodes, M7/M8 PMOS cascodes, M9/M10 PMOS sources and
    M0 the tail, which is a cascoded branch of the PMOS source mirror here.
    The NMOS cascodes are regulated by a common-source booster each (MA1/MA2),
    because the kit's NMOS output resistance alone leaves the gain near 53 dB.
    Ota.from_spec() sizes every part from an OtaSpec; a part left out of Ota() is
    taken from the default OtaSpec.
    """

    pair: CcPair = None
    folding: CascodeMirror = None
    boosters: CcPair = None
    sources: CascodeMirror = None
    bias: CascodeMirror = None
    cascode_diode_p: Diode = None
    cmfb_caps: CapArray = None
    signal_switch: CmosSwitch = field(default_factory=lambda: CmosSwitch(w_n=1.0, l_n=0.13, w_p=2.0, l_p=0.13))
    bias_switch: CmosSwitch = field(default_factory=lambda: CmosSwitch(style="nmos", w_n=1.0, l_n=0.13))
    name: str = "ota"
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        sized = None
        for part in ("pair", "folding", "boosters", "sources", "bias", "cascode_diode_p", "cmfb_caps"):
            if getattr(self, part) is None:
                sized = sized or Ota.from_spec(OtaSpec())
                object.__setattr__(self, part, getattr(sized, part))
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name={self.name!r} is not an identifier")
        checks = [("pair", self.pair, CcPair), ("folding", self.folding, CascodeMirror),
                  ("boosters", self.boosters, CcPair), ("sources", self.sources, CascodeMirror),
                  ("bias", self.bias, CascodeMirror), ("cascode_diode_p", self.cascode_diode_p, Diode),
                  ("cmfb_caps", self.cmfb_caps, CapArray),
                  ("signal_switch", self.signal_switch, CmosSwitch), ("bias_switch", self.bias_switch, CmosSwitch)]
        for name, value, kind in checks:
            if not isinstance(value, kind):
                raise ValueError(f"{name}={value!r} is not a {kind.__name__}")
        kinds = {"pair": (self.pair, "pmos"), "sources": (self.sources, "pmos"),
                 "folding": (self.folding, "nmos"), "boosters": (self.boosters, "nmos"),
                 "bias": (self.bias, "nmos"), "cascode_diode_p": (self.cascode_diode_p, "pmos")}
        for name, (part, kind) in kinds.items():
            if part.kind != kind:
                raise ValueError(f"{name} must be {kind}, not {part.kind}")
        if len(self.folding.ratios) != 2 or not self.folding.taps or not self.folding.split_cascode:
            raise ValueError(f"folding={self.folding.name} needs two branches, their taps and split "
                             f"cascode gates")
        if len(self.sources.ratios) != 6:
            raise ValueError(f"sources ratios={self.sources.ratios} must hold the reference, two outputs, "
                             f"the tail and two booster loads")
        if len(self.bias.ratios) != 3 or not self.bias.taps:
            raise ValueError(f"bias ratios={self.bias.ratios} must hold the reference and two feeds, "
                             f"with their taps as ports")
        if self.signal_switch.style != "cmos" or self.bias_switch.style != "nmos":
            raise ValueError("signal_switch must be a cmos switch and bias_switch an nmos switch")
        names = [group for group, _ in self.cmfb_caps.groups]
        if names != ["CC", "CS"]:
            raise ValueError(f"cmfb_caps groups {names} must be CC and CS")
        for label in ("cascode_diode_p",):
            diode = getattr(self, label)
            check_integer(f"{label} fingers", diode.fingers, minimum=1, maximum=64)
            check_finger_width(f"{label} w/fingers", diode.w / diode.fingers, tech.limit_um(f"{diode.kind}_minW"),
                               tech.limit_um(f"{diode.kind}_maxW"))
            check_length(f"{label} l", diode.l, tech.limit_um(f"{diode.kind}_minL"),
                         maximum_um=tech.limit_um(f"{diode.kind}_maxL"))

    @classmethod
    def from_spec(cls, spec=None, name="ota"):
        """Size every part from the gm/ID tables at the typical corner.

        Each part takes the fewest units that keep its groups common-centroid, and
        fingers as wide as the kit allows before a unit count grows: a matched pair
        of two four-finger units a side, mirror branches of two units a ratio step.
        """
        spec = OtaSpec() if spec is None else spec
        if not isinstance(spec, OtaSpec):
            raise ValueError(f"spec={spec!r} is not an OtaSpec")
        tech = check_kit("ihp-sg13g2")
        widest = {kind: tech.limit_um(f"{kind}_maxW") for kind in ("nmos", "pmos")}
        folding_current = spec.pair_current + spec.output_current

        # input pair, cross-coupled in two rows of four-finger units
        with _sizing(spec, "input pair", "pair_current", "pair_gm_id", "pair_length", "pair_area"):
            pair_width = max(size.width_for("pmos", spec.pair_length, spec.pair_gm_id, spec.pair_current).width_um,
                             spec.pair_area / spec.pair_length)
            pair_units = 2 * math.ceil(pair_width / (2 * PAIR_UNIT_FINGERS * widest["pmos"]) - 1e-9)
            pair_finger = _finger_um("pair", pair_width, pair_units * PAIR_UNIT_FINGERS, widest["pmos"])
            pair = CcPair(kind="pmos", w=pair_finger, l=spec.pair_length, fingers=pair_units * PAIR_UNIT_FINGERS,
                          pattern="2d", unit_fingers=PAIR_UNIT_FINGERS)

        # folding sources
        # The bias reference replicates the folding sources' current density in the same
        # fingers, so the branch ratios follow folding_current/ibias exactly.
        with _sizing(spec, "folding sources", "pair_current", "output_current", "ibias", "stack_gm_id",
                     "folding_length", "folding_area"):
            fold_width = max(size.width_for("nmos", spec.folding_length, spec.stack_gm_id,
                                            folding_current).width_um,
                             spec.folding_area / spec.folding_length)
            share = spec.folding_share()
            steps = max(1, math.ceil(fold_width / (4 * share.numerator * widest["nmos"]) - 1e-9))
            fold_ratio, bias_ratio = share.numerator * steps, share.denominator * steps
            if fold_ratio > MAX_RATIO or bias_ratio > MAX_RATIO:
                raise ValueError(f"the folding width {fold_width:g} um needs {steps} times the "
                                 f"{share.numerator}:{share.denominator} units of the currents, "
                                 f"{fold_ratio}:{bias_ratio} units, over the bound of {MAX_RATIO} units a branch")
            fold_finger = _finger_um("folding", fold_width, 4 * fold_ratio, widest["nmos"])

        # regulated NMOS cascodes and the mirrors they sit in
        with _sizing(spec, "NMOS cascodes", "output_current", "cascode_gm_id", "cascode_length"):
            cascode = size.width_for("nmos", spec.cascode_length, spec.cascode_gm_id, spec.output_current)
            cascode_finger = _finger_um("NMOS cascode", cascode.width_um, 4 * fold_ratio, widest["nmos"])
        with _sizing(spec, "folding mirror", "folding_row_pairs", "pair_current", "output_current", "ibias"):
            folding = CascodeMirror(kind="nmos", w=fold_finger, l=spec.folding_length, w_cascode=cascode_finger,
                                    l_cascode=spec.cascode_length, ratios=(fold_ratio, fold_ratio), taps=True,
                                    split_cascode=True, row_pairs=spec.folding_row_pairs)
        with _sizing(spec, "bias mirror", "bias_cascode_length", "ibias"):
            bias = CascodeMirror(kind="nmos", w=fold_finger, l=spec.folding_length, w_cascode=fold_finger,
                                 l_cascode=spec.bias_cascode_length, ratios=(bias_ratio,) * 3, taps=True)

        # boosters, ABBA in one row
        with _sizing(spec, "boosters", "booster_current", "booster_gm_id", "booster_length"):
            booster = size.width_for("nmos", spec.booster_length, spec.booster_gm_id, spec.booster_current)
            booster_units = 2 * math.ceil(booster.width_um / (4 * widest["nmos"]) - 1e-9)
            booster_finger = _finger_um("booster", booster.width_um, 2 * booster_units, widest["nmos"])
            boosters = CcPair(kind="nmos", w=booster_finger, l=spec.booster_length, fingers=2 * booster_units,
                              pattern="1d")

        # PMOS source mirror: reference, M9, M10, tail, two booster loads
        ratios = spec.source_ratios()
        with _sizing(spec, "PMOS sources", "output_current", "source_gm_id", "source_length", "source_area"):
            source = size.width_for("pmos", spec.source_length, spec.source_gm_id, spec.output_current)
            source_width = max(source.width_um, spec.source_area / spec.source_length)
            source_finger = _finger_um("PMOS source", source_width, 4 * ratios[1], widest["pmos"])
            source_point = size.operating_point("pmos", spec.source_length, 4 * ratios[1] * source_finger,
                                                spec.output_current)
        with _sizing(spec, "PMOS cascodes", "output_current", "pmos_cascode_gm_id", "pmos_cascode_length"):
            pcascode = size.width_for("pmos", spec.pmos_cascode_length, spec.pmos_cascode_gm_id,
                                      spec.output_current)
            pcascode_finger = _finger_um("PMOS cascode", pcascode.width_um, 4 * ratios[1], widest["pmos"])
            cascode_point = size.operating_point("pmos", spec.pmos_cascode_length, 4 * ratios[1] * pcascode_finger,
                                                 spec.output_current)
        with _sizing(spec, "PMOS source mirror", "source_row_pairs"):
            sources = CascodeMirror(kind="pmos", w=source_finger, l=spec.source_length,
                                    w_cascode=pcascode_finger, l_cascode=spec.pmos_cascode_length, ratios=ratios,
                                    row_pairs=spec.source_row_pairs)

        # PMOS cascode gate diode
        # The diode has the cascodes' length, so its gate-source voltage follows
        # theirs over the corners and the sources keep one margin at every corner.
        with _sizing(spec, "PMOS cascode diode", "body_shift", "source_margin", "pmos_cascode_length", "ibias",
                     "finger"):
            vsg_cp = cascode_point.vgs_v + spec.body_shift + source_point.vdsat_v + spec.source_margin
            diode = _diode_width("pmos", spec.pmos_cascode_length, vsg_cp, spec.ibias, spec.finger)

        with _sizing(spec, "CMFB capacitors", "cmfb_unit", "cmfb_cc", "cmfb_cs"):
            caps = CapArray(unit=spec.cmfb_unit, groups=(("CC", spec.cmfb_cc), ("CS", spec.cmfb_cs)))

        return cls(name=name, pair=pair, folding=folding, boosters=boosters, sources=sources, bias=bias,
                   cascode_diode_p=diode, cmfb_caps=caps)

    @property
    def ports(self):
        return list(PORTS)

    def parts(self):
        return [self.pair, self.folding, self.boosters, self.sources, self.bias, self.cmfb_caps,
                self.signal_switch, self.bias_switch]

    def devices(self):
        pair, fold, src, bias = self.pair, self.folding, self.sources, self.bias
        diode_p = self.cascode_diode_p
        lines = [
            "* input pair M1 (INP) and M2 (INM)",
            f"XPAIR FM FP INP INM TAIL VDD {pair.name}",
            "* folding sources M3/M4 under CMFB control, NMOS cascodes M5/M6 regulated by MA1/MA2",
            f"XFOLD VCMFB GAM GAP VSS OUTM OUTP FM FP VSS {fold.name}",
            f"XBOOST GAM GAP FM FP VSS VSS {self.boosters.name}",
            "* PMOS sources M9/M10, cascodes M7/M8, tail M0 and booster loads",
            f"XSRC VBP VCP VDD VBP OUTM OUTP TAIL GAM GAP VDD {src.name}",
            "* bias reference: IBIAS through a self-biased cascode into the diode VBN, so the feeds'",
            "* mirror devices sit at VBN like the folding sources, and nothing waits on another bias",
            f"XBIAS VBN IBIAS VSS IBIAS VBP VCP VBN NB1 NB2 VSS {bias.name}",
            "* PMOS cascode gate diode",
            spice.mos_line("MCP", "VCP", "VCP", "VDD", "VDD", MOS_MODELS["pmos"], diode_p.w, diode_p.l,
                           diode_p.fingers),
            "* switched-capacitor common-mode feedback",
            f"XCAPS VCMFB OUTP VCMFB OUTM XSP YSP XSM YSM VSS {self.cmfb_caps.name}",
            f"XS1P YSP VCM PH1 PH1B VDD VSS {self.signal_switch.name}",
            f"XS1M YSM VCM PH1 PH1B VDD VSS {self.signal_switch.name}",
            f"XS2P YSP OUTP PH2 PH2B VDD VSS {self.signal_switch.name}",
            f"XS2M YSM OUTM PH2 PH2B VDD VSS {self.signal_switch.name}",
            f"XS3P XSP VBN PH1 PH1B VSS {self.bias_switch.name}",
            f"XS3M XSM VBN PH1 PH1B VSS {self.bias_switch.name}",
            f"XS4P XSP VCMFB PH2 PH2B VSS {self.bias_switch.name}",
            f"XS4M XSM VCMFB PH2 PH2B VSS {self.bias_switch.name}",
        ]
        self._check_ports()
        return lines

    def _check_ports(self):
        expected = {
            self.pair.name: 6, self.folding.name: 9, self.boosters.name: 6, self.sources.name: 10,
            self.bias.name: 10, self.cmfb_caps.name: 9, self.signal_switch.name: 6, self.bias_switch.name: 5,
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

    def instances(self):
        """{instance: (part field, {port: net})} of every primitive instance, from the netlist lines."""
        fields = {"XPAIR": "pair", "XFOLD": "folding", "XBOOST": "boosters", "XSRC": "sources", "XBIAS": "bias",
                  "XCAPS": "cmfb_caps"}
        found = {}
        for line in self.devices():
            words = line.split()
            if not words or words[0].startswith("*") or words[0] == "XMCP":
                continue
            name = words[0]
            label = fields.get(name) or ("signal_switch" if name[:3] in ("XS1", "XS2") else "bias_switch")
            part = getattr(self, label)
            if words[-1] != part.name or len(words) - 2 != len(part.ports):
                raise RuntimeError(f"{name} does not instantiate {part.name} with its {len(part.ports)} ports")
            found[name] = (label, dict(zip(part.ports, words[1:-1])))
        return found

    def draw(self, canvas):
        return ota_layout.draw(self, canvas)

    def matched(self):
        """Matched sets of the drawn OTA as (part, box, groups) entries.

        Each part with matched_groups() gives one entry for each of its sets. part
        names the part and the set, box is the part's placed box (left, bottom, right,
        top) in um in the OTA's own layout, and groups maps each group to its units.
        The OTA is drawn first if it has not been, because the routing sets the origin.
        """
        if not hasattr(self, "_origin"):
            self.layout()
        left, bottom = self._origin
        placed, _, _ = ota_layout.place(ota_layout.part_boxes(self))
        entries = []
        for item, _, box in ota_layout.placed_boxes(placed):
            part = getattr(self, item.label)
            if not hasattr(part, "matched_groups"):
                continue
            corners = ((box.left - left) / 1000, (box.bottom - bottom) / 1000, (box.right - left) / 1000,
                       (box.top - bottom) / 1000)
            for name, groups in part.matched_groups():
                entries.append((f"{item.label} {name}", corners, groups))
        return entries
