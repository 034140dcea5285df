# ============================================================================
# size.py                 device widths from the gm/ID tables
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from matchcells.cell import check_choice, check_number
from matchcells.sizing.gmid import (CONDITIONS, FINGER_UM, LENGTHS_UM, NOMINAL, SATURATED_VDS_V, VDS_V,
                                    table)
from matchcells.tech import MOS_MODELS


@dataclass(frozen=True)
class Point:
    """One interpolated table point, per um of width."""
    vgs_v: float
    id_a_per_um: float
    gm_id_per_v: float
    gm_s_per_um: float
    gds_s_per_um: float
    vth_v: float
    vdsat_v: float | None


@dataclass(frozen=True)
class OperatingPoint:
    gm_id: float
    id_a_per_um: float
    vgs_v: float
    vth_v: float
    vdsat_v: float | None
    gm_s: float
    gds_s: float


@dataclass(frozen=True)
class Sizing(OperatingPoint):
    """The operating point of a sized device, with the request that sized it."""
    kind: str
    condition: str
    length_um: float
    vds_v: float
    current_a: float
    target_gm_id: float
    width_um: float
    fingers: int
    finger_um: float


@dataclass(frozen=True)
class SaturationVoltage:
    estimate_v: float
    table_v: float | None


# argument checks
def check_positive(name, value):
    check_number(name, value)
    if value <= 0:
        raise ValueError(f"{name}={value} is not above its bound 0")
    return value


def check_table_value(name, value, allowed, unit):
    check_number(name, value)
    for entry in allowed:
        if abs(value - entry) < 1e-9:
            return entry
    listed = ", ".join(f"{entry:g}" for entry in allowed)
    raise ValueError(f"{name}={value} is not a table {unit} ({listed})")


def curve_for(kind, length_um, condition, vds_v):
    check_choice("kind", kind, MOS_MODELS)
    check_choice("condition", condition, CONDITIONS)
    length_um = check_table_value("length_um", length_um, LENGTHS_UM, "length in um")
    vds_v = check_table_value("vds_v", vds_v, VDS_V, "drain bias in V")
    return table(kind, condition).curve(length_um, vds_v).branch()


def label(kind, condition, length_um, vds_v):
    return f"{kind} {condition} L={length_um:g}u VDS={vds_v:g} V"


# interpolation
def point_at_vgs(branch, vgs_v):
    """Currents and conductances are interpolated on a log scale, which is exact in weak inversion."""
    def linear(values):
        return float(np.interp(vgs_v, branch.vgs_v, values))

    def logarithmic(values):
        return math.exp(np.interp(vgs_v, branch.vgs_v, np.log(values)))

    gm_id = linear(branch.gm_id_per_v)
    id_a_per_um = logarithmic(branch.id_a_per_um)
    return Point(vgs_v=float(vgs_v), id_a_per_um=id_a_per_um, gm_id_per_v=gm_id,
                 gm_s_per_um=gm_id * id_a_per_um, gds_s_per_um=logarithmic(branch.gds_s_per_um),
                 vth_v=linear(branch.vth_v),
                 vdsat_v=None if branch.vdsat_v is None else linear(branch.vdsat_v))


def point_at_gm_id(branch, gm_id, where="the curve"):
    low, high = float(branch.gm_id_per_v.min()), float(branch.gm_id_per_v.max())
    if gm_id < low:
        raise ValueError(f"gm_id={gm_id} is under the table minimum {low:.3f} of {where}")
    if gm_id > high:
        raise ValueError(f"gm_id={gm_id} is over the table maximum {high:.3f} of {where}")
    return point_at_vgs(branch, np.interp(gm_id, branch.gm_id_per_v[::-1], branch.vgs_v[::-1]))


def point_at_density(branch, id_a_per_um, where="the curve"):
    low, high = float(branch.id_a_per_um.min()), float(branch.id_a_per_um.max())
    if id_a_per_um < low:
        raise ValueError(f"current density {id_a_per_um:.4g} A/um is under the table minimum "
                         f"{low:.4g} A/um of {where}")
    if id_a_per_um > high:
        raise ValueError(f"current density {id_a_per_um:.4g} A/um is over the table maximum "
                         f"{high:.4g} A/um of {where}")
    return point_at_vgs(branch, np.interp(math.log(id_a_per_um), np.log(branch.id_a_per_um), branch.vgs_v))


# sizing
def width_for(kind, length_um, gm_id, current_a, condition=NOMINAL, finger_um=FINGER_UM,
              vds_v=SATURATED_VDS_V):
    """Whole fingers of finger_um that carry current_a at gm_id or just above it."""
    branch = curve_for(kind, length_um, condition, vds_v)
    where = label(kind, condition, length_um, vds_v)
    check_number("gm_id", gm_id)
    check_positive("current_a", current_a)
    finger_um = check_table_value("finger_um", finger_um, (FINGER_UM,), "finger width in um")

    target = point_at_gm_id(branch, gm_id, where)
    exact_um = current_a / target.id_a_per_um
    fingers = max(1, math.ceil(exact_um / finger_um - 1e-9))
    finger_nm = round(finger_um * 1000)
    width_um = fingers * finger_nm / 1000

    point = operating_point(kind, length_um, width_um, current_a, condition, vds_v)
    return Sizing(kind=kind, condition=condition, length_um=length_um, vds_v=vds_v,
                  current_a=current_a, target_gm_id=gm_id, width_um=width_um, fingers=fingers,
                  finger_um=finger_nm / 1000, gm_id=point.gm_id, id_a_per_um=point.id_a_per_um,
                  vgs_v=point.vgs_v, vth_v=point.vth_v, vdsat_v=point.vdsat_v, gm_s=point.gm_s,
                  gds_s=point.gds_s)


def operating_point(kind, length_um, width_um, current_a, condition=NOMINAL, vds_v=SATURATED_VDS_V):
    """gm/ID, VGS and the small-signal figures of width_um carrying current_a."""
    branch = curve_for(kind, length_um, condition, vds_v)
    check_positive("width_um", width_um)
    check_positive("current_a", current_a)
    point = point_at_density(branch, current_a / width_um, label(kind, condition, length_um, vds_v))
    return OperatingPoint(gm_id=point.gm_id_per_v, id_a_per_um=point.id_a_per_um, vgs_v=point.vgs_v,
                          vth_v=point.vth_v, vdsat_v=point.vdsat_v,
                          gm_s=point.gm_s_per_um * width_um, gds_s=point.gds_s_per_um * width_um)


def widest(sizings):
    """The sizing of largest width, the first one on a tie."""
    sizings = list(sizings)
    if not sizings:
        raise ValueError("sizings=[] holds no sizing to pick from")
    return max(sizings, key=lambda sizing: sizing.width_um)


def width_over_conditions(kind, length_um, gm_id, current_a, finger_um=FINGER_UM, vds_v=SATURATED_VDS_V,
                          conditions=tuple(CONDITIONS)):
    """The widest of the sizings at every condition, so gm/ID is met or beaten at each."""
    return widest(width_for(kind, length_um, gm_id, current_a, condition, finger_um, vds_v)
                  for condition in conditions)


def saturation_voltage(kind, length_um, gm_id, condition=NOMINAL, vds_v=SATURATED_VDS_V):
    """The square-law estimate 2/(gm/ID) and the model's own vdsat at the same gm/ID."""
    branch = curve_for(kind, length_um, condition, vds_v)
    check_positive("gm_id", gm_id)
    point = point_at_gm_id(branch, gm_id, label(kind, condition, length_um, vds_v))
    return SaturationVoltage(estimate_v=2 / gm_id, table_v=point.vdsat_v)
