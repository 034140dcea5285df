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
3.3.3. The booster's gate-source voltage also sets the folding node, near
0.24 V at the three CI corners. It follows the booster's threshold, from
0.157 V at ff, 85 °C to 0.332 V at ss, -40 °C, which Section 4 shows to be the
limit of the output swing at those crossings.

The bias is derived from IBIAS = 5 uA. IBIAS enters a self-biased cascode
(MBC, gate on its own drain) over the diode MB, whose gate is VBN. MB has the
current density, finger width and drain voltage of M3 and M4, so VBN is the
reference of the CMFB and the settled VCMFB differs from it by less than
1 mV. Two further branches of the same mirror feed the PMOS reference (MR,
MRC, a wide-swing diode that gives VBP) and the PMOS cascode diode MCP (VCP).
MCP has the length of the PMOS cascodes (0.5 um) and carries IBIAS at a higher
current density, so VCP follows their gate-source voltage over the corners and
the PMOS sources keep 25 to 28 mV of drain-source margin at the three corners.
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

2 Ports
=======

The OTA is a cell of its own, and the biquad places it twice. Its ports are
listed below.

==========================  =========  ==========================================================
Port                        Direction  Function
==========================  =========  ==========================================================
VDD, VSS                    supply     1.2 V supply and ground
INP, INM                    input      differential input, common mode VCMI = 0.30 V
OUTP, OUTM                  output     differential output, common mode VCM
VCM                         input      common-mode reference of the CMFB, 0.60 V
IBIAS                       input      reference current, 5 uA flowing into the port, sunk by the
                                       NMOS bias diode to VSS
PH1, PH1B, PH2, PH2B        input      CMFB clock phases and their complements
==========================  =========  ==========================================================

A block that places the OTA must source IBIAS into the port, from a PMOS
mirror for example. An NMOS mirror output would pull the port towards VSS and
leave the OTA without bias.

3 Sizing
========

``Ota.from_spec()`` sizes every part from an ``OtaSpec`` through the gm/ID
tables of ``matchcells.sizing``, which were swept with 2 um fingers because
the kit's current density depends on the finger width. Widths are rounded up
to whole fingers, and the areas of the matching-critical pairs are kept at or
above the specification's minimums. The bias mirror's branch ratio to the
folding sources is the ratio of their currents (3:9), so both run at one
current density in the same fingers.

The sizing is listed below. gm/ID is the value at tt read from the settled
instant of the ``op`` run of Section 4.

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
MCP        PMOS cascode diode         pmos   0.5       2.62    5.0      11.6   1.3
=========  =========================  =====  ========  ======  =======  =====  ==========

The CMFB uses 3 um cap_cmim units, eight for each Cc (111.8 fF) and four for
each Cs (55.9 fF), so a CM error decays by Cs/(Cs + Cc) = 1/3 each period.
The OTA draws 50.4 uA from VDD at tt, IBIAS included, so 45.4 uA
besides IBIAS (``idd_ua`` of the ``op`` run of Section 4).

The gm/ID sizing was checked against ngspice: the input device sized alone
for gm/ID = 20 at 8 uA and L = 1 um gives its target gm within 1.2 % in an
``.op`` at tt (``tests/test_sizing.py``).

4 Operating point
=================

Each device's drain-source voltage is compared below with the model's
saturation voltage (vdss) at the settled instant of a transient with the CMFB
clocked and zero input. The figures come from
``python -m matchcells.analysis.ota_checks op --corner all``, run on
2026-12-21 after the cascode diode of Section 1 was set. Margin is vds − vdss
in volts.

=============  ========  ========  ========  ========  ========  ========
Devices        tt vds    margin    slow vds  margin    fast vds  margin
=============  ========  ========  ========  ========  ========  ========
M1, M2         0.505     0.387     0.497     0.359     0.501     0.406
M3, M4         0.241     0.123     0.242     0.103     0.245     0.151
M5, M6         0.360     0.246     0.359     0.225     0.357     0.266
MA1, MA2       0.513     0.399     0.524     0.390     0.513     0.421
M9, M10        0.144     0.027     0.164     0.027     0.120     0.026
M7, M8         0.455     0.345     0.315     0.187     0.598     0.510
M0             0.144     0.027     0.163     0.027     0.120     0.026
M0C            0.311     0.201     0.178     0.050     0.454     0.367
ML1, ML2       0.144     0.028     0.165     0.028     0.120     0.026
ML1C, ML2C     0.542     0.433     0.391     0.263     0.687     0.599
MR             0.143     0.026     0.164     0.027     0.119     0.025
MRC            0.226     0.116     0.212     0.084     0.238     0.150
MB             0.241     0.123     0.242     0.103     0.244     0.150
MBC            0.264     0.151     0.266     0.133     0.268     0.177
MCP            0.499     0.330     0.522     0.331     0.468     0.326
=============  ========  ========  ========  ========  ========  ========

