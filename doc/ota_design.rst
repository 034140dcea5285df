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
0.23 V at the three CI corners. It follows the booster's threshold, from
0.150 V at ff, 1.08 V, 85 °C to 0.320 V at ss, -40 °C, which Section 4.1
shows to be the limit of the output swing at those crossings.

The bias is derived from IBIAS = 5 uA. IBIAS enters a self-biased cascode
(MBC, gate on its own drain) over the diode MB, whose gate is VBN. MB has the
current density, finger width and drain voltage of M3 and M4, so VBN is the
reference of the CMFB and the settled VCMFB differs from it by less than
1 mV. Two further branches of the same mirror feed the PMOS reference (MR,
MRC, a wide-swing diode that gives VBP) and the PMOS cascode diode MCP (VCP).
MCP has the length of the PMOS cascodes (0.5 um) and carries IBIAS at a higher
current density, so VCP follows their gate-source voltage over the corners and
the PMOS sources keep 24 to 28 mV of drain-source margin at the three corners.
Every current of the OTA then follows from IBIAS, and no branch waits on a
bias that it supplies itself, so the bias cannot rest at zero current. The
PMOS source mirror holds, in one interdigitated array, the reference, M9, M10,
the cascoded tail M0 (20 uA) and the loads of the two boosters (5 uA each).

Every device is an instance of a primitive, so the netlist is exactly what
the layout will draw.

The table below gives the primitive that holds each group. Every one of them
is in the catalogue, so signoff draws it and checks it (drc, lvs, pex, lef,
rebuilt) before the OTA layout places it.

==================  ===============================================================
Group               Primitive (cell name)
==================  ===============================================================
M1, M2              ``cc_pair_p_w8p75_l1_f8_2d_u4``
M3 to M6            ``cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2``
MA1, MA2            ``cc_pair_n_w4_l1_f4_1d``
M7 to M10, M0, MR   ``cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1``
MB, MBC, feeds      ``cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps``
Cc, Cs              ``cap_array_u4p25_ccx4_csx2_d1``
CMFB switches       ``cmos_switch_wn1_ln0p13_wp2_lp0p13``, ``nmos_switch_w1_l0p13``
==================  ===============================================================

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
tables of ``matchcells.sizing``, which were swept with 2 um fingers. The width
of each group comes from its gm/ID target or from its minimum area, whichever
is larger, and is then spread over the fewest units that keep the group
common-centroid, with fingers as wide as the kit's 10 um allows. A mirror
branch holds two units for each step of its ratio, and the input pair holds
two four-finger units a side in two cross-coupled rows. The bias mirror's
branch ratio to the folding sources is the ratio of their currents (1:3), so
both run at one current density in the same 6 um fingers.

The sizing is listed below. gm/ID and ID are the values at tt read from the
settled instant of the ``op`` run of Section 4.

=========  =========================  =====  ========  ======  =======  =====  ==========
Devices    Role                       Type   L (um)    W (um)  ID (uA)  gm/ID  W·L (um²)
=========  =========================  =====  ========  ======  =======  =====  ==========
M1, M2     input pair                 pmos   1.0       70      10.1     21.6   70
M3, M4     folding sources            nmos   2.0       72      15.1     22.8   144
M5, M6     NMOS cascodes              nmos   1.0       20.04   5.0      25.1   20
MA1, MA2   boosters                   nmos   1.0       16      5.0      24.2   16
M9, M10    PMOS sources               pmos   1.0       36      5.0      21.1   36
M7, M8     PMOS cascodes              pmos   0.5       34      5.0      24.7   17
M0, M0C    tail and its cascode       pmos   1.0, 0.5  144     20.2     21.1   144
MR, MRC    PMOS reference             pmos   1.0, 0.5  36      5.0      21.1   36
MB, MBC    bias reference             nmos   2.0, 1.0  24      5.0      22.9   48
MCP        PMOS cascode diode         pmos   0.5       1.91    5.0      10.1   1.0
=========  =========================  =====  ========  ======  =======  =====  ==========

