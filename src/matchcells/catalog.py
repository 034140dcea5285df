# ============================================================================
# catalog.py              parameter sets built and signed off
# ============================================================================
from matchcells.primitives import CascodeMirror, CcPair, GuardRing


def cells():
    return [
        CcPair(kind="nmos", w=2.0, l=0.5, fingers=4, pattern="1d"),
        CcPair(kind="pmos", w=2.0, l=1.0, fingers=8, pattern="2d"),
        CascodeMirror(kind="nmos", w=4.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1)),
        CascodeMirror(kind="pmos", w=2.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1, 1)),
        GuardRing(kind="ptap", inner_width=10.0, inner_height=10.0),
        GuardRing(kind="ntap", inner_width=8.0, inner_height=6.0),
    ]
