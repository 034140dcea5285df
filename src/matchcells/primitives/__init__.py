# ============================================================================
# __init__.py             matched layout primitives
# ============================================================================
from matchcells.primitives.cap_array import CapArray
from matchcells.primitives.cascode_mirror import CascodeMirror
from matchcells.primitives.cc_pair import CcPair
from matchcells.primitives.cmos_switch import CmosSwitch
from matchcells.primitives.guard_ring import GuardRing

__all__ = ["CapArray", "CascodeMirror", "CcPair", "CmosSwitch", "GuardRing"]
