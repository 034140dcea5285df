.. ===========================================================================
.. ota_design.rst
.. Folded-cascode OTA design report at schematic level
.. ===========================================================================

==========================
Folded-cascode OTA: design
==========================

1 Circuit
=========

The OTA is the fully differential folded cascode of "CMOS IC Design for
Wireless Medical and Health Care", Section 3.3.2 (Fig. 3.34). A PMOS input
pair (M1, M2) with its input common mode at VCMI = 0.30 V folds into NMOS
sources (M3, M4) and NMOS cascodes (M5, M6). PMOS sources (M9, M10) with PMOS
cascodes (M7, M8) load the outputs. A switched-capacitor CMFB senses the
outputs through Cc, is refreshed through Cs against VCM = 0.60 V in PH1 and
drives the gates of M3 and M4 (VCMFB).

The kit's NMOS devices have a low output resistance. At 2 um length and
0.25 V drain voltage, gm/gds is about 29 and the Early voltage about 1.2 V, so
the plain folded cascode reaches only 53 dB at tt and 51 dB at the slow corner
in an AC exploration with an ideal CMFB, short of the specification's 55 dB.
Each NMOS cascode is therefore regulated by a single-transistor booster (MA1,
MA2) whose gate senses the folding node and whose drain drives the cascode
gate, as in the folded cascode with gain booster of the same book, Section
3.3.3. The booster's gate-source voltage also sets the folding node near
0.24 V, which keeps M3 and M4 about 0.1 V above their saturation voltage at
every corner.

The bias is derived from IBIAS = 5 uA. IBIAS enters a self-biased cascode
(MBC, gate on its own drain) over the diode MB, whose gate is VBN. MB has the
current density, finger width and drain voltage of M3 and M4, so VBN is the
reference of the CMFB and the settled VCMFB differs from it by less than
1 mV. Two further branches of the same mirror feed the PMOS reference (MR,
MRC, a wide-swing diode that gives VBP) and the PMOS cascode diode MCP (VCP).
Every current of the OTA then follows from IBIAS, and no branch waits on a
bias that it supplies itself, so the bias cannot rest at zero current. The
PMOS source mirror holds, in one interdigitated array, the reference, M9, M10,
the cascoded tail M0 (20 uA) and the loads of the two boosters.

Every device is an instance of a primitive, so the netlist is exactly what
the layout will draw.

The table below gives the primitive that holds each group.

==================  ===========================================================
Group               Primitive (cell name)
==================  ===========================================================
M1, M2              ``cc_pair_p_w2_l1_f36_2d``
M3 to M6            ``cascode_mirror_n_w2_l2_wc0p555_lc1_r9_9_taps_split``
MA1, MA2            ``cc_pair_n_w2_l1_f4_1d``
M7 to M10, M0, MR   ``cascode_mirror_p_w9_l2_wc9_lc0p5_r2_2_2_8_1_1``
MB, MBC, feeds      ``cascode_mirror_n_w2_l2_wc2_lc1_r3_3_3_taps``
Cc, Cs              ``cap_array_u3_ccx8_csx4_d1``
CMFB switches       ``cmos_switch_wn1_ln0p13_wp2_lp0p13``, ``nmos_switch_w1_l0p13``
==================  ===========================================================

2 Sizing
========

``Ota.from_spec()`` sizes every part from an ``OtaSpec`` through the gm/ID
tables of ``matchcells.sizing``, which were swept with 2 um fingers because
the kit's current density depends on the finger width. Widths are rounded up
to whole fingers, and the areas of the matching-critical pairs are kept at or
above the specification's minimums. The bias mirror's branch ratio to the
folding sources is the ratio of their currents (3:9), so both run at one
current density in the same fingers.

The sizing is listed below. gm/ID is the value at tt read from the settled
instant of the ``op`` run of Section 3.

