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
139. ``python -m matchcells.characterise.floorplan`` counts the instances of the
flattened netlist, and ``python -m matchcells.characterise.ota_checks cost``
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
below comes from ``python -m matchcells.characterise.floorplan``, run on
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
``python -m matchcells.characterise.ota_checks op --corner all``, run on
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
swing ends stays at 69.11 dB or more at every corner and crossing (Section
6), well above the specification's 55 dB, and the shortfalls are listed in
``signoff/pending`` under ``study:crossings``.

5 Bench figures
===============

The specification's rows are measured on the OTA as drawn and extracted with
wire resistance (Section 9). The extracted figures below come from ``signoff
run signoff/matchcells.toml`` (parasitics "rc"), started on 2026-12-22 at
05:30 UTC, whose ``spec/values.csv`` and run logs they copy. The schematic
figures beside them come from ``signoff sim signoff/matchcells.toml BENCH
--schematic`` for ``ota_dc``, ``ota_swing`` and ``ota_offset`` (40 samples),
run on the same day between 05:15 and 05:18 UTC with the same benches, and
for the nominal ``ota_offset`` after 8 periods at 05:39 UTC.

====================================  =============  =============  =============  ==========
Figure, schematic / extracted         tt             slow           fast           Limit
====================================  =============  =============  =============  ==========
ota_dc gain_db                        78.83 / 78.69  75.69 / 75.60  81.60 / 81.44  55 or more
ota_swing gain_at_swing_db (stretch)  78.02 / 77.01  69.36 / 68.64  81.13 / 80.75  55 or more
ota_dc vocm_error_mv                  1.05 / 1.37    0.24 / 0.80    2.22 / 2.97    5 (goal)
ota_offset vocm_error_mv              1.13 / 0.69    0.22 / 0.87    2.17 / 2.30    5 (goal)
ota_swing vocm_error_mv               1.90 / 1.71    0.33 / 2.02    2.46 / 2.98    5 (goal)
====================================  =============  =============  =============  ==========

Over the 40 mismatch samples at tt, ``ota_offset`` gives on the extracted OTA
a mean of −0.128 mV, a sigma of 0.845 mV, single samples from −1.76 to
1.54 mV and mean ± 3 sigma from −2.66 to 2.41 mV. On the schematic the same
seeds give a sigma of 0.798 mV, samples from −1.75 to 2.25 mV and mean ± 3
sigma from −2.40 to 2.39 mV. Both hold the specification's 6 mV and the goal
of 3 mV.

The schematic's sigma was 0.742 mV in the first sizing. A run of the same devices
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

``ota_offset`` reads after 8 periods, and the crossings study (Section 6) runs
it for 12. After 8, the re-sized OTA left up to 6.7 mV of output common-mode
error at ss, 1.08 V, -40 °C with mismatch (seeds 1 and 3 of five), which
only the study judges; the rows judge the offset, and the common mode without
mismatch. The start ties VCMFB to VBN, while with mismatch the
folding sources need a VCMFB about 1 mV away from VBN (``op`` run at that
crossing, seed 1). Because the CMFB couples only about 0.15 of the output
onto VCMFB, that difference first appears at the output several times over,
and the refresh of Cs removes it over the following periods. At 12 periods
the same five samples read 2.19 mV or less, and their offsets moved by less
than 1 uV. On the extraction with wire resistance, eight samples at tt read
the same offsets to 0.1 uV after 8 and after 12 periods (−1.6398 to 1.3254 mV
against −1.6399 to 1.3254 mV), and the nominal common mode after 8 periods
was 0.70, 0.88 and 2.30 mV at tt, slow and fast, against 1.02, 0.69 and 2.70 mV
after 12 (``signoff sim`` at 05:25 to 05:30 UTC on 2026-12-22). The 8-period
reading cuts a third of the offset samples' time, which the CI budget needs
(Section 8.1).

