# ============================================================================
# ota_point.py            OTA device groups and settled operating point
# ============================================================================
import re
from dataclasses import dataclass, field

from matchcells.characterise.benches import BENCHES, ChecksError, Corner, simulate
from matchcells.blocks.ota import Ota
from matchcells.tech import MOS_MODELS

OP_DECK = BENCHES / "ota_op.sp"

QUANTITIES = ("ids", "vds", "vdss", "gm", "gds")
OP_NODES = ("vcmfb", "vocm", "vocm_prior", "vod", "vfold", "vgam", "vtail", "vbp", "vcp", "vbn", "vxsp",
            "idd_ua")


# ============================================================================
# device groups of the OTA
# ============================================================================
@dataclass(frozen=True)
class Device:
    label: str
    role: str
    path: str
    kind: str
    units: int
    w: float
    l: float

    @property
    def area(self):
        return self.units * self.w * self.l

    def vector(self, quantity):
        return f"@n.xdut.{self.path}.n{MOS_MODELS[self.kind]}[{quantity}]"


def wiring(ota):
    """{instance: {port: net}} of every primitive instance in the OTA."""
    try:
        return {name.lower(): ports for name, (_, ports) in ota.instances().items()}
    except RuntimeError as error:
        raise ChecksError(str(error)) from None


def first_unit(part, pattern):
    """Lower-case instance name of the first unit whose name matches, e.g. XMA or XMM3_."""
    found = re.compile(rf"^{pattern}\d+$", re.IGNORECASE)
    for line in part.devices():
        name = line.split()[0]
        if found.match(name):
            return name.lower()
    raise ChecksError(f"{part.name} holds no unit named {pattern}*")


def pair_units(pair):
    return pair.fingers // pair.unit_fingers


def branch_units(mirror, branch):
    return 2 * mirror.ratios[branch]


def branch_on(nets, instance, net, ports="D"):
    """Branch of a mirror instance whose cascode drain (or, with ports="N", tap) is on net."""
    branches = [int(port[1:]) for port, name in nets[instance].items()
                if re.fullmatch(rf"[{ports}]\d+", port) and name == net]
    if len(branches) != 1:
        raise ChecksError(f"{instance} has {len(branches)} branches on {net}")
    return branches[0]


def side_on(nets, instance, port, net):
    """Side A or B of a pair instance whose port (G or D) is on net."""
    sides = [side for side, index in (("A", 1), ("B", 2)) if nets[instance][f"{port}{index}"] == net]
    if len(sides) != 1:
        raise ChecksError(f"{instance} has {len(sides)} sides with {port} on {net}")
    return sides[0]


def devices(ota=None):
    """One unit of every device group, with its unit count and unit size."""
    ota = ota or Ota()
    nets = wiring(ota)
    pair, fold, boost, src, bias = ota.pair, ota.folding, ota.boosters, ota.sources, ota.bias
    found = []

    def pair_device(label, role, instance, part, side):
        unit = first_unit(part, f"XM{side}")
        found.append(Device(label, role, f"{instance}.{unit}", part.kind, pair_units(part),
                            part.unit_fingers * part.w, part.l))

    def mirror_device(label, role, instance, part, branch, row):
        unit = first_unit(part, f"XM{row}{branch}_")
        w, l = (part.w, part.l) if row == "M" else (part.w_cascode, part.l_cascode)
        found.append(Device(label, role, f"{instance}.{unit}", part.kind, branch_units(part, branch),
                            part.unit_fingers * w, l))

    # signal path, OUTM half then OUTP half
    pair_device("M1", "input pair, INP", "xpair", pair, side_on(nets, "xpair", "G", "INP"))
    pair_device("M2", "input pair, INM", "xpair", pair, side_on(nets, "xpair", "G", "INM"))
    outm, outp = branch_on(nets, "xfold", "OUTM"), branch_on(nets, "xfold", "OUTP")
    mirror_device("M3", "folding source, OUTM", "xfold", fold, outm, "M")
    mirror_device("M4", "folding source, OUTP", "xfold", fold, outp, "M")
    mirror_device("M5", "NMOS cascode, OUTM", "xfold", fold, outm, "C")
    mirror_device("M6", "NMOS cascode, OUTP", "xfold", fold, outp, "C")
    gate_m, gate_p = nets["xfold"][f"GC{outm}"], nets["xfold"][f"GC{outp}"]
    pair_device("MA1", "booster, M5 gate", "xboost", boost, side_on(nets, "xboost", "D", gate_m))
    pair_device("MA2", "booster, M6 gate", "xboost", boost, side_on(nets, "xboost", "D", gate_p))
    src_m, src_p = branch_on(nets, "xsrc", "OUTM"), branch_on(nets, "xsrc", "OUTP")
    mirror_device("M9", "PMOS source, OUTM", "xsrc", src, src_m, "M")
    mirror_device("M10", "PMOS source, OUTP", "xsrc", src, src_p, "M")
    mirror_device("M7", "PMOS cascode, OUTM", "xsrc", src, src_m, "C")
    mirror_device("M8", "PMOS cascode, OUTP", "xsrc", src, src_p, "C")

    # tail, booster loads and bias
    tail = branch_on(nets, "xsrc", nets["xpair"]["S"])
    mirror_device("M0", "tail", "xsrc", src, tail, "M")
    mirror_device("M0C", "tail cascode", "xsrc", src, tail, "C")
    load = branch_on(nets, "xsrc", gate_m)
    mirror_device("ML1", "booster load, MA1", "xsrc", src, load, "M")
    mirror_device("ML1C", "booster load cascode, MA1", "xsrc", src, load, "C")
    reference = branch_on(nets, "xsrc", nets["xsrc"]["G"])
    mirror_device("MR", "PMOS reference", "xsrc", src, reference, "M")
    mirror_device("MRC", "PMOS reference cascode", "xsrc", src, reference, "C")
    bias_reference = branch_on(nets, "xbias", nets["xbias"]["G"], ports="N")
    mirror_device("MB", "bias reference", "xbias", bias, bias_reference, "M")
    mirror_device("MBC", "bias reference cascode", "xbias", bias, bias_reference, "C")
    for label, role, diode in (("MCP", "PMOS cascode diode", ota.cascode_diode_p),):
        found.append(Device(label, role, f"x{label.lower()}", diode.kind, 1, diode.w, diode.l))
    return found