The input pair, the folding sources and the PMOS sources keep at least the
areas of the offset budget (16, 128 and 32 um²). The tail, the bias and the
cascodes carry no offset, so they take the fewest units that their currents
allow. The boosters carry 5 uA at the current density of the earlier 2.5 uA
design, so the folding node moves by less than 10 mV (0.232 V at tt against
0.241 V), and every branch of the PMOS mirror is a whole number of 5 uA steps.

The CMFB uses 4.25 um cap_cmim units, four for each Cc (113 fF) and two for
each Cs (56 fF), so a CM error decays by Cs/(Cs + Cc) = 1/3 each period. At
half the units of 3 um, the array takes 2,002 um² in place of 2,881 um², and
the output common-mode error at the fast corner stays at 2.46 mV
(``ota_swing``). Four 3 um units for Cc and two for Cs would have halved the
capacitance and raised that error to 5.7 mV, over the 5 mV goal.

The OTA draws 55.4 uA from VDD at tt, IBIAS included, so 50.4 uA besides IBIAS
(``idd_ua`` of the ``op`` run of Section 4). The boosters' 5 uA in place of
2.5 uA account for the 5 uA more than before.

The gm/ID sizing was checked against ngspice: the input device sized alone
for gm/ID = 20 at 8 uA and L = 1 um gives its target gm within 1.2 % in an
``.op`` at tt (``tests/test_sizing.py``).

3.1 Units and instances
-----------------------

The first sizing used two-finger units of 2 um fingers (9 um in the PMOS
mirror), 18 units a side in the input pair and 18 a branch in the folding
mirror, which flattened to 267 MOS instances. The sizing above flattens to
139. ``python -m matchcells.analysis.floorplan`` counts the instances of the
flattened netlist, and ``python -m matchcells.analysis.ota_checks cost``
times one ``ota_offset`` sample (tt, kit mismatch, seed 1, 12 periods) on
either netlist. The first netlist is kept as
``tests/cases/ota_before_resize.spice``.

=========================  ======  ======
Figure                     Before  After
=========================  ======  ======
MOS instances              267     139
cap_cmim instances         49      30
ota_offset sample, CPU     25.2 s  12.7 s
=========================  ======  ======

The CPU seconds above come from the two runs started together on 2026-12-22
at 01:50 UTC, one ngspice thread each, beside two other runs on the 8 cores.
The cost per instance and period is 7.9 ms before and 7.6 ms after, so the CPU
time follows the instance count.

Per part, the units changed as listed below.

==============  ============================  ============================
Part            Before                        After
==============  ============================  ============================
input pair      36 two-finger units, 4        4 four-finger units, 4
                dummies                       dummies
folding         36 units a row, 2 rows        6 units a row, 4 rows (two
                                              row pairs)
sources         32 units a row, 2 rows        18 units a row, 2 rows
bias            18 units a row, 2 rows        6 units a row, 2 rows
boosters        4 units, 2 dummies            4 units, 2 dummies
==============  ============================  ============================

Units of four fingers halve the instances of a group only where its fingers
already sit at the kit's widest. That holds for the input pair, whose 70 um a
side would otherwise need four two-finger units of 8.75 um. In the mirrors,
the smallest branch (two units of one ratio step) sets the unit, and wider
two-finger units cost less area than four-finger units of the same width.

3.2 Floorplan
-------------

The floorplan places the parts as the layout of Section 9 places them, in three rows
from VDD down to VSS with a 4 um routing channel between parts and around the
block. Each channel holds six Metal3 or Metal4 tracks at the router's 0.6 um
pitch (Section 9). The boxes are those of the drawn primitives. The table
below comes from ``python -m matchcells.analysis.floorplan``, run on
2026-12-22 on the final sizing.