Over the whole output range at the slow corner the incremental gain stays at
69.34 dB or more. The sweep below comes from
``python -m matchcells.characterise.ota_range --corner slow``, run on 2026-12-22 on the final sizing,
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
``python -m matchcells.characterise.ota_checks ac --corner all`` and ``cm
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
``doc/ota_crossings.rst``. The study runs the schematic, and ``ota_offset``
there reads after 12 periods (Section 5). Its run with the benches' 5 ns step
(Section 8.1), started on 2026-12-22 at 05:32 UTC, gave the figures below.

Every figure holds at all 11 corners. The least gain is 75.08 dB and the least
swing gain 69.11 dB, both at ff, 1.08 V, 85 °C. Of the 55 offset samples the
one farthest from zero reads −1.012 mV, and the largest output common-mode
error is 4.21 mV, at the same crossing. The saturation margins of Section 4.1 are the part of the
crossings that is not met.

7 Hand checks
=============

``make check-hand`` (``python -m matchcells.characterise.ota_checks hand``) reads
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
budget rather than a fixed cost. They were taken before the benches' time step
changed (Section 8.1).

=========================================  =================  ================  ===================
Run                                        CPU seconds        Wall seconds      First sizing, CPU s
=========================================  =================  ================  ===================
ota_dc, one corner                         23                 23                44
ota_swing, one corner                      42                 42                91
ota_offset, 40 samples                     622 (12 periods)   85                1020 (8 periods)
ota_range, slow, 8 levels a sign           315                                  824
make crossings, 3 corners and 8 crossings  1577, 727 at 5 ns  451, 247 at 5 ns  2872
make margins, 3 levels at 11 corners       418                113               1006
=========================================  =================  ================  ===================

8.1 Extracted runs and the time step
------------------------------------

The extraction with wire resistance holds 2,331 resistors and 1,201
capacitors. One ``ota_offset`` run at fast on it took about 124 CPU s with a
1 ns step, against 46 CPU s on the extraction without resistance (the two
started together at 04:31 UTC on the routing before the changes of Section
9.2), so the 40 offset samples and the fault that repeats them would not fit
the CI budget. ngspice keeps its step
at or under the ``.tran`` step, and the benches gave 1 ns there, which held
the runs to one time point a nanosecond (6,546 points in the run without
resistance, with the matrix load taking 34 of its 38 s).
``ota_dc``, ``ota_offset`` and ``ota_swing`` now give 5 ns; the clock edges
(1 ns) are still breakpoints, and the error control sets the step around them.

The two steps were compared on the same extraction (without resistance) and
seeds, with ``signoff sim`` between 04:47 and 04:58 UTC. The offset of eight
mismatch samples at tt was the same to 0.1 uV (−1.6088 to 1.3557 mV with
either step), ``ota_dc`` gain moved by 0.003 dB or less at the three corners,
and ``gain_at_swing`` by less than 0.3 dB. The output common-mode error moved
by up to 0.5 mV. That is the size of its numerical spread: one nominal
``ota_offset`` run at fast read 597.43, 597.91, 597.46 and 597.46 mV with steps
of 0.5, 1, 2 and 5 ns, and 597.92 and 597.89 mV at 1 and 5 ns with reltol
1e-4, so the common-mode figures carry about ±0.3 mV of simulator error at any
step. The schematic figures of Section 5 (5 ns) equal those of the earlier
1 ns runs within 0.12 mV and 0.01 dB, and the offset samples to the printed
digit.

With 5 ns, one ``ota_offset`` run of 12 periods on the extraction with
resistance took 38 s at tt alone on the machine (1,648 time points; 15.6 s of
matrix load and 18.5 s of factoring), and one on the extraction without
resistance 16 s (1,857 points). Read after 8 periods (Section 5), a run on the
extraction with resistance took 31 s (1,104 points) beside other runs.

