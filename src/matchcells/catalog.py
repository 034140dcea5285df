# ============================================================================
# catalog.py              parameter sets built and signed off
# ============================================================================
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch, GuardRing


def cells():
    listed = [
        CcPair(kind="nmos", w=2.0, l=0.5, fingers=4, pattern="1d"),
        CcPair(kind="pmos", w=2.0, l=1.0, fingers=8, pattern="2d"),
        CascodeMirror(kind="nmos", w=4.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1)),
        CascodeMirror(kind="pmos", w=2.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1, 1)),
        GuardRing(kind="ptap", inner_width=10.0, inner_height=10.0),
        GuardRing(kind="ntap", inner_width=8.0, inner_height=6.0),
        CapArray(unit=6.0, groups=(("C", 4),)),
        CapArray(unit=6.0, groups=(("CA", 8), ("CB", 6), ("CC", 6))),
        CmosSwitch(w_n=1.0, l_n=0.13, w_p=2.0, l_p=0.13),
        CmosSwitch(w_n=4.0, l_n=0.13, w_p=8.0, l_p=0.13),
        CmosSwitch(style="nmos", w_n=2.0, l_n=0.13),

        # edge sizes
        CcPair(kind="nmos", w=2.0, l=0.5, fingers=4, pattern="1d", ring_width=1.115),
        CcPair(kind="pmos", w=1.0, l=0.13, fingers=4, pattern="1d", ring_width=10.0),
        CascodeMirror(kind="pmos", w=2.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1), ring_width=0.525),
        CapArray(unit=3.405, groups=(("C", 4),)),

        # row pairs and four-finger units
        CascodeMirror(kind="pmos", w=9.0, l=1.0, w_cascode=8.5, l_cascode=0.5, ratios=(1, 1, 1, 4, 1, 1),
                      row_pairs=2),
        CascodeMirror(kind="nmos", w=5.335, l=2.0, w_cascode=1.67, l_cascode=1.0, ratios=(3, 3), taps=True,
                      split_cascode=True, unit_fingers=4, row_pairs=2),
        CcPair(kind="pmos", w=8.75, l=1.0, fingers=8, pattern="2d", unit_fingers=4),
        CcPair(kind="nmos", w=2.0, l=0.5, fingers=8, pattern="1d", unit_fingers=4),
    ]

    # the OTA's own parts, signed off before its layout places them
    names = {cell.name for cell in listed}
    for part in ota_parts():
        if part.name not in names:
            listed.append(part)
            names.add(part.name)
    return listed


def ota_parts():
    from matchcells.blocks.ota import Ota
    return Ota.from_spec().parts()


def blocks():
    from matchcells.blocks.biquad import Biquad
    from matchcells.blocks.clockgen import ClockGen
    from matchcells.blocks.ota import Ota
    return [Ota.from_spec(), ClockGen(), Biquad()]