===============  ======  ============  ==============  =========
Part             Copies  Box (um)      Place (um)      Area (um²)
===============  ======  ============  ==============  =========
sources          1       76.4 x 38.9   4.0, 92.8       2973
signal switches  4       11.0 x 16.8   84.4, 94.1      742
MCP              1       5.4 x 8.6     114.4, 123.2    46
input pair       1       31.1 x 32.3   4.0, 56.5       1006
boosters         1       23.3 x 12.6   39.1, 76.2      295
bias             1       48.4 x 27.6   66.4, 61.2      1336
folding          1       51.4 x 43.1   4.0, 9.4        2216
CMFB capacitors  1       41.3 x 48.5   59.4, 4.0       2002
bias switches    4       7.9 x 7.3     104.7, 11.1     232
===============  ======  ============  ==============  =========

The parts sum to 10,848 um², against about 18,700 um² for the parts of the
first sizing, and the block takes 123.8 x 135.8 um = 16,803 um² with its
channels, 65 % of it filled. The folding mirror in two row pairs and the
source mirror in one gave the smallest box of the placements tried. In the
same rows, the source mirror in two row pairs and the folding mirror in one
take 25,266 um².

The filter holds two OTAs in its area stretch row of 20,000 um², besides
about 7,800 um² of capacitors and about 2,200 um² of switches and clock. The
area target of one OTA is therefore (20,000 − 7,800 − 2,200)/2 = 5,000 um²,
and the floorplan above is 3.4 times that. Two OTAs of this floorplan alone
take 33,606 um², so the filter's area row will be a stretch miss unless the
OTA shrinks. The area goes to three things. Each MOS part spends about half
its height on the bus channels of its rows (17.5 um of the source mirror's
38.9 um is active), the dummy units take from a tenth (sources) to half (input
pair) of each array's units, and the CMFB capacitors and switches take
2,976 um². The offset budget
itself needs only about 500 um² of gate area (M1 to M4, M9 and M10). A
layout that stacks each cascode unit directly over its mirror unit, without
the tap tracks between them, is the next lever, and it belongs to the layout
of the OTA.

4 Operating point
=================

Each device's drain-source voltage is compared below with the model's
saturation voltage (vdss) at the settled instant of a transient with the CMFB
clocked and zero input. The figures come from
``python -m matchcells.analysis.ota_checks op --corner all``, run on
2026-12-22 on the final sizing. Margin is vds − vdss in volts.

=============  ========  ========  ========  ========  ========  ========
Devices        tt vds    margin    slow vds  margin    fast vds  margin
=============  ========  ========  ========  ========  ========  ========
M1, M2         0.519     0.400     0.512     0.374     0.515     0.419
M3, M4         0.232     0.114     0.231     0.092     0.238     0.143
M5, M6         0.369     0.255     0.369     0.236     0.365     0.273
MA1, MA2       0.500     0.385     0.502     0.367     0.509     0.417
M9, M10        0.146     0.029     0.165     0.027     0.125     0.029
M7, M8         0.452     0.339     0.315     0.182     0.593     0.502
M0             0.146     0.028     0.164     0.026     0.124     0.029
M0C            0.303     0.189     0.173     0.040     0.444     0.352
ML1, ML2       0.147     0.029     0.166     0.028     0.125     0.030
ML1C, ML2C     0.553     0.439     0.413     0.280     0.687     0.595
MR             0.145     0.027     0.164     0.027     0.123     0.027
MRC            0.230     0.116     0.218     0.085     0.241     0.149
MB             0.224     0.106     0.222     0.083     0.231     0.136
MBC            0.245     0.131     0.243     0.110     0.251     0.160
MCP            0.530     0.345     0.556     0.347     0.496     0.339
=============  ========  ========  ========  ========  ========  ========

With balanced outputs every device is in saturation at the three corners, and
the least margin is 26 mV (M0 at slow). The output common mode settles at
0.6011 V (tt), 0.6002 V (slow) and 0.6021 V (fast).

4.1 Margins at the swing ends
-----------------------------