=========  =========================  =====  ========  ======  =======  =====  ==========
Devices    Role                       Type   L (um)    W (um)  ID (uA)  gm/ID  W·L (um²)
=========  =========================  =====  ========  ======  =======  =====  ==========
M1, M2     input pair                 pmos   1.0       72      10.1     22.2   72
M3, M4     folding sources            nmos   2.0       72      15.1     22.7   144
M5, M6     NMOS cascodes              nmos   1.0       20      5.0      25.0   20
MA1, MA2   boosters                   nmos   1.0       8       2.5      24.1   8
M9, M10    PMOS sources               pmos   2.0       72      5.0      21.4   144
M7, M8     PMOS cascodes              pmos   0.5       72      5.0      27.7   36
M0, M0C    tail and its cascode       pmos   2.0, 0.5  288     20.2     21.4   576
MR, MRC    PMOS reference             pmos   2.0, 0.5  72      5.0      21.4   144
MB, MBC    bias reference             nmos   2.0, 1.0  24      5.0      22.7   48
MCP        PMOS cascode diode         pmos   2.0       8       5.0      10.6   16
=========  =========================  =====  ========  ======  =======  =====  ==========

The CMFB uses 3 um cap_cmim units, eight for each Cc (111.8 fF) and four for
each Cs (55.9 fF), so a CM error decays by Cs/(Cs + Cc) = 1/3 each period.
The OTA draws 50 uA from VDD besides IBIAS.

The gm/ID sizing was checked against ngspice: the input device sized alone
for gm/ID = 20 at 8 uA and L = 1 um gives its target gm within 1.2 % in an
``.op`` at tt (``tests/test_sizing.py``).

3 Operating point
=================

Each device's drain-source voltage is compared below with the model's
saturation voltage (vdss) at the settled instant of a transient with the CMFB
clocked and zero input. The figures come from
``python -m matchcells.analysis.ota_checks op --corner all``, run on
2026-12-21. Margin is vds − vdss in volts.

=============  ========  ========  ========  ========  ========  ========
Devices        tt vds    margin    slow vds  margin    fast vds  margin
=============  ========  ========  ========  ========  ========  ========
M1, M2         0.503     0.386     0.496     0.358     0.500     0.405
M3, M4         0.241     0.123     0.242     0.103     0.245     0.151
M5, M6         0.359     0.245     0.357     0.224     0.356     0.265
MA1, MA2       0.514     0.399     0.524     0.390     0.513     0.421
M9, M10        0.149     0.033     0.173     0.037     0.121     0.027
M7, M8         0.451     0.342     0.307     0.179     0.598     0.511
M0             0.149     0.032     0.173     0.036     0.120     0.026
M0C            0.307     0.198     0.170     0.042     0.455     0.367
MR             0.148     0.032     0.173     0.036     0.119     0.025
MRC            0.221     0.111     0.203     0.075     0.237     0.150
MB             0.241     0.123     0.242     0.103     0.244     0.150
MBC            0.264     0.151     0.266     0.133     0.268     0.177
=============  ========  ========  ========  ========  ========  ========

Every device is in saturation at every corner. The PMOS sources sit 25 to
37 mV above vdss, which is the high-swing bias's intent. The output common
mode settles at 0.5998 V (tt), 0.5992 V (slow) and 0.6012 V (fast). The tightest
margin is the tail cascode at the slow corner (42 mV), which a higher input
common mode would use up.

4 Bench figures
===============

The specification's rows are held to the schematic until the OTA layout is
drawn. The figures below come from ``signoff run signoff/matchcells.toml``,
run on 2026-12-21 at 18:44 UTC, whose ``spec/values.csv`` they copy.

====================================  ========  ========  ========  ==========
Figure                                tt        slow      fast      Limit
====================================  ========  ========  ========  ==========
ota_dc gain_db                        81.79     78.61     84.75     55 or more
ota_swing gain_at_swing_db (stretch)  81.17     72.80     84.32     55 or more
====================================  ========  ========  ========  ==========

``ota_offset`` over 40 mismatch samples at tt gives a mean of −0.22 mV, a
sigma of 0.742 mV, a range of −1.36 to 1.77 mV for single samples, and mean
± 3 sigma of −2.44 to 2.01 mV, against the specification's 6 mV and the goal
of 3 mV.

Over the whole output range at the slow corner the incremental gain stays at
72.9 dB or more. The sweep below comes from
``python -m matchcells.analysis.ota_range --corner slow``, run on 2026-12-21,
which runs ``ota_swing`` at eight differential levels with steps of ±10 mV.
The table is symmetric within 0.5 dB, so only the positive half is listed.