The whole CI of commit 2299fa3 (the OTA with its layout in sign-off, before the
clock generator) ran in 3,002 s on 2 cores (``taskset -c 0,1`` on a clean
clone, started at 05:49 UTC, with another job's tests on the same cores for a
few minutes). Of that, the specification's runs took 1,351 s and the faults
1,367 s, most of it the 40 offset samples that the fault ``half_width_input``
repeats one after another. ngspice's KLU solver, tried once, failed on the extraction
with a singular matrix at the first step, so the default solver stays.

9 Layout
========

``Ota.layout()`` (``matchcells.blocks.ota_layout``) places the parts of
Section 1 as subcells at the places of the floorplan of Section 3.2 and joins
them with a grid router (``matchcells.views.maze``). The cascode diode MCP is
drawn in the top cell in its own ntap ring. Every port is a Metal4 pad at a
side of the block, labelled in the top cell, and the LEF pins are written from
the same list (the port table is in Section 2). VSS, IBIAS, INM, INP and VDD
enter at the left, and the clocks, VCM, OUTM and OUTP at the right, beside the
switches that the clocks drive.

VCMFB, which ``ota_ac.sp`` and ``ota_op.sp`` probe as ``xdut.vcmfb``, is
labelled in the top cell as an inner net. The text is placed on the kit's text
purpose at the centre of the longest Metal3 or Metal4 box that the router drew
for the net, and no pin shape is placed under it. An extraction with an LVS
fault keeps the schematic's names only for the nets that it matched, so without
the label such a probe would find no node. ``python -m matchcells.checks.ports``
accepts a text without a pin only when it names a net of the netlist that is
not a port. With the label, ``signoff run --only lvs,pex,lef`` passed on the
OTA (169 devices and 12 ports match). With XS4P taken out of a copy of the
schematic, lvs failed and the extracted netlist still named the net
``vcmfb``, where the same fault without the label gave it the name
``net@(13.24,10.69)`` (runs of 2026-12-23 before the biquad layout).

The router works on a 0.6 um grid on Metal3 (run horizontal) and Metal4 (run
vertical), with 0.3 um wires and 0.38 um cut pads, so neighbouring tracks keep
the 0.21 um spacing. Each pin is reached by a cut stack from its own metal and
a short jog to the grid. A few such accesses are held for every pin before the
first wire is drawn, because the tracks of the capacitor array leave only a
handful, and a held access also holds every grid point where another net's pad
would come too close to its pads and jog. Wires keep clear of every shape
already drawn, and a gap under 0.21 um between shapes of one net is filled.

The clocks are routed first and keep out of the input pair and the capacitor
array. The capacitor plates of the CMFB (XSP, XSM, YSP, YSM) and VCMFB follow.
Each keeps two empty tracks from every clock wire that it would run beside,
that is a clock wire on its own layer or one on the other layer that runs in
its own layer's direction, and one empty track inside the switches; it may
cross a clock wire of the other direction. The CMFB nets keep one empty track
from each other in the same way. Section 9.2 gives the reasons. The signoff
extraction holds no capacitance between a clock and INP, INM, FP or FM.

VDD and VSS are routed by the same router, as nets on Metal3 and Metal4 to the
Metal1 rails and guard rings of each part, rather than as Metal1 and Metal2
rails around each group as the plan draws them.

The capacitor array routes its plates to Metal4 tracks under each row, in the
order P bottom plate, P top plate of each group, then VSS, then the M top and
bottom plates of the groups backwards (for the OTA: OUTP, VCMFB, YSP, XSP,
VSS, XSM, YSM, VCMFB, OUTM). The list reads the same with P and M exchanged
and reversed, so each plate's track has its twin's neighbours. A row that
holds a unit of either side of a group carries the tracks of both sides, and
every track runs the whole row and crosses every strap, so a P plate and its M
twin see wiring of one length. Before, the tracks were in name order, ran
only as far as their units, and put XSM beside YSP.

9.1 Sign-off
------------