The filter swings each output from 0.40 to 0.80 V, so the margins are also
taken with the outputs held at 0.80/0.40 V and 0.40/0.80 V, at the three CI
corners and the crossings of the operating conditions. ``make margins``
writes the tables into ``doc/ota_margins.rst``. The first gives, for each
device, the least margin over the three output levels at each corner. The
second lists every device that keeps less than 20 mV. The least margins of
the devices that run short are listed below, in mV, from the run of
2026-12-22 at 01:45 UTC, with the figure of the first sizing (run of
2026-12-21 at 23:59 UTC) in parentheses where it differs by 1 mV or more.

=======  =============  =============  =============  =============  =================  =============  =============  =============
Device   tt             slow           fast           ss, -40 °C     ff, 1.08 V, 85 °C  sf, -40 °C     sf, 85 °C      fs, 85 °C
=======  =============  =============  =============  =============  =================  =============  =============  =============
M3, M4   113.5 (122.7)  91.6 (102.5)   143.1 (150.6)  226.8 (237.9)  9.8 (17.3)         205.1 (215.3)  70.3 (80.4)    29.3 (37.7)
M5, M6   54.8 (46.0)    33.9 (23.8)    72.5 (65.5)    -14.5 (-25.5)  119.2 (112.6)      8.2 (-1.8)     56.8 (47.4)    97.7 (89.8)
M7, M8   138.9 (145.3)  -15.4 (-10.7)  302.3 (310.4)  68.2 (75.3)    -17.2 (-12.2)      66.8 (74.2)    -15.6 (-10.7)  -17.6 (-12.4)
M9, M10  27.4           24.7           28.4 (25.6)    28.2 (26.5)    21.1               26.9 (25.0)    22.2           24.0
MRC      116.3          85.1           149.1 (150.3)  242.3 (243.4)  -7.4               172.7 (173.7)  15.7           61.9
MB       106.2 (123.0)  83.0 (102.6)   136.2 (150.2)  213.2 (232.8)  6.2 (20.3)         193.3 (211.5)  63.0 (81.3)    24.7 (40.2)
MBC      130.8 (150.8)  109.8 (132.9)  160.5 (177.3)  253.8 (277.1)  15.6 (32.3)        229.6 (251.3)  85.3 (106.9)   38.2 (56.6)
=======  =============  =============  =============  =============  =================  =============  =============  =============

The PMOS sources M9 and M10, the tail M0, the reference MR and the booster
loads keep 21.1 mV or more everywhere, against 21.8 mV in the first sizing,
because the cascode diode still sets their drain voltage. The shortfalls are
set by the headroom that the supply and the temperature leave rather than by
the bias.

