.. ===========================================================================
.. clockgen_design.rst
.. Non-overlapping clock generator datasheet
.. ===========================================================================

=====================================
Non-overlapping clock generator: data
=====================================

1 Circuit
=========

``ClockGen`` (``matchcells.blocks.clockgen``) makes the two filter phases PH1
and PH2 from the 2 MHz clock CLK, the early phases PH1E and PH2E, and the
complement of each. It is built from own inverters, two-input NOR gates and
transmission gates of ``sg13_lv_nmos`` and ``sg13_lv_pmos``, 68 transistors
in all. No kit standard cell is used.

CLK is buffered by two inverters into CKB and CK. PH1 is active while CLK is
high and PH2 while it is low. Each phase starts at a NOR of its clock and the
other phase's driven output, so a phase can rise only after the other has
fallen at its load. The NOR output runs through two delay pairs, each a pair
of inverters with 2 um long devices followed by a minimum-length inverter that
restores the edge. The early phase is taken after the first pair and the phase
after the second, so the early phase rises and falls one delay pair ahead of
its phase. The summing-node switches, clocked by the early phases, therefore
open before the signal switches.

Each line and its complement come from one node through equal drivers. The
path with one inversion fewer holds a transmission gate with its gates tied on
in place of the inverter, so the two drivers switch together.

2 Ports
=======

The cell has the ports below, in this order in the netlist and the LEF.

============  =========  =======================================================
Port          Direction  Function
============  =========  =======================================================
VDD, VSS      supply     1.2 V supply and ground
CLK           input      2 MHz clock, 50 % duty
PH1, PH1B     output     phase 1 (high while CLK is high) and its complement
PH1E, PH1EB   output     early phase 1, falls before PH1, and its complement
PH2, PH2B     output     phase 2 (high while CLK is low) and its complement
PH2E, PH2EB   output     early phase 2, falls before PH2, and its complement
============  =========  =======================================================

3 Sizing and load
=================

3.1 Load of one biquad
----------------------

Every phase line is sized for the switches of one biquad. Of the five signal
and five summing-node switches on each side, three of each kind are taken to
share a phase. Each of the two OTAs clocks two ``CmosSwitch`` and two
``nmos_switch`` of its CMFB on each phase. A line and its complement see the
same gate widths, because every switch carries dummies of half its width on
the opposite phase.

The gate charge of each device kind was read from the kit's models by an
ngspice transient that ramps the gate from 0 to VDD with source and drain held
at the channel voltage (``kit_figures``, tt). The wiring allowance is 400 um
of Metal2, 0.3 um wide beside another line at minimum space, at 0.23 fF/um
from the kit's Magic extract values.

The table gives the load per line at tt.

==================================================  =========  ===========
Contribution                                        PH, PHB    PHE, PHEB
==================================================  =========  ===========
6 signal CmosSwitch, Wn 2 um, Wp 4 um, at 0.6 V     37.3 fF
4 CMFB CmosSwitch, Wn 1 um, Wp 2 um, at 0.6 V       12.4 fF
4 CMFB nmos_switch, W 1 um, at 0.3 V                5.2 fF
6 summing-node nmos_switch, W 1 um, at 0.3 V                   7.8 fF
Wiring allowance                                    92.0 fF    92.0 fF
Total                                               146.8 fF   99.8 fF
Bench capacitor                                     150 fF     100 fF
==================================================  =========  ===========

3.2 Devices
-----------

The device sizes are the defaults of ``ClockGen``. Every short device has two
fingers and the kit minimum length of 0.13 um. Delay devices have one finger.

==========================================  =========  =========  ==========
Gate                                        Wn (um)    Wp (um)    L (um)
==========================================  =========  =========  ==========
Input inverters, NOR, edge restorers        0.6        1.2        0.13
NOR series PMOS, each                                  2.4        0.13
Delay inverters                             0.6        2.0        2.0
Pre-drivers and transmission gates          0.6        1.2        0.13
Early-phase drivers                         1.0        2.0        0.13
Phase drivers                               3.0        6.0        0.13
==========================================  =========  =========  ==========

The delay devices are wide as well as long, so that their own gate capacitance
and not the wiring sets the delay, and the schematic alone meets every goal
(Section 5). The phase drivers give 10 to 90 % edges of 0.71 ns into the
150 fF load at the slow corner, against a bound of 1 ns.

4 Layout
========