The OTA is in ``signoff/matchcells.toml`` with its layout, its LEF and
parasitics "rc". The run of Section 5 gave the results below.

==============================  ====================================================
Check                           Result
==============================  ====================================================
drc                             pass, 26 of 26 cells
lvs                             the OTA matches with pins and device sizes
pex, lef, rebuilt               pass
drawn area (ota.area_um2)       16,453 um², goal 16,803 um² (the floorplan's block)
dc_gain                         78.69, 75.60 and 81.44 dB at tt, slow and fast (55 or more)
offset_3sigma                   −2.66 to 2.41 mV, sigma 0.845 mV (6 mV)
offset_samples                  −1.76 to 1.54 mV over 40 samples (−6 to 6 mV)
gain_at_swing (stretch)         68.64 dB or more (55 or more)
output CM goals                 ota_dc 2.97, ota_offset 2.30, ota_swing 2.98 mV at most (5 mV)
faults                          all four caught, each a single defect in the OTA (Section 9.4)
==============================  ====================================================

The drawn area is 3.3 times the 5,000 um² that the filter's area row leaves
to one OTA (Section 3.2), which the filter's area row will show.

``make check-matching`` reads the drawn OTA and finds nine matched sets, all
with a centroid spread of 0.0 nm: the input pair, the boosters, the folding
sources and their cascodes, the bias mirror and its cascodes, the PMOS sources
and their cascodes, and the CMFB capacitors (Cc four units and Cs two units a
side). Matched sets are sought within each guard ring, so the eight CMFB
switches, which share nets but sit in rings of their own, form no set across
switches.

The plan asks for the two signal halves routed as mirror images. The grid
router draws one net at a time, over a placement whose halves are not mirror
images, so this is not met. ``python -m matchcells.checks.twins`` measures
the routed length of each net and its twin (merged wire area over the wire
width); its run on 2026-12-22 on the layout of this report gave:

==========  ===================  ===================  ===================
Twins       Metal3 (um), P / M   Metal4 (um), P / M   Largest difference
==========  ===================  ===================  ===================
INP, INM    18.5 / 24.4          59.4 / 62.9          6.0 um
OUTP, OUTM  145.5 / 150.3        124.1 / 123.4        4.8 um
FP, FM      23.0 / 20.6          77.8 / 78.0          2.4 um
GAP, GAM    18.3 / 12.8          96.8 / 89.7          7.1 um
XSP, XSM    23.1 / 27.4          32.4 / 47.7          15.3 um
YSP, YSM    29.9 / 52.6          95.1 / 98.3          22.8 um
==========  ===================  ===================  ===================

The nets of the input pair and the outputs differ by under 10 %, and the
extracted offset without mismatch (Section 9.3) stays far under the plan's
0.2 mV. The CMFB plates differ most. Mirror-image routing stays open
(Section 10).

9.2 Output common mode after extraction
---------------------------------------

The first routing missed the 5 mV goals after extraction (up to 13.0 mV in
``ota_swing`` at fast). The SC CMFB sets the output common mode by a charge
balance: VCMFB holds its charge through PH1, and in PH2 it joins the X plates
of the two Cs, which PH1 set to VBN. In the periodic steady state the charge
on the X plates at the end of PH1 equals that at the end of PH2. For every
capacitor C between an X plate and another node, that gives

    Vocm − VCM = (VCMFB − VBN)·(1 + Cx/Cy) − (Cyp − Cym)/Cy · Vod/2 + Qinj/Cy

where Cy is all capacitance from the X plates to YSP and YSM (Cs and its
strays, Cyp and Cym the parts to each), Cx the rest of the X plates'
capacitance, and Qinj the charge that the clocks move onto the X plates and
VCMFB each period and do not take back. Cc does not enter. So two kinds of
stray count: an X plate's coupling to the Y plate of the other side, which
turns the differential output into common mode, and a clock's coupling to an
X plate or to VCMFB that its complement does not cancel.

Both were read off the first extractions. Taking out single clock couplings
of the first routing moved the common mode of ``ota_offset`` at fast by 5 to
8 mV for each fF: PH2 to XSM −6.3 mV/fF, PH2B to XSM +5.9, PH1 to XSM +7.8,
PH1B to XSM −7.8, PH2 to VCMFB +5.0 and PH2B to VCMFB −5.0 (about 1.3 fC at
1.32 V over the 130 fF of Cy, as the formula gives). On that routing PH2 came
3.4 fF from XSM and 2.7 fF from VCMFB, against 0.04 fF for PH2 to XSP. In
``ota_swing`` the common mode moved by 17.6 mV between vod = +0.4 and −0.4 V,
which the formula gives for Cyp − Cym = 5.3 fF: XSM lay beside YSP in the
capacitor array (4.2 fF), and XSP beside nothing of the M side.

The three changes and what they gave, on the extraction without wire
resistance and at fast (the worst corner of each), with the benches' earlier
1 ns step: the first row from the signoff run on a copy of the configuration
that finished at 03:16 UTC, the others from ``signoff sim`` of the three
benches between 04:20 and 04:50 UTC on 2026-12-22.

============================================  =========  ======  ==========
Routing                                       ota_swing  ota_dc  ota_offset
============================================  =========  ======  ==========
first: CMFB nets one track from clocks        13.03      8.27    6.31
CMFB nets two tracks from clocks, by layer    11.83      5.04    2.40
capacitor array tracks in twin order          4.68       4.03    3.60
one track from clocks inside the switches     2.59       2.27    2.09
============================================  =========  ======  ==========

The first and second rows are the first and a later routing with the tracks of
the array in name order; the third reorders those tracks, and the fourth adds
the keep-out inside the switches. On the last routing, PH2 is 1.05 fF from
VCMFB and PH2B 0.51 fF, the X to Y couplings are 8.46 + 0.23 fF to YSP
against 8.16 + 0.24 fF to YSM, and each clock is 0.3 fF or less from each X
plate. The array's order since gained VSS between the P and M tracks, which
left these couplings within 0.1 fF. In the signoff run (with wire resistance)
Vocm − VCM of ``ota_offset`` at fast is −2.30 mV, against +2.17 mV on the
schematic, so the strays still move the common mode by about 4.5 mV there;
the 0.54 fF by which PH2 outweighs PH2B on VCMFB accounts for about 2.7 mV of
it at 5 mV/fF.

9.3 Extracted figures
---------------------

The extracted capacitance of each port net is compared below with a hand value
from the drawn metal and field poly (``python -m matchcells.checks.netcap``),
which takes the area, perimeter and sidewall values of the kit's Magic extract
tech. The check fails outside 0.67 to 1.5 of the hand value, which would catch
a doubled or missing wire. The input nets read about 30 % over the hand value,
because the hand value leaves out the overlap of the gate poly with the well
and with Metal1. The run on the signoff extraction (with wire resistance, whose
pieces of a net it sums) gave the same values as the extraction without.

======  ==========  ==============  =====
Net     Hand (fF)   Extracted (fF)  Ratio
======  ==========  ==============  =====
INP     24.93       33.72           1.35
INM     26.45       33.30           1.26
OUTP    132.29      118.62          0.90
OUTM    124.31      112.10          0.90
======  ==========  ==============  =====

``python -m matchcells.characterise.ota_checks ac --corner all --netlist`` with
the signoff extraction (with wire resistance) runs the AC bench of Section 5
on it at the operating point of the schematic. The UGB at 1.5 pF falls by
about 5.5 %, and the phase margin by under 1°.

======  ===================  ===================  ================  ================
Corner  UGB schematic (MHz)  UGB extracted (MHz)  PM schematic (°)  PM extracted (°)
======  ===================  ===================  ================  ================
tt      21.31                20.14                80.6              79.8
slow    18.26                17.27                81.0              80.0
fast    25.96                24.49                79.9              79.3
======  ===================  ===================  ================  ================

The extracted offset without mismatch (the nominal ``ota_offset`` runs of the
signoff run) is −26.7 uV at all three corners, under the plan's 0.2 mV. The
same value at every corner points to a resistive drop rather than a device
asymmetry; the extraction without resistance gave a few nV.

9.4 Planted faults
------------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the
project, and each plants exactly one defect in the OTA. The three layout
faults change only the OTA's own copy of a part, in ``ota_layout.py``, so the
catalogue cells stay clean and the matching checker must find the defect
inside the block. The table below gives what each plants and what catches it.

======================  ==================================================  ==========================================
Fault                   Defect in the OTA                                   Caught by
======================  ==================================================  ==========================================
dummy_removed           the dummy beside the lower left corner of the       ``make check-matching``: no dummy at (1, 0)
                        CMFB capacitor array, removed from the layout
guard_ring_gap          a 370 nm gap in the middle of the left side of      ``make check-matching``: 32 gates lie in
                        the input pair's ring, in Activ, Metal1 and the     no closed guard ring
                        contacts
unit_swapped_group      one CCP unit of the CMFB array exchanged with one   ``make check-matching``: centroid spread
                        CCM unit in the layout (LVS still matches)          3,025 nm
half_width_input        every G1 unit of the input pair at half its         ``offset_first_samples``
                        finger width, so M1 is half the width of M2
======================  ==================================================  ==========================================

The checker's figures above come from ``python -m matchcells.checks.matching``
on the OTA built from each patched copy on 2026-12-22. In the signoff run that
finished at 00:16 UTC on 2026-12-23, the four faults were caught in 86 s, the
half-width fault with 32.76 to 34.42 mV over the four samples on the extracted
OTA.

The half-width fault used to halve only the first of the four G1 units, which
drew M1 at three quarters of its width. Both forms were run once outside CI on
2026-12-22, with the job runner of the crossings study at tt, the first four
mismatch seeds and the signoff bench's reading after 8 periods. With M1 at
width W1 and M2 at W2 in moderate inversion, the offset is about
ln(W2/W1)/(gm/ID); at the pair's gm/ID of 22 /V that gives 13.1 mV for three
quarters and 31.5 mV for half.

=========  ==============  ====================  ================
Seed       Clean (mV)      M1 at 3/4 W (mV)      M1 at 1/2 W (mV)
=========  ==============  ====================  ================
1          −0.024          13.004                32.973
2          0.664           13.872                34.033
3          −0.979          12.174                32.361
4          0.078           13.314                33.718
=========  ==============  ====================  ================

Either form leaves every sample more than twice past the 6 mV limit of the
specification's offset row.

10 Open items
=============

The OTA's rows are met on the extraction with wire resistance at the three
corners, and the output common-mode goals hold there. What stays open:

- Mirror-image routing of the two halves (Section 9.1): the twins differ by
  up to 23 um of wire. The locked pending list takes no row of this kind, so
  it is kept here and printed by ``python -m matchcells.checks.twins``.
- The swing-end shortfalls of Section 4.1, listed under ``study:crossings``.
  A booster whose folding node follows a reference is the change that would
  remove most of them.
- The area: 3.3 times the 5,000 um² target, so the filter's area row is
  expected to be a stretch miss.
- The slew rate is set by the 5 uA of M9 and M10, about 3.3 V/us into 1.5 pF,
  which the biquad's settling figure will show. The crossings of the biquad
  wait for its benches.
- Supply rails on Metal1 and Metal2 around each group (Section 9); the
  supplies now reach each part's rails and rings through routed Metal3 and
  Metal4.
- The clock couplings left on VCMFB (PH2 1.05 fF against PH2B 0.51 fF) are the
  largest part of the extracted common-mode error at fast. Routing each clock
  beside its complement would cancel them.