- PMOS cascodes M7 and M8 at the 0.80 V end, at every corner with VDD =
  1.08 V and 85 °C (-15.4 mV at slow, down to -17.6 mV at fs, 85 °C). The top
  pair has 0.28 V there, against a vdss of 0.138 V for M9 and 0.133 V for M7,
  so the two share about 9 mV. The cascodes are 34 um wide in place of 72 um,
  which raises their vdss by about 5 mV. In a trial with 40 um cascodes (the
  kit's widest finger), M8 gained 4 mV at slow and 6 mV at ff, 1.08 V, 85 °C,
  and M9 lost 3 and 6 mV (to 19 mV there), so the pair won nothing.
- NMOS cascodes M5 and M6 at the 0.40 V end at ss, -40 °C (-14.5 mV). The
  folding node sits at the booster's gate-source voltage, 0.320 V there,
  which leaves 0.078 V for a cascode whose vdss is 0.092 V. This is 11 mV
  better than in the first sizing, and sf, -40 °C now passes.
- M3, M4 (9.8 mV), the bias diode MB (6.2 mV) and the reference cascode MRC
  (-7.4 mV) at ff, 1.08 V, 85 °C, and MRC (15.7 mV) at sf, 85 °C. There the
  booster's gate-source voltage falls to 0.150 V, and the PMOS reference
  diode's gate-source voltage leaves MRC too little drain voltage. MB is a
  diode, so its drain voltage is its gate-source voltage, and it stays on at
  any margin.

A booster whose folding node follows a reference, rather than a threshold,
would remove the second and most of the third. The incremental gain at the
swing ends stays at 69.12 dB or more at every corner and crossing (Section
6), well above the specification's 55 dB, and the shortfalls are listed in
``signoff/pending`` under ``study:crossings``.

5 Bench figures
===============

The specification's rows are held to the schematic until the OTA layout is
drawn. The figures below come from ``signoff run signoff/matchcells.toml``,
run on 2026-12-22 and finished at 01:44 UTC on the final sizing, whose
``spec/values.csv`` they copy.

====================================  ========  ========  ========  ==========
Figure                                tt        slow      fast      Limit
====================================  ========  ========  ========  ==========
ota_dc gain_db                        78.83     75.69     81.60     55 or more
ota_swing gain_at_swing_db (stretch)  78.02     69.37     81.13     55 or more
ota_dc vocm_error_mv                  1.05      0.24      2.34      5 (goal)
ota_offset vocm_error_mv              1.07      0.22      2.12      5 (goal)
ota_swing vocm_error_mv               1.98      0.33      2.46      5 (goal)
====================================  ========  ========  ========  ==========

``ota_offset`` over 40 mismatch samples at tt gives a mean of −0.005 mV, a
sigma of 0.798 mV, a range of −1.75 to 2.25 mV for single samples, and mean
± 3 sigma of −2.40 to 2.39 mV, against the specification's 6 mV and the goal
of 3 mV. The first sizing gave a sigma of 0.742 mV. A run of the same devices
with the source mirror in two row pairs, which draws the kit's mismatch in
another order, gave 0.958 mV (mean ± 3 sigma −2.77 to 2.98 mV), so the
40-sample estimate moves by about 10 % between orders, as its statistics
allow.

Every OTA bench includes ``benches/ota_supply.inc`` (supplies, references,
VCMI and the OTA) and, when clocked, ``benches/ota_clock.inc``. The clock
include starts with both phases closed, so the operating point ties the CMFB
capacitors to VCM and VBN, which is their settled charge at any corner, and
opens both within 2 ns, before PH1 rises. ``vocm_error_mv`` is the largest
output common-mode error at a bench's readings, and project goals hold it to
5 mV. With the earlier ``.ic`` values of one tt run, ``ota_offset`` read
81.7 mV at ss, 1.08 V, -40 °C and 96.2 mV at ff, 1.08 V, 85 °C.

``ota_offset`` reads after 12 periods. After 8, the re-sized OTA left up to
6.7 mV of output common-mode error at ss, 1.08 V, -40 °C with mismatch (seeds
1 and 3 of five). The start ties VCMFB to VBN, while with mismatch the
folding sources need a VCMFB about 1 mV away from VBN (``op`` run at that
crossing, seed 1). Because the CMFB couples only about 0.15 of the output
onto VCMFB, that difference first appears at the output several times over,
and the refresh of Cs removes it over the following periods. At 12 periods
the same five samples read 2.19 mV or less, and their offsets moved by less
than 1 uV.

Over the whole output range at the slow corner the incremental gain stays at
69.34 dB or more. The sweep below comes from
``python -m matchcells.analysis.ota_range --corner slow``, run on 2026-12-22 on the final sizing,
which runs ``ota_swing`` at eight differential levels with steps of ±10 mV.
The table is symmetric within 0.5 dB, so only the positive half is listed.

==============  ==============  ==========
OUTP, OUTM (V)  vod (V)         Gain (dB)
==============  ==============  ==========
0.625, 0.575    0.05            75.70
0.650, 0.550    0.10            75.61
0.700, 0.500    0.20            75.12
0.750, 0.450    0.30            73.71
0.775, 0.425    0.35            72.13
0.800, 0.400    0.40            69.34
==============  ==============  ==========

At vod = −0.40 V the gain is 69.52 dB.

The AC figures below come from
``python -m matchcells.analysis.ota_checks ac --corner all`` and ``cm
--corner all``, run on 2026-12-22 on the final sizing. The AC bench holds VCMFB for DC by an
ideal choke at its settled value, freezes the clocks in PH1, loads each
output with 1.5 pF and opens the loop above a very slow servo. The CM bench
steps a common-mode current of 0.5 uA into both outputs while the CMFB runs.

=======================  ========  ========  ========  ==========
Figure                   tt        slow      fast      Bound
=======================  ========  ========  ========  ==========
a0 (dB)                  78.84     75.73     81.62
UGB at 1.5 pF (MHz)      21.31     18.26     25.96     16 or more
Phase margin (degrees)   80.6      81.0      79.9      55 or more
CM step overshoot (%)    0         0         0
CM time constant (ns)    28.6      30.6      26.4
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
``doc/ota_crossings.rst``. Its run on the final sizing, finished on 2026-12-22
at 01:47 UTC, gave the figures below.

Every figure holds at all 11 corners. The least gain is 75.08 dB and the least
swing gain 69.12 dB, both at ff, 1.08 V, 85 °C. Of the 55 offset samples the
one farthest from zero reads −1.012 mV, and the largest output common-mode
error is 4.19 mV, at the same crossing. The saturation margins of Section 4.1 are the part of the
crossings that is not met.

7 Hand checks
=============

``make check-hand`` (``python -m matchcells.analysis.ota_checks hand``) reads
gm and gds at the settled instant of the tt ``op`` run and the figures of the
last signoff run, and fails when either comparison leaves its band.

Gain. With Rn = (1 + A_booster)·(gm5/gds5)·1/(gds3 + gds1) and
Rp = (gm7/gds7)/gds9, the hand value gm1·Rout is 78.22 dB at tt (Rn 63.66 MΩ
with a booster gain of 32.8, Rp 90.04 MΩ), against 78.83 dB from ``ota_dc``,
within the 4 dB band. The formula with the CMFB load, gm1·(Rout ∥ 1/(fs·Cs)),
gives 64.00 dB. The bench does not see that load. Cs is connected to the
outputs in PH2 only, and the loop, with a UGB of 21 MHz, has settled the
charge that Cs takes long before the end of PH1, where the gain is read. The
measured gain was unchanged (78.79 dB in every case) when the CS group of an
earlier sizing was raised from 2 to 4 and to 8 units. The gain that an SC
stage sees at the end of a phase is therefore the unloaded gm1·Rout. Rp fell
from 171 MΩ in the first sizing to 90 MΩ, because the PMOS sources are 1 um
long in place of 2 um, and the gain fell by about 3 dB with it.

Offset. With the kit's mismatch parameters (3.9 mV·um for sg13_lv_nmos and
2.2 mV·um for sg13_lv_pmos, over the square root of the area) and each pair
referred to the input by its gm over gm1, the hand value is 0.859 mV against
the Monte Carlo sigma of 0.798 mV, 7.6 % high and within the 30 % band. The
figures come from ``make check-hand`` after the signoff run of Section 5.