The NMOS devices sit in two short rows and one delay row inside a ptap ring,
and the PMOS devices in one delay row and two short rows inside an ntap ring
in its own NWell. Each phase has its own short rows. Every net runs on a
Metal3 track in the channel of each row that it reaches, and the tracks of a
net in different channels are joined by a vertical Metal4 strap at the right.
The VSS and VDD tracks are tied to their ring at its left side. Each ring has
a tie bar between its two short rows, so that every part of every device's
Activ lies within the kit's latch-up distance of 20 um from a tap (LU.a for
the PMOS rows, LU.b for the NMOS rows). On the build of 17:30 UTC on
2026-12-24, ``make check-latchup`` put the farthest part of the NMOS rows
10.04 um from a ptap.

Every port is labelled on its Metal4 strap in the top cell, and the LEF pins
are the same boxes. The cell is 48.96 um by 112.45 um (5,506 um²).

The cell is extracted without wire resistance (parasitics "c"). The longest
wire of a phase line, about 45 um of Metal3 and 100 um of Metal4 at 88 mΩ per
square, is near 40 Ω, which moves an edge into 150 fF by about 6 ps.

5 Bench figures
===============

``clock_phases`` drives CLK with a 2 MHz pulse of 1 ns edges, loads every line
with the bench capacitor of Section 3.1, and reads the edges of the period
after a settle of two periods, with a largest step of 100 ps. The supply
current is the mean over that period. The skew of a line is the larger of its
two edges' offsets from the complement at 50 %, and ``early_gap_ns`` is the
shorter time from a phase falling to the other early phase rising.

The extracted figures come from ``signoff sim signoff/matchcells.toml
clock_phases``, run on 2026-12-24 at 17:05 UTC, and the schematic figures from
the same command with ``--schematic`` at 17:15 UTC. The table gives the
extracted and the schematic figure at each corner.

=================  ===============  ===============  ===============  ============
Figure (ns, uA)    tt               slow             fast             Goal
=================  ===============  ===============  ===============  ============
nonoverlap_12_ns   11.91 / 5.54     18.43 / 8.15     7.90 / 3.84      2 or more
nonoverlap_21_ns   11.98 / 5.54     18.53 / 8.15     7.95 / 3.84      2 or more
lead_1e_ns         4.87 / 2.04      7.55 / 3.06      3.19 / 1.39      1 or more
lead_2e_ns         4.74 / 2.05      7.34 / 3.06      3.12 / 1.39      1 or more
edge_ns            0.486 / 0.276    0.705 / 0.395    0.351 / 0.202    1 or less
skew_ph1_ns        0.070 / 0.008    0.176 / 0.016    0.028 / 0.009
skew_ph2_ns        0.025 / 0.007    0.102 / 0.011    0.003 / 0.010
skew_ph1e_ns       0.172 / 0.064    0.285 / 0.112    0.106 / 0.042
skew_ph2e_ns       0.121 / 0.069    0.197 / 0.108    0.074 / 0.050
early_gap_ns       6.63 / 2.85      10.50 / 4.35     4.32 / 1.91
idd_ua             8.17 / 4.19      7.20 / 3.64      9.25 / 4.82
=================  ===============  ===============  ===============  ============

An earlier form of the bench read two periods with a largest step of 50 ps
(243 CPU s for the three extracted corners, against 141 CPU s for the
shorter form). On one extraction the two forms differed by 0.02 ns or less in
the edge times and by 0.03 ns or less in the edges, and the CI budget takes
the shorter form.

The extracted cell is about twice as slow as the schematic. The Metal4 straps
lie side by side at 0.6 um pitch over up to 100 um, so neighbouring signal
nets are coupled by up to 20 fF (``signoff extract``), and the delay nodes of
the two phases sit next to each other (12 fF between DA1 and DA2, 15 fF
between EN1 and EN2). The coupling adds to the delay pairs'
load and to the supply current, and it makes the early lines' skew larger
than the phase lines'. Because the schematic already meets every goal, the
coupling adds margin and never carries a goal. The fast corner is the tightest
for non-overlap and lead, and the slow corner for the edges.

6 Hand estimate of the non-overlap
==================================

``hand_nonoverlap_ns`` sums the stage delays from PH1 falling to PH2 rising:
the NOR of phase 2, both delay pairs, the edge restorers, the pre-driver and
the driver. Each stage's step delay is its load (the gate charge of the gates
it drives, through the transmission gate where there is one, and the bench
capacitor on a port) times VDD over twice the on-current of its pulling
device, both read from the kit's models. A gate is taken to start its own step
only once its input has finished its swing, so each stage adds its step and
the step of the stage before. Drain capacitance and the wiring are left out.

At tt the estimate is 4.27 ns against 5.54 ns on the schematic bench, 23 %
low. The test in ``tests/test_clockgen.py`` holds it within 30 % of the
schematic figure. The extracted figure of 11.91 ns is outside that band
because the estimate has no wiring.
