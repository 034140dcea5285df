# ============================================================================
# __init__.py             matched layout primitives
# ============================================================================
from matchcells.primitives.cascode_mirror import CascodeMirror
from matchcells.primitives.cc_pair import CcPair
from matchcells.primitives.guard_ring import GuardRing

__all__ = ["CascodeMirror", "CcPair", "GuardRing"]