The contributions are listed below.

==========================  ===================
Pair                        Sigma at the input
==========================  ===================
M1, M2                      0.372 mV
M3, M4 (gm3/gm1 = 1.58)     0.727 mV
M9, M10                     0.253 mV
MA1, MA2                    0.076 mV
Total                       0.859 mV
==========================  ===================

The folding sources carry most of the offset because they run at gm/ID 22.8,
so a lower gm/ID there would lower it at the cost of headroom at the folding
node. M9 and M10 now carry twice their earlier share (0.125 mV), since their
area fell from 144 to 36 um².

8 Bench time
============

The CPU times below were measured on this machine with one ngspice thread a
run, with ``/usr/bin/time`` around ``signoff sim ... --schematic --corner tt``
for the specification's benches, on 2026-12-22 between 01:50 and 01:53 UTC on
the final sizing, and by the project's runners for their own benches. The
figures of the first sizing are given beside them. ``signoff`` runs the 40
offset samples eight at a time, and CPU seconds grow by about a factor of two
when every core of the machine is busy, so the figures are a guide to the
budget rather than a fixed cost.

=========================================  ================  ============  ===================
Run                                        CPU seconds       Wall seconds  First sizing, CPU s
=========================================  ================  ============  ===================
ota_dc, one corner                         23                23            44
ota_swing, one corner                      42                42            91
ota_offset, 40 samples                     622 (12 periods)  85            1020 (8 periods)
ota_range, slow, 8 levels a sign           315                             824
make crossings, 3 corners and 8 crossings  1577              451           2872
make margins, 3 levels at 11 corners       418               113           1006
=========================================  ================  ============  ===================