With balanced outputs every device is in saturation at the three corners, and
the least margin is 26 mV (M9, M10, M0 and MR at fast). The output common mode
settles at 0.6013 V (tt), 0.6006 V (slow) and 0.6024 V (fast).

4.1 Margins at the swing ends
-----------------------------

The filter swings each output from 0.40 to 0.80 V, so the margins are also
taken with the outputs held at 0.80/0.40 V and 0.40/0.80 V, at the three CI
corners and the crossings of the operating conditions. ``make margins``
writes the tables into ``doc/ota_margins.rst``. The first gives, for each
device, the least margin over the three output levels at each corner. The
second lists every device that keeps less than 20 mV. The least margins of
the devices that run short are listed below, in mV, from the run of
2026-12-21 at 23:59 UTC.

=======  =====  =====  =====  ==========  =================  ==========  =========  =========
Device   tt     slow   fast   ss, -40 °C  ff, 1.08 V, 85 °C  sf, -40 °C  sf, 85 °C  fs, 85 °C
=======  =====  =====  =====  ==========  =================  ==========  =========  =========
M3, M4   122.7  102.5  150.6  237.9       17.3               215.3       80.4       37.7
M5, M6   46.0   23.8   65.5   -25.5       112.6              -1.8        47.4       89.8
M7, M8   145.3  -10.7  310.4  75.3        -12.2              74.2        -10.7      -12.4
M9, M10  26.5   25.5   25.6   26.5        21.8               25.0        23.0       24.9
MRC      116.4  84.4   150.3  243.4       -8.1               173.7       14.9       61.2
=======  =====  =====  =====  ==========  =================  ==========  =========  =========

Three shortfalls remain, and each is set by the headroom that the supply and
the temperature leave rather than by the bias.

- PMOS cascodes M7 and M8 at the 0.80 V end, at every corner with VDD =
  1.08 V and 85 °C (-10.7 mV at slow, down to -12.4 mV at fs, 85 °C). The top
  pair has 0.28 V there, against a vdss of 0.137 V for M9 and 0.128 V for M7,
  so the two share about 15 mV. The vdss of a weak-inversion PMOS does not
  fall below about 0.12 V at 85 °C in the kit's models, so wider devices would
  win only a few millivolts. The cascode diode gives the margin to the
  sources, which carry every output level, and the cascodes run short only at
  the swing end.
- NMOS cascodes M5 and M6 at the 0.40 V end at -40 °C (-25.5 mV at ss, -1.8 mV
  at sf). The folding node sits at the booster's gate-source voltage, 0.332 V
  at ss, -40 °C, which leaves 0.067 V for a cascode whose vdss is 0.093 V.
- M3, M4 (17.3 mV) and the reference cascode MRC (-8.1 mV) at ff, 1.08 V,
  85 °C, and MRC (14.9 mV) at sf, 85 °C. There the booster's gate-source
  voltage falls to 0.157 V, and the PMOS reference diode's gate-source voltage
  leaves MRC too little drain voltage.

A booster whose folding node follows a reference, rather than a threshold,
would remove the second and most of the third. That change belongs with the
re-sizing of the OTA. The incremental gain at the swing ends stays above 72 dB
at every corner and crossing (Section 6), well above the specification's
55 dB, and the shortfalls are listed in ``signoff/pending`` under
``study:crossings``.

5 Bench figures
===============

The specification's rows are held to the schematic until the OTA layout is
drawn. The figures below come from ``signoff run signoff/matchcells.toml``
within ``make test``, run on 2026-12-22 and finished at 00:25 UTC, whose
``spec/values.csv`` they copy.

====================================  ========  ========  ========  ==========
Figure                                tt        slow      fast      Limit
====================================  ========  ========  ========  ==========
ota_dc gain_db                        81.57     78.29     84.72     55 or more
ota_swing gain_at_swing_db (stretch)  80.94     72.97     84.30     55 or more
ota_dc vocm_error_mv                  1.31      0.52      2.52      5 (goal)
ota_offset vocm_error_mv              1.45      0.68      2.45      5 (goal)
ota_swing vocm_error_mv               2.07      0.69      2.79      5 (goal)
====================================  ========  ========  ========  ==========

``ota_offset`` over 40 mismatch samples at tt gives a mean of −0.22 mV, a
sigma of 0.742 mV, a range of −1.36 to 1.77 mV for single samples, and mean
± 3 sigma of −2.44 to 2.01 mV, against the specification's 6 mV and the goal
of 3 mV.

Every OTA bench includes ``benches/ota_supply.inc`` (supplies, references,
VCMI and the OTA) and, when clocked, ``benches/ota_clock.inc``. The clock
include starts with both phases closed, so the operating point ties the CMFB
capacitors to VCM and VBN, which is their settled charge at any corner, and
opens both within 2 ns, before PH1 rises. ``vocm_error_mv`` is the largest
output common-mode error at a bench's readings, and project goals hold it to
5 mV. With the earlier ``.ic`` values of one tt run, ``ota_offset`` read
81.7 mV at ss, 1.08 V, -40 °C and 96.2 mV at ff, 1.08 V, 85 °C.