==============  ==============  ==========
OUTP, OUTM (V)  vod (V)         Gain (dB)
==============  ==============  ==========
0.625, 0.575    0.05            78.62
0.650, 0.550    0.10            78.55
0.700, 0.500    0.20            78.20
0.750, 0.450    0.30            77.17
0.775, 0.425    0.35            75.86
0.800, 0.400    0.40            73.31
==============  ==============  ==========

At vod = −0.40 V the gain is 72.86 dB, the least of the sweep.

The AC figures below come from
``python -m matchcells.analysis.ota_checks ac --corner all`` and ``cm
--corner all``, run on 2026-12-21. The AC bench holds VCMFB for DC by an
ideal choke at its settled value, freezes the clocks in PH1, loads each
output with 1.5 pF and opens the loop above a very slow servo. The CM bench
steps a common-mode current of 0.5 uA into both outputs while the CMFB runs.

=======================  ========  ========  ========  ==========
Figure                   tt        slow      fast      Bound
=======================  ========  ========  ========  ==========
a0 (dB)                  81.79     78.64     84.75
UGB at 1.5 pF (MHz)      21.66     18.50     26.46     16 or more
Phase margin (degrees)   79.7      80.1      79.0      55 or more
CM step overshoot (%)    0         0         0
CM time constant (ns)    29.8      31.7      27.8
=======================  ========  ========  ========  ==========

The common-mode response is monotonic at every corner, so its damping factor
is at least 1 and its phase margin at least 76°.

5 Hand checks
=============

``make check-hand`` (``python -m matchcells.analysis.ota_checks hand``) reads
gm and gds at the settled instant of the tt ``op`` run and the figures of the
last signoff run, and fails when either comparison leaves its band.

Gain. With Rn = (1 + A_booster)·(gm5/gds5)·1/(gds3 + gds1) and
Rp = (gm7/gds7)/gds9, the hand value gm1·Rout is 81.39 dB at tt (Rn 72.7 MΩ
with a booster gain of 33.2, Rp 189.6 MΩ), against 81.79 dB from ``ota_dc``,
within the 4 dB band. The formula with the CMFB load, gm1·(Rout ∥ 1/(fs·Cs)),
gives 64.65 dB. The bench does not see that load. Cs is connected to the
outputs in PH2 only, and the loop, with a UGB of 22 MHz, has settled the
charge that Cs takes long before the end of PH1, where the gain is read. The
measured gain was unchanged (78.79 dB in every case) when the CS group of an
earlier sizing was raised from 2 to 4 and to 8 units. The gain that an SC
stage sees at the end of a phase is therefore the unloaded gm1·Rout.

Offset. With the kit's mismatch parameters (3.9 mV·um for sg13_lv_nmos and
2.2 mV·um for sg13_lv_pmos, over the square root of the area) and each pair
referred to the input by its gm over gm1, the hand value is 0.812 mV against
the Monte Carlo sigma of 0.742 mV, 9.4 % high and within the 30 % band.

The contributions are listed below.

==========================  ===================
Pair                        Sigma at the input
==========================  ===================
M1, M2                      0.367 mV
M3, M4 (gm3/gm1 = 1.54)     0.706 mV
M9, M10                     0.125 mV
MA1, MA2                    0.105 mV
Total                       0.812 mV
==========================  ===================

The folding sources carry most of the offset because they run at gm/ID 22.7,
so a lower gm/ID there would lower it at the cost of headroom at the folding
node.

6 Bench time
============

The CPU times below were measured on this machine with one ngspice thread a
run, with ``/usr/bin/time`` around ``signoff sim ... --schematic --corner tt``
for the specification's benches and by the ``ota_checks`` runner for its own
benches, on 2026-12-21.

=============================  ============
Run                            CPU seconds
=============================  ============
ota_dc, one corner             17
ota_swing, one corner          32
ota_offset, 40 samples         264
op, one corner                 9
ota_range, slow, 8 levels      302
ac (after its op run)          3
cm, one corner                 9
=============================  ============

A whole ``signoff run`` with all cells and the three OTA benches took 87 s on
8 cores and 7 min 22 s of CPU.

7 Open items
============

The OTA layout, its extraction and the rows held to the schematic
(``dc_gain``, ``offset_3sigma``, ``offset_samples``) stay in the pending list
until the layout issue. The slew rate is set by the 5 uA of M9 and M10, about
3.3 V/us into 1.5 pF, which the biquad's settling figure will show. The
crossings of the operating conditions have not been run on the OTA yet.