9 Layout
========

``Ota.layout()`` (``matchcells.blocks.ota_layout``) places the parts of
Section 1 as subcells at the places of the floorplan of Section 3.2 and joins
them with a grid router (``matchcells.views.maze``). The cascode diode MCP is
drawn in the top cell in its own ntap ring. Every port is a Metal4 pad at a
side of the block, labelled in the top cell, and the LEF pins are written from
the same list. VSS, IBIAS, INM, INP and VDD enter at the left, and the clocks,
VCM, OUTM and OUTP at the right, beside the switches that the clocks drive.

The router works on a 0.6 um grid on Metal3 and Metal4, with 0.3 um wires and
0.38 um cut pads, so neighbouring tracks keep the 0.21 um spacing. Each pin is
reached by a cut stack from its own metal and a short jog to the grid, and a
few such accesses are held for every pin before the first wire is drawn,
because the tracks of the capacitor array leave only a handful. Wires keep
clear of every shape already drawn, and a gap under 0.21 um between shapes of
one net is filled. The clocks are routed first and keep out of the input pair
and the capacitor array. The capacitor plates of the CMFB (XSP, XSM, YSP,
YSM) and VCMFB follow and keep one track from the clock wires and from each
other, outside the switches and the array.

The layout is not yet in ``signoff/matchcells.toml``, so the OTA's rows stay
held to the schematic. It was checked once by signoff with a copy of that
configuration that gives the OTA its layout, its LEF and parasitics "c". That
run (``signoff run`` on a copy named otadrawn, finished on 2026-12-22 at
03:16 UTC, with the layout of this report) gave the results below.

==============================  ====================================================
Check                           Result
==============================  ====================================================
drc                             pass, 26 of 26 cells
lvs                             the OTA matches with pins and device sizes
pex, lef, rebuilt               pass
drawn area (ota.area_um2)       16,453 um², against the floorplan's 16,803 um²
dc_gain, extracted              78.83, 75.69 and 81.61 dB at tt, slow and fast (55 or more)
offset_3sigma, extracted        −2.63 to 2.43 mV, sigma 0.844 mV (6 mV)
offset_samples, extracted       −1.73 to 1.57 mV over 40 samples (−6 to 6 mV)
gain_at_swing, extracted        68.26 dB or more (stretch, 55 or more)
output CM error, extracted      ota_dc 3.30 to 8.27, ota_offset 1.99 to 6.31, ota_swing 8.12 to 13.03 mV
                                (goals 5 mV), missed
fault half_width_input          caught by offset_samples: 11.45 to 14.92 mV over the 40 samples
==============================  ====================================================

``make check-matching`` reads the drawn OTA and finds nine matched sets, all
with a centroid spread of 0.0 nm: the input pair, the boosters, the folding
sources and their cascodes, the bias mirror and its cascodes, the PMOS sources
and their cascodes, and the CMFB capacitors. Matched sets are sought within
each guard ring, so the eight CMFB switches, which share nets but sit in rings
of their own, form no set across switches.

9.1 Extracted figures
---------------------

The extracted capacitance of each port net is compared below with a hand value
from the drawn metal and field poly (``python -m matchcells.analysis.netcap``),
which takes the area, perimeter and sidewall values of the kit's Magic extract
tech. The check fails outside 0.67 to 1.5 of the hand value, which would catch
a doubled or missing wire. The input nets read about 30 % over the hand value,
because the hand value leaves out the overlap of the gate poly with the well
and with Metal1.