Over the whole output range at the slow corner the incremental gain stays at
72.97 dB or more. The sweep below comes from
``python -m matchcells.analysis.ota_range --corner slow``, run on 2026-12-21,
which runs ``ota_swing`` at eight differential levels with steps of ±10 mV.
The table is symmetric within 0.5 dB, so only the positive half is listed.

==============  ==============  ==========
OUTP, OUTM (V)  vod (V)         Gain (dB)
==============  ==============  ==========
0.625, 0.575    0.05            78.30
0.650, 0.550    0.10            78.23
0.700, 0.500    0.20            77.87
0.750, 0.450    0.30            76.77
0.775, 0.425    0.35            75.45
0.800, 0.400    0.40            72.97
==============  ==============  ==========

At vod = −0.40 V the gain is 73.09 dB.

The AC figures below come from
``python -m matchcells.analysis.ota_checks ac --corner all`` and ``cm
--corner all``, run on 2026-12-21. The AC bench holds VCMFB for DC by an
ideal choke at its settled value, freezes the clocks in PH1, loads each
output with 1.5 pF and opens the loop above a very slow servo. The CM bench
steps a common-mode current of 0.5 uA into both outputs while the CMFB runs.

=======================  ========  ========  ========  ==========
Figure                   tt        slow      fast      Bound
=======================  ========  ========  ========  ==========
a0 (dB)                  81.58     78.32     84.73
UGB at 1.5 pF (MHz)      21.66     18.50     26.46     16 or more
Phase margin (degrees)   79.7      80.1      79.0      55 or more
CM step overshoot (%)    0         0         0
CM time constant (ns)    30.0      31.9      27.8
=======================  ========  ========  ========  ==========

The common-mode response is monotonic at every corner, so its damping factor
is at least 1 and its phase margin at least 76°.

6 Crossings
===========

Every bench of a non-stretch row, and ``ota_swing``, runs at the three CI
corners and the eight crossings of the operating conditions, where a symmetric
OTA could keep a near-zero offset while its gain or swing collapses.
``ota_offset`` runs on the kit's mismatch models with five fixed seeds. Each
figure is held to its locked limit, and every ``vocm_error_mv`` to the 5 mV
goal. ``make crossings`` writes the table of every corner into
``doc/ota_crossings.rst``; its run finished on 2026-12-22 at 00:06 UTC gave the figures
below.

Every figure holds at all 11 corners. The least gain is 77.72 dB and the least
swing gain 72.59 dB, both at ff, 1.08 V, 85 °C. The largest offset of the 55
samples is 1.833 mV, and the largest output common-mode error 4.30 mV, at the
same crossing. The saturation margins of Section 4.1 are the part of the
crossings that is not met.

7 Hand checks
=============

``make check-hand`` (``python -m matchcells.analysis.ota_checks hand``) reads
gm and gds at the settled instant of the tt ``op`` run and the figures of the
last signoff run, and fails when either comparison leaves its band.

Gain. With Rn = (1 + A_booster)·(gm5/gds5)·1/(gds3 + gds1) and
Rp = (gm7/gds7)/gds9, the hand value gm1·Rout is 81.15 dB at tt (Rn 72.8 MΩ
with a booster gain of 33.2, Rp 171.1 MΩ), against 81.57 dB from ``ota_dc``,
within the 4 dB band. The formula with the CMFB load, gm1·(Rout ∥ 1/(fs·Cs)),
gives 64.61 dB. The bench does not see that load. Cs is connected to the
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

8 Bench time
============

The CPU times below were measured on this machine with one ngspice thread a
run, with ``/usr/bin/time`` around ``signoff sim ... --schematic --corner tt``
for the specification's benches, on 2026-12-22 with no other run on the
machine, and by the project's runners for their own benches. ``signoff`` runs
the 40 offset samples eight at a time, and CPU seconds grow by about a factor
of two when every core of the machine is busy, so the figures are a guide to
the budget rather than a fixed cost.

============================================  ============  ===========
Run                                           CPU seconds   Wall seconds
============================================  ============  ===========
ota_dc, one corner                            44            43
ota_swing, one corner                         91            91
ota_offset, 40 samples of 8 periods           1020          139
ota_range, slow, 8 levels                     824
make crossings, 3 corners and 8 crossings     2872          740
make margins, 3 levels at 11 corners          1006          275
============================================  ============  ===========

9 Open items
============

The OTA layout, its extraction and the rows held to the schematic
(``dc_gain``, ``offset_3sigma``, ``offset_samples``) stay in the pending list
until the layout issue. The swing-end shortfalls of Section 4.1 stay listed
there until the OTA is re-sized. The slew rate is set by the 5 uA of M9 and
M10, about 3.3 V/us into 1.5 pF, which the biquad's settling figure will show.
The crossings of the biquad wait for its benches.