# ============================================================================
# operating point
# ============================================================================
@dataclass
class Row:
    device: Device
    ids: float
    vds: float
    vdss: float
    gm: float
    gds: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdss)

    @property
    def gm_over_id(self):
        return self.gm / self.ids


@dataclass
class OperatingPoint:
    corner: Corner
    rows: dict
    nodes: dict
    cpu_s: float
    ota: Ota = field(repr=False, default=None)

    def __getitem__(self, label):
        return self.rows[label]


def probe_lines(found):
    lines = ["* device probes, one unit of every group"]
    for device in found:
        lines.append(".save " + " ".join(device.vector(quantity) for quantity in QUANTITIES))
    for device in found:
        for quantity in QUANTITIES:
            lines.append(f".meas tran {quantity}_{device.label.lower()} find {device.vector(quantity)} at={{tread}}")
    return lines


def rows_from(found, figures):
    """Device totals from the unit figures: ids, gm and gds scale with the unit count."""
    rows = {}
    for device in found:
        unit = {quantity: figures[f"{quantity}_{device.label.lower()}"] for quantity in QUANTITIES}
        rows[device.label] = Row(device, abs(unit["ids"]) * device.units, unit["vds"], unit["vdss"],
                                 unit["gm"] * device.units, unit["gds"] * device.units)
    return rows


def operating_point(corner, ota=None, periods=None, vdiff=None, runner=None):
    """Settled device figures, with the outputs apart by vdiff where it is given."""
    ota = ota or Ota()
    found = devices(ota)
    names = list(OP_NODES) + [f"{quantity}_{device.label.lower()}" for device in found for quantity in QUANTITIES]
    params = {"settle": periods} if periods else {}
    if vdiff is not None:
        params["vdiff"] = vdiff
    run = (runner or simulate)(OP_DECK, corner, names, ota, params, probe_lines(found))
    nodes = {name: run.figures[name] for name in OP_NODES}
    return OperatingPoint(corner, rows_from(found, run.figures), nodes, run.cpu_s, ota)


def op_table(point):
    lines = [f"corner {point.corner.name}: {point.corner.mos}, {point.corner.cap}, {point.corner.temp:g} C, "
             f"VDD {point.corner.vdd:g} V, {point.cpu_s:.1f} CPU s",
             f"{'device':6} {'group':28} {'units':>5} {'id uA':>8} {'vds V':>7} {'vdss V':>7} {'margin V':>8} "
             f"{'gm/id':>6} {'gm uS':>8} {'gds uS':>8}"]
    for row in point.rows.values():
        flag = "" if row.margin > 0 else "  NOT SATURATED"
        lines.append(f"{row.device.label:6} {row.device.role:28} {row.device.units:5d} {row.ids * 1e6:8.3f} "
                     f"{abs(row.vds):7.3f} {abs(row.vdss):7.3f} {row.margin:8.3f} {row.gm_over_id:6.1f} "
                     f"{row.gm * 1e6:8.2f} {row.gds * 1e6:8.4f}{flag}")
    lines.append("nodes " + "  ".join(f"{name} {value:.4f}" for name, value in point.nodes.items()))
    return lines