======  ==========  ==============  =====
Net     Hand (fF)   Extracted (fF)  Ratio
======  ==========  ==============  =====
INP     24.93       33.72           1.35
INM     26.45       33.30           1.26
OUTP    138.43      119.70          0.86
OUTM    115.26      101.37          0.88
======  ==========  ==============  =====

The AC bench of Section 5 was run on the extracted netlist with the operating
point of the schematic. The UGB at 1.5 pF falls by about 5 %, and the phase
margin by less than 0.5°.

======  ===================  ===================  ================  ================
Corner  UGB schematic (MHz)  UGB extracted (MHz)  PM schematic (°)  PM extracted (°)
======  ===================  ===================  ================  ================
tt      21.31                20.16                80.6              80.2
slow    18.26                17.28                81.0              80.4
fast    25.96                24.52                79.9              79.7
======  ===================  ===================  ================  ================

The nominal extracted offset (``ota_offset`` without mismatch) is −2.2 nV at
tt, 9.7 nV at slow and −7.1 nV at fast, far under the 0.2 mV of the plan.
Parasitics "c" extract no wire resistance, so this figure shows the symmetry
of the drawn devices and capacitances only.

9.2 Output common mode after extraction
---------------------------------------

The extracted OTA misses the 5 mV goals on the output common-mode error, which
is why the layout is not yet signed off. The parasitic capacitance on the CMFB
capacitor plates moves the charge that the switches leave on them each period.
On the first routing (clocks from the left, no keep-out), taking every
parasitic capacitor off the four plates brought ``ota_swing`` at fast from
9.87 mV to 3.41 mV, taking off only their couplings to the clocks brought it
to 7.84 mV, and taking off every coupling of VCMFB left it at 11.06 mV. The
three routings tried gave the largest errors below, in mV, over the three CI
corners. The first and the last row come from signoff runs, the middle one
from the project's runner on signoff's extraction of that routing.

===========================================  =========  ======  ==========
Routing                                      ota_swing  ota_dc  ota_offset
===========================================  =========  ======  ==========
clocks from the left, no keep-out            9.87       4.40    4.13
CMFB nets first, one track from every net    26.15      20.79   18.71
clocks first, CMFB nets one track from them  13.03      8.27    6.31
===========================================  =========  ======  ==========

The largest couplings left on those nets in the last routing are 3.4 fF from
PH2 to XSM and 2.7 fF from PH2 to VCMFB, the nets that the switch S4M joins
while PH2 is high, and 4.2 fF between XSM and YSP. On that routing the error
of ``ota_swing`` at fast (13.03 mV) fell to 8.27 mV without the couplings
between the clocks and the CMFB nets and to 6.96 mV without the other
couplings of the four plates, but rose to 17.24 mV without the clock couplings
of VCMFB alone. The error is therefore a balance of several couplings rather
than one stray capacitor. The next steps are routing the two halves as
mirror images with each clock beside its complement, ordering the capacitor
array's tracks so that no plate of one side neighbours a plate of the other,
and balancing the couplings of PH and PHB inside the switches.

With parasitics "rc" one ``ota_offset`` sample took about 150 CPU s, twelve
times the schematic's and three times the figure with "c", so the 40 samples
of the offset rows alone would take about 100 CPU minutes, over the CI
budget. The sign-off run above uses "c".

10 Open items
=============

The OTA layout is drawn and clean in drc and lvs, and its extraction meets the
rows, but it enters the signoff configuration only once the output
common-mode goals hold after extraction (Section 9.2). Until then the rows
(``dc_gain``, ``offset_3sigma``, ``offset_samples``) and the fault
``half_width_input`` stay in the pending list, and the rows are held to the
schematic. The swing-end shortfalls of Section 4.1 stay listed
there. A booster whose folding node follows a reference is the change that
would remove most of them. The floorplan of Section 3.2 is 3.4 times the
area target of 5,000 um², so the filter's area row is expected to be a
stretch miss. The slew rate is set by the 5 uA of M9 and M10, about 3.3 V/us
into 1.5 pF, which the biquad's settling figure will show. The crossings of
the biquad wait for its benches.
