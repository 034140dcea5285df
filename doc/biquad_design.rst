.. ===========================================================================
.. biquad_design.rst
.. SC biquad design report, schematic and layout
.. ===========================================================================

=================================
SC biquad low-pass filter: design
=================================

1 Circuit
=========

``Biquad`` (``matchcells.blocks.biquad``) is the fully differential
two-integrator loop of the biquad note (Fleischer and Laker, low-Q form). OTA1
integrates on CA and OTA2 on CB. C1 takes the input into OTA1, C3 feeds the
output back into OTA1, C2 couples V1 into OTA2, and C4 damps CB. Every
capacitor is a whole number of 110 fF ``cap_cmim`` units (side 8.5 µm) in one
of two ``CapArray`` instances, one an integrator, so every ratio that sets the
response lies within one array. The netlist holds only kit devices through
the project's own primitives, with no ideal element.

Half circuit P carries INP, V1P (OTA1 OUTP) and OUTP (OTA2 OUTP). Each
integrating capacitor runs from an OTA output to the input that closes a
negative loop, so the summing node S1P is OTA1's INM and S2P is OTA2's INM. A
branch of sense −1 (C1) takes its bottom plate from the other half circuit.

Every switched capacitor has its top plate on the summing side and its bottom
plate on the signal side. The bottom plate is switched by a ``CmosSwitch``
between its source (sample phase) and VCM (the other phase). The top plate is
switched by an ``nmos_switch`` between the summing node (transfer phase) and
VCMI, on the early phases, so the summing-node switches open first and the
charge that they inject does not depend on the signal. C1 and C3 transfer into
OTA1 on the same phases, so they share one top-plate net and its two switches,
and so do C2 and C4 on OTA2.

The clock generator of the clock generator datasheet makes PH1, PH2, PH1E,
PH2E and their complements from CLK. PH2 ends on the rising edge of CLK, and
the output is valid at the end of PH2. Both OTAs take PH1 and PH2 for their
CMFB.

IBIAS sinks into an NMOS cascode mirror of ratio 1:1:1, the same cell as the
OTA's own bias reference. Its two outputs feed the diode of a PMOS cascode
mirror of ratio 1:1:1 and a PMOS diode that sets that mirror's cascode gate.
The PMOS mirror has the current density of the OTA's PMOS sources, and its two
outputs source 5 µA into the IBIAS port of each OTA (design review R8, R14).

The parts are listed below.

====================  ==========================================================
Part                  Primitive or block (cell name)
====================  ==========================================================
OTA1, OTA2            ``ota``
Clock                 ``clockgen``
CA, C1, C3            ``cap_array_u8p5_cax12_c1x2_c3x2_d1_st``
CB, C2, C4            ``cap_array_u8p5_cbx10_c2x8_c4x6_d1_st``
C1, C3 bottom plates  ``cmos_switch_wn1_ln0p13_wp2_lp0p13``
C2 bottom plates      ``cmos_switch_wn2p5_ln0p13_wp5_lp0p13``
C4 bottom plates      ``cmos_switch_wn2_ln0p13_wp4_lp0p13``
OTA1 top plates       ``nmos_switch_w1_l0p13``
OTA2 top plates       ``nmos_switch_w2_l0p13``
NMOS bias mirror      ``cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps``
PMOS bias mirror      ``cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1``
PMOS cascode diode    ``sg13_lv_pmos`` W 1.91 µm, L 0.5 µm
====================  ==========================================================

The flattened netlist holds 499 MOS devices: 139 in each OTA, 68 in the clock
generator, 32 in the bias mirrors, the cascode diode, and 120 in the 16
``CmosSwitch`` and 8 ``nmos_switch`` instances.

2 Ports
=======

The ports are listed below, in their netlist order.

==========  =========  ===================================================================
Port        Direction  Function
==========  =========  ===================================================================
VDD, VSS    supply     1.2 V supply and ground
CLK         input      2 MHz clock, 50 % duty
INP, INM    input      differential input, common mode 0.60 V
OUTP, OUTM  output     differential output, valid at the end of PH2
VCM         input      0.60 V, output common mode and bottom-plate reference
VCMI        input      0.30 V, OTA input common mode and top-plate reference
IBIAS       input      5 µA flowing into the port, copied to each OTA by the bias mirrors
==========  =========  ===================================================================

3 Capacitors
============

The counts come from ``benches/biquad_reference.toml``, which the z-domain
model writes (biquad note, Section 2). The table gives the units on each side.

=========  ========================  =====  ===========  ================
Capacitor  Role                      Units  Capacitance  Array
=========  ========================  =====  ===========  ================
CA         OTA1 integrating          12     1,319.9 fF   first
C1         input, sense −1           2      220.0 fF     first
C3         feedback from the output  2      220.0 fF     first
CB         OTA2 integrating          10     1,099.9 fF   second
C2         V1 into OTA2              8      879.9 fF     second
C4         damping around CB         6      659.9 fF     second
=========  ========================  =====  ===========  ================

4 Switches and clocking
=======================

Each switch and the phase that closes it are listed below for half circuit
P. Half circuit M is the same with P and M exchanged.

===============  ====================  ===============  =============  ======
Switch           Between               Cell             Closed on      Lines
===============  ====================  ===============  =============  ======
XSSC1P           BC1P and INM          Wn 1, Wp 2       PH2            PH2
XSVC1P           BC1P and VCM          Wn 1, Wp 2       PH1            PH1
XSSC3P           BC3P and OUTP         Wn 1, Wp 2       PH2            PH2
XSVC3P           BC3P and VCM          Wn 1, Wp 2       PH1            PH1
XSSC2P           BC2P and V1P          Wn 2.5, Wp 5     PH2            PH2
XSVC2P           BC2P and VCM          Wn 2.5, Wp 5     PH1            PH1
XSSC4P           BC4P and OUTP         Wn 2, Wp 4       PH2            PH2
XSVC4P           BC4P and VCM          Wn 2, Wp 4       PH1            PH1
XSTT121P         C1/C3 top and S1P     nmos W 1         PH1E           PH1E
XSIT121P         C1/C3 top and VCMI    nmos W 1         PH2E           PH2E
XSTT222P         C2/C4 top and S2P     nmos W 2         PH2E           PH2E
XSIT222P         C2/C4 top and VCMI    nmos W 2         PH1E           PH1E
===============  ====================  ===============  =============  ======

The switch time constants were taken at mos_ss, 1.08 V, −40 °C by
``python -m matchcells.characterise.biquad_checks switches``, from the on-resistance
of each cell with 1 mV across it (at 0.4, 0.6 and 0.8 V for a signal switch,
the largest kept, and at VCMI for a summing-node switch) times the nominal
capacitance that it serves (design review R18). The series figure adds a
capacitor's bottom and top switch.

===============  ================  ===========  ==============
Switch           Resistance        Capacitance  Time constant
===============  ================  ===========  ==============
C1, C3 bottom    38.20 kΩ          220.0 fF     8.40 ns
C2 bottom        13.89 kΩ          879.9 fF     12.22 ns
C4 bottom        17.59 kΩ          659.9 fF     11.61 ns
OTA1 top plate   3.76 kΩ           440.0 fF     1.65 ns
OTA2 top plate   1.62 kΩ           1,539.9 fF   2.49 ns
C2 in series                                    14.71 ns
C4 in series                                    14.09 ns
C1, C3 series                                   10.06 ns
===============  ================  ===========  ==============

Every figure is under 15 ns. Note that the C2 series figure leaves 2 % of
room at nominal capacitance and passes 15 ns with the kit's cap_wcs
capacitance (about 16.2 ns). The settling figure of Section 7 is measured with
the capacitor corner of each CI corner and holds there.

5 Bias
======

Each OTA's bias current inside the biquad was measured by
``python -m matchcells.characterise.biquad_checks bias --corner all``, which puts
a bench-only 0 V source in series with each OTA's IBIAS pin and takes the
operating point with the bench's servos. The two OTAs read the same current.

=======  ==================  ===========
Corner   OTA1, OTA2 current  Against 5 µA
=======  ==================  ===========
tt       5.0485 µA           +0.97 %
slow     5.0369 µA           +0.74 %
fast     5.0551 µA           +1.10 %
=======  ==================  ===========

The OTA IBIAS pins sit at 0.47 V (tt), 0.47 V (slow) and 0.48 V (fast), which
leaves the PMOS mirror outputs 0.61 V or more.

6 Benches
=========

6.1 Operating point
-------------------

The summing nodes and the CMFB nodes connect only to capacitors and gates, so
the filter has no operating point of its own (design review R7). Every bench
includes ``benches/biquad_supply.inc``, which holds the operating point with
bench-only elements and releases them 10 ps after t = 0, before the first
clock edge at 125 ns. Each OTA's CMFB node is driven by a servo that puts its
output common mode at VCM, and each summing node follows its output less
VCM − VCMI, which closes each OTA in unity feedback. The state held is the
settled state at zero input at every corner, with mismatch on as well, so no
``.ic`` of corner-dependent values is needed. A release ramped over 5 ns with
the servos still in the loop made the transient ring, so the release is
instantaneous.

Outputs are read at the falling edge of PH2E, which ends PH2. The records are
written by ``wrdata`` and read by post scripts in
``matchcells.characterise``.

6.2 Response
------------

``biquad_response`` applies six tones of 40 mV differential each on bins 1 to
6 of a 64-point record (31.25 to 187.5 kHz), all starting at zero, and reads
64 periods after 32 settling periods. ``matchcells.characterise.biquad_response``
takes the output and input spectra on the tone bins, fits the measured ratio
to b·z/(z² + a1·z + a0) by least squares, the form of the reference's
transfer function, and finds the −3 dB corner of the fitted function. It
fails on a record that is not coherent (input power off the tone bins over
1e-5 of the tones), that is too short or that does not clock at the
reference's rate.

On the ideal record of the z-domain model the start-up transient of the
switched-on tones leaves 0.003 % of corner error after 32 periods and 0.02 %
after 24, which the tests hold.

The figures printed are listed below.

================  ====================================================================
Figure            Meaning
================  ====================================================================
corner_error_pct  fitted corner against the reference's 101.756 kHz
f3db_khz          fitted corner
vocm_error_mv     output common mode minus VCM, the worst over the record
v1cm_error_mv     the same for OTA1's output
vcmi_error_mv     input common mode of either OTA minus VCMI, the worst at the end of
                  either phase (vcmi1_error_mv, vcmi2_error_mv for each OTA)
idd_ua            mean current from VDD over the record, IBIAS included
v1_peak_v         largest differential V1 at the end of either phase
settling_pct      move of V1 or the output over the last 25 ns of PH2, over its
                  largest step in the record
================  ====================================================================

The output moves less over the last 25 ns than its remaining error only while
its settling time constant is under 36 ns, so settling_pct bounds the
settling error of an OTA that meets its bandwidth target (design review R11).

6.3 Distortion
--------------

``biquad_thd`` applies a differential sine on bin 1 of a 64-point record
(31.25 kHz). Its amplitude, 0.403102 V peak, makes the reference's output
0.8 Vpp, and it settles for 37 periods before the record (design review R16,
R19). Both numbers are derived from the counts by ``make reference``, which
writes them into ``benches/biquad_reference.inc``. The settle count is the
least count after which the ideal filter's record reads under −90 dBc at all
of 256 start phases and stays under for one record length. It reads
−89.16 dBc after 36 periods, −93.31 dBc after 37 and −67.2 dBc after 24.
``matchcells.characterise.thd`` takes the THD from a coherent FFT of the output
samples over every harmonic bin. ``make thd-long`` runs the 128-point form
(bin 2, 35 settling periods) at tt.

The second method is ngspice ``fourier`` over the final tone period. The
continuous output is no clean staircase, because each PH2 first pulls OTA2's
output away and then settles it again, so fourier on it reads −56 dBc at tt.
A bench-only track and hold, which tracks over PH1 and holds over PH2, gives
fourier the settled output (thd_fourier_dbc). The continuous figure is
printed as thd_continuous_dbc.

6.4 Supply rejection
--------------------

``biquad_psrr`` (``matchcells.characterise.biquad_psrr``) runs five fixed
mismatch seeds at tt with the kit's mos_tt_mismatch models (design review
R15). Each seed runs the bench at VDD − 10 mV and at VDD + 10 mV by
``alterparam`` in one ngspice run, which keeps the sample's mismatch, and
reads the differential output at zero input, averaged over the 20 ns before
PH2E falls, after 24 periods. The quasi-static reading stands in for 1 kHz,
which is far below the corner. A run also fails when VDD is off its level,
when the outputs are more than 50 mV apart or their common mode more than
50 mV from VCM. The alterparam run of seed 1 gave data identical to two
separate runs of that seed, and 24 and 48 settling periods read within
0.15 dB.

6.5 Noise
---------

``biquad_noise`` (``matchcells.characterise.biquad_noise``) is a sampled-noise
analysis at tt. The kT/C noise of each switched capacitor is sampled once a
period on each half circuit and reaches the output through its z-domain noise
gain, at the ``cap_cmim`` unit capacitance. Each OTA's noise at the end of
each phase is taken as a white sample of its summing-node voltage, of
variance S·(π/2)·f3dB, where S is the lowest input-referred density between
fs/2 and f3dB and f3dB the closed-loop corner, both from an ngspice
``.noise`` run of the OTA closed by that phase's capacitors. Each sample is
referred to the output by a charge model of the summing nodes stepped over
400 periods, and the parts are added in power. Switch resistance, node
parasitics, the switches' noise during transfer and flicker noise are left
out.

7 Figures
=========

7.1 Rows at the three corners
-----------------------------

The figures below were printed by ``signoff sim signoff/matchcells.toml
biquad_response --schematic`` (2026-12-22, 20:56 UTC) and ``signoff sim
signoff/matchcells.toml biquad_thd --schematic`` (21:07 UTC). They were
taken on the schematic; Section 10.7 gives the response at tt on the
extraction.

====================  ============  ============  ============  ==================
Figure                tt            slow          fast          Limit
====================  ============  ============  ============  ==================
corner_error_pct      −0.005        +0.029        −0.015        −2 to 2
f3db_khz              101.75        101.78        101.74
vocm_error_mv         +0.32         +0.39         +14.12        −20 to 20
idd_ua                129.5         128.6         130.4         300 or less
thd_dbc               −89.0         −81.3         −82.2         −60 or less
thd_fourier_dbc       −88.7         −80.4         −84.7
hd3_dbc               −90.2         −81.6         −87.3
vcmi_error_mv         +2.42         +1.29         +19.38        −30 to 30 (goal)
settling_pct          0.045         0.061         0.032         0.1 or less (goal)
v1cm_error_mv         −0.22         +0.27         +14.01
v1_peak_v             0.1076        0.1076        0.1076
====================  ============  ============  ============  ==================

Every row and goal holds at every corner. The fast corner carries 14 mV of
output common-mode error in both OTAs and 19 mV of summing-node common-mode
error in OTA2, with the input at zero as well. Zero-input runs at fast with
ideal phase sources in place of the clock generator read between −1.1 and
−0.8 mV at OTA2's output, whether the sources copied the generator's timing
(early phases 1.5 ns ahead of the phases, 3.8 ns of non-overlap) or not and
whether their edges took 0.1, 0.3 or 1 ns. Delaying each complement by 25 ps
and slowing its edge from 90 to 120 ps, as the generator's complement lines
are, moved it to −3.3 mV. The error therefore comes from the charge that the
switches inject under the generator's own edges, whose complement lines differ
by 10 to 30 ps, and not from the filter's timing. It leaves 5.9 mV of room to
the specification's 20 mV.

7.2 Stretch rows
----------------

The stretch rows at tt are given below. The lowest PSRR and the noise total
were printed by the whole ``signoff run signoff/matchcells.toml`` of
2026-12-22, 21:14 UTC, and the parts by the runs of each command bench at tt
(``python -m matchcells.characterise.biquad_psrr`` and ``biquad_noise``) on the
same netlist. That signoff run also printed the biquad_vcmi and
biquad_settling figures of Section 7.1 at all three corners, equal to the
``signoff sim`` runs.

==========  ====================================  ============  ==============
Row         Figure                                tt            Limit
==========  ====================================  ============  ==============
psrr        lowest of five seeds                  46.2 dB       60 dB or more
psrr        seeds 1 to 5                          69.3, 46.2,
                                                  59.4, 60.0,
                                                  88.5 dB
noise       vn_uvrms                              269.5 µVrms   150 µVrms or less
noise       kT/C part                             124.6 µVrms
noise       OTA part                              238.9 µVrms
==========  ====================================  ============  ==============

Both stretch rows miss and stand as goals in the pending list. The OTAs set
the noise figure: OTA2 in PH2 gives 190 µVrms at the output and OTA1 119 and
81 µVrms in its two phases. The OTA's input-referred density is 21.2 nV/√Hz,
of which the folding sources (gm 346 µS against 218 µS in the input pair)
give more than the pair. A larger unit capacitor would not meet the row.

8 Checks against a second method
================================

The checks below were run once on this design, each by the command named.

==================  =====================================================  ==================================
Figure              Second method                                          Result
==================  =====================================================  ==================================
corner_error_pct    the response bench on ideal switches, an ideal OTA     CA 12: +0.013 %; CA 11: +9.297 %
                    and ideal capacitors, ``biquad_checks ideal``,         (+9.285); CA 13: −8.134 %
                    against the z-domain model (limit 0.2 points)          (−8.148)
thd_dbc             synthetic record with a −60 dBc third harmonic         within 0.5 dB (tests)
thd_dbc             the ideal record of the committed counts               under −90 dBc after 37 periods
thd_dbc             ngspice ``fourier`` on the held output                 0.3 dB (tt), 0.9 dB (slow),
                                                                           2.6 dB (fast)
switch tau          on-resistance times capacitance, Section 4             14.71 ns or less
bias current        ammeters at the OTA pins, Section 5                    within 1.1 % of 5 µA
psrr                alterparam run against two separate runs, seed 1       identical data
noise, kT/C part    hand sum of kT/C times the noise gains                 124.6 µVrms (tests)
==================  =====================================================  ==================================

9 Bench cost
============

The costs below are CPU seconds of the ngspice processes in the runs of
Section 7, with one thread each. The schematic biquad costs 2.1 to 2.5 CPU s a
clock period, set by the time points at the clock and switch edges. A largest
step of 10 ns in place of 5 ns cut the time points from 185 to 141 a period
but not the CPU time (2.37 against 2.13 CPU s a period at tt, both runs
sharing the machine with other runs), and it moved the corner reading by
about 0.02 %, so the benches keep 5 ns.

===============  =======  =====  ===================  ========
Bench            Corners  Runs   Periods a run        CPU s
===============  =======  =====  ===================  ========
biquad_response  3        3      97                   613
biquad_thd       3        3      102                  686
biquad_psrr      tt       5      2 × 24.5             603
biquad_noise     tt       1      .noise only          8
===============  =======  =====  ===================  ========

The biquad adds about 1,910 CPU seconds to CI. The half-width fault now
fails the project row offset_first_samples, which holds the first four of the
forty seeds of offset_samples with its figure and limits, so the faulted copy
runs four extracted offset samples in place of forty. A miss of the short row
is a miss of the full row, and ``make check-samples`` holds the short row's
four values equal to the first four of the full row after each signoff run.

The whole CI was run on a clean clone of commit 0f98a37 with an empty HOME
under ``taskset -c 0,1`` on 2026-12-22 from 21:30 UTC. It passed in 2,028 s
on two cores, against 2,682 s for the OTA and the clock generator alone
before. The parts below are the times that the log gives. The drawn checks
overlap one another, so the parts add to more than the total.

========================================  ==========
Part                                      Wall time
========================================  ==========
pytest (1,661 tests)                      72 s
signoff drc, pex and lvs of 27 cells      178 s
signoff spec, every bench                 1,722 s
signoff faults (four)                     191 s
========================================  ==========

With the drawn biquad, ``make views`` also draws it and ``make test`` adds
the biquad to the matching checker and a signoff run of the drawn checks ahead
of the whole run. Each planted fault's ``make views`` now draws the biquad
too. The whole CI was run on a clean clone of commit f9c2a34 with an empty
HOME under ``taskset -c 2,3`` on 2026-12-23 from 06:06 UTC, while a second CI
of the commit before it ran on two other cores. It passed in 2,788 s. The
parts below are the times that the log gives.

========================================  ==========
Part                                      Wall time
========================================  ==========
pytest (2,114 tests)                      173 s
signoff drawn run, 28 cells with biquad   37 s
signoff drc, pex and lvs of 27 cells      105 s
signoff spec, every bench                 1,993 s
signoff faults (four)                     481 s
========================================  ==========

10 Layout
=========

``Biquad.layout()`` (``matchcells.blocks.biquad_layout``) places every part as
a subcell and joins them with the grid router of the OTA on Metal3 and Metal4.
The parts stand in one row above a 14 µm clock channel. The clock generator and
the bias mirrors (with the cascode diode, drawn in its own ntap ring) sit at
the left end. OTA1 is drawn mirrored and OTA2 as drawn, both with their inputs
towards the middle, and OTA2 is placed as the mirror image of OTA1 about the
line between the two signal switch columns. Each array lies between its OTA
and those columns, with its top-plate straps towards the OTA, and the four
summing-node switches of each integrator stand in a row between the array and
the OTA, turned so that their gates face the clock channel. The signal
switches of each integrator form a column about the arrays' middle height,
the P copies above and their M twins mirrored below.

10.1 Routing
------------

The nets are routed one after another, in this order: the summing nodes
S1P, S1M, S2P and S2M, so that they are shortest, then the top plates T121P/M
and T222P/M, the eight clock lines and CLK, then the rest, with VCM, VCMI, VSS
and VDD last. The router keeps these rules.

- No net but an array's own crosses an array, and no top-level wire enters an
  OTA beyond its edge pins.
- The summing nodes and top plates keep out of the clock channel and of the
  band between it and their switches' gates.
- A clock keeps two tracks from the summing nodes and top plates, one inside a
  switch, where a gate lies a track from its channel, and never crosses them.
- A clock keeps a free track from another clock's parallel run, and two
  tracks from an array's edge, where the top-plate tracks end.
- The OTA outputs and the bias lines keep two tracks from a clock's parallel
  run (one inside a switch) and may cross it.
- An OTA's edge pad is reached through a Metal4 run four tracks out of the
  OTA, because the pad carries the OTA's own cut stack.
- An array's plate other than a summing node may be reached on any of its
  tracks, which the array's straps join.

The arrays are ``CapArray`` cells with ``split_tracks``: the top-plate tracks of
both sides lie together, the integrating capacitor's twins in the middle,
between a VSS shield track above them and the VSS track that parts them from
the bottom-plate tracks. The first layout used the
arrays' twin order, in which a top-plate track lies beside a bottom-plate
track. Its extraction put 134.6 fF between BC3P and T121P and 66.8 fF between
BC1P and S1P, in parallel with 220 fF branches, and ``biquad_response`` read a
corner error of +32.2 % at tt (``signoff sim`` of a scratch configuration,
from 03:43 UTC on 2026-12-23). With the split order the largest top-to-bottom
wiring capacitance is 7.3 fF (T222M to BC2M, against 880 fF of C2). Without
the shield track the outer M top plate of each row lay beside VSS and the P
plate beside nothing, so T121M carried 80.1 fF to VSS against 28.2 fF on
T121P, and T222M 152.7 fF against 55.6 fF. Each transfer then takes the
summing node's common-mode error times that plate capacitance. On that layout
the plates and the clock couplings gave +546 µV of the +742.5 µV differential
output offset at zero input (Section 10.8). With the
shield the plates carry 77.1 and 80.9 fF, and 152.9 and 156.3 fF.

10.2 Ports and labels
---------------------

Every port is a Metal4 pad on the block's edge, labelled with a pin shape in
the top cell, and the LEF is written from the same port list. The LEF
obstructs each metal over the whole outline but for an opening from each pin
to the edge, so it holds 54 rectangles. The pins are listed below in µm of the
drawn outline, 729.98 × 191.78 µm.

==========  ======  ==================
Port        Edge    Pad centre (x, y)
==========  ======  ==================
VSS         left    (0.19, 14.59)
IBIAS       left    (0.19, 16.99)
CLK         left    (0.19, 19.39)
VDD         left    (0.19, 21.79)
VCMI        top     (416.59, 191.59)
INP         top     (418.99, 191.59)
INM         top     (421.39, 191.59)
VCM         top     (423.79, 191.59)
OUTM        right   (729.19, 187.39)
OUTP        right   (729.19, 184.99)
==========  ======  ==================

The inner nets that the biquad's benches probe carry a text label in the top
cell without a pin shape, on the longest routed box of the net, because under
a layout fault the extraction keeps only labelled names (design review R22).
The OTAs' nets take the flat name that the extraction gives them, on a copy of
the OTA's own wire in the top cell. The OTA's own VCMFB label was shown first
on the drawn OTA (OTA design report, Section 9). ``python -m
matchcells.checks.ports build biquad`` accepts a text without a pin as an inner
label when it names a net of the schematic that is not a port, or X_NET for a
net of instance X.

==================  ==============================================
Label               Net
==================  ==============================================
S1P, S1M, S2P, S2M  summing nodes
V1P, V1M            first integrator's outputs
PH1, PH1E, PH2E     phases that the benches read their record on
XOTA1_VCMFB         each OTA's CMFB node (and XOTA2_VCMFB)
XOTA1_VBN           each OTA's NMOS bias gate (and XOTA2_VBN)
==================  ==============================================

A scratch configuration with one device (XSVC3M) taken out of the schematic
failed lvs and extracted every one of these names, where 91 unlabelled nets
took names such as ``net_702_41_106_6`` (the build of 05:33 UTC on 2026-12-23,
whose labels and ports are those of the final build).

10.3 Sign-off of the drawn block
--------------------------------

The configuration names no biquad layout, so the biquad's rows stay held to
its schematic: one period on the extraction costs about 2.3 times the
schematic's (Section 10.7), which the CI budget does not hold until its
benches are shortened. ``make signoff`` first runs the configuration with the
biquad's GDS and LEF named and only drc, lvs, pex, lef and rebuilt, then whole.
On the build of 17:30 UTC on 2026-12-24 the drawn checks gave the figures
below (``signoff run`` of a scratch configuration with the biquad alone).

=======  ============================================================
Check    Result
=======  ============================================================
drc      no violation (14 s)
lvs      704 devices and 10 ports match, pins and sizes (8 s)
pex      8,030 fF of wiring, without resistance (8 s)
lef      10 pins, 729.98 × 191.78 µm, no metal outside a PIN or OBS
=======  ============================================================

The OTAs inside the biquad are extracted without wire resistance
(``parasitics = "c"``), against ``"rc"`` for the lone OTA.

``make check-matching`` reads the biquad and the clock generator too. The
clock generator's two guard rings carry the text ``logic`` on a documentation
layer (Exchange0, 190/1), so its gates stay out of the matched sets and only
their rings are checked. In the biquad the checker writes 24 set lines, among them
the two arrays (8 × 8 and 9 × 9 sites with full dummy rings) and both OTAs'
sets, and 64 switch lines, and passes. ``Biquad.matched()`` lists the 24 sets that its
parts place (nine of each OTA, the two arrays and the two rows of each bias
mirror), and a test fails when one of them is not found as a set in the GDS.

10.4 Area
---------

``python -m matchcells.characterise.floorplan --biquad`` gives the drawn area by
kind of part, below. The channels hold the clock channel, the routing between
the parts and the space over the shorter parts of the row.

=====================  =========  ===========  =====  ================
Part                   Instances  Drawn µm²    Share  Plan estimate µm²
=====================  =========  ===========  =====  ================
OTAs                   2          32,905       24 %   10,000
Capacitor arrays       2          30,678       22 %   7,800
Signal switches        16         3,097        2 %
Summing-node switches  8          472          0.3 %
Clock generator        1          5,506        4 %
Bias mirrors           2          2,476        2 %
Switches, clock, bias             11,550       8 %    2,200
Routing channels                  64,862       46 %   0
Outline                           139,996      100 %  20,000
=====================  =========  ===========  =====  ================

The stretch row holds the filter to 20,000 µm², and the drawn outline is 7.0
times that, so the row is printed as a miss (goal ``spec.area`` in the pending
list). The OTAs are each 16,453 µm² against the 16,803 µm² goal of their own
floorplan, and the arrays hold 110 fF units where the plan's 7,800 µm²
assumed 85 fF, with their dummy rings, track bands and straps.

10.5 Twin nets
--------------

``python -m matchcells.checks.twins --cell biquad --extracted NETLIST`` prints
the routed Metal3 and Metal4 length of each net and its twin, and the
capacitance that the extraction gives each. The router draws one net at a
time and the arrays' pins are point-symmetric, not mirrored, so the halves are
not drawn as exact mirror images. On the builds of 05:50 UTC on 2026-12-23
and 17:30 UTC on 2026-12-24 the figures were these.

===========  =================  =================  ==================
Twins        Metal3 µm          Metal4 µm          Capacitance fF
===========  =================  =================  ==================
S1P/S1M      64.8 / 75.5        15.4 / 19.7        289.9 / 295.1
S2P/S2M      80.9 / 94.2        12.4 / 17.2        346.0 / 352.7
T121P/T121M  34.2 / 49.7        51.5 / 40.1        167.9 / 175.7
T222P/T222M  145.9 / 124.9      42.6 / 39.0        347.8 / 356.0
V1P/V1M      321.5 / 340.7      157.0 / 129.9      439.5 / 373.7
OUTP/OUTM    334.5 / 316.7      184.6 / 270.4      494.8 / 406.4
INP/INM      9.4 / 11.2         98.3 / 91.7        20.3 / 16.6
BC1P/BC1M    29.2 / 32.2        57.7 / 33.1        184.1 / 178.8
BC2P/BC2M    77.9 / 47.8        25.2 / 33.7        329.1 / 326.7
BC3P/BC3M    53.8 / 28.0        78.7 / 32.5        189.2 / 175.1
BC4P/BC4M    28.0 / 20.4        44.0 / 23.5        241.1 / 241.0
===========  =================  =================  ==================

The largest length difference is 85.8 µm (OUTP/OUTM on Metal4) and the largest
capacitance difference 88.4 fF (OUTP/OUTM), on a net that an OTA drives. The
summing nodes differ by 5.2 fF (1.8 %) and 6.8 fF (1.9 %), and the top plates
by 7.8 fF (4.4 %) and 8.3 fF (2.3 %).

10.6 Summing-node capacitance
-----------------------------

``python -m matchcells.checks.netcap build/gds/biquad.gds NETLIST --cell biquad
--nets S1P,S1M,S2P,S2M --low 0.9 --high 1.1`` compares the extracted wiring
capacitance of each summing node with an estimate from its drawn metal and
field poly, using the area, perimeter and sidewall values of the kit's Magic
extract tech. The band of ±10 % catches a doubled or missing array track,
which carries about 35 fF with two neighbours at the minimum space (12 to
14 % of a node), but not the top-level route alone, about 5 fF of Metal3 and
Metal4 (2 %).

======  ========  =========  =====
Net     Hand fF   Extracted  Ratio
======  ========  =========  =====
S1P     287.77    289.93     1.01
S1M     294.52    295.12     1.00
S2P     366.40    346.00     0.94
S2M     363.86    352.74     0.97
======  ========  =========  =====

10.7 Response on the extraction
-------------------------------

``biquad_response`` was run once on the extraction at tt (``signoff sim`` of a
scratch configuration naming the build of 05:50 UTC, without wire resistance,
from 05:51 UTC on 2026-12-23). It took 532 CPU s for 97 periods, 5.5 CPU s a
period against 2.1 to 2.5 on the schematic. The figures are below, beside the
schematic's at tt from Section 7.

=================  ==============  ==========
Figure             Extraction      Schematic
=================  ==============  ==========
corner_error_pct   −0.254          −0.005
f3db_khz           101.50          101.75
vocm_error_mv      −5.30           +0.32
vcmi_error_mv      −4.52           +2.42
idd_ua             137.85          129.5
v1_peak_v          0.1076          0.1076
settling_pct       1.042           0.045
=================  ==============  ==========

The supply current rises by 8.4 µA. The wiring of the eight clock lines
holds 1.82 pF (105 to 386 fF each), which takes about 4.4 µA when each line
is charged to 1.2 V once a period at 2 MHz. The rest was not broken down. The settling figure is the move in
the last 25 ns of PH2 over the largest step, read at PH2E's falling crossing
of VDD/2. On the extraction the slower PH2E edge has begun to open the
top-plate switch of C2 before that crossing, and its charge reaches V1
through C2, whose bottom plate PH2 still holds on V1. In period 41 V1 moved
0.003 mV from 25 ns to 2 ns before the crossing and 0.34 mV in the last 2 ns.
The settling goal therefore waits for the bench on the extraction to read
before the edge (next issue).

On the build of 17:30 UTC on 2026-12-24 the same command stops at tt without
an operating point, because gmin stepping, source stepping and ngspice's
transient operating point all fail (runs from 17:05 and 17:09 UTC, on an
extraction identical to that build's). With a 1 TΩ shunt on every node, source
stepping did converge, but on a state with all four OTA outputs near 4.7 mV
and the summing nodes near −0.30 V, not on the settled one. The table above is
from the build of 05:50 UTC on 2026-12-23.

10.8 Zero input: offset and clock coupling
------------------------------------------

``benches/biquad_offset.sp`` holds INP and INM at VCM and reads the outputs
with ``matchcells.characterise.biquad_offset``, each as the mean over the 20 ns
that end 5 ns before the fall of an early phase (PH2E for OUT, V1 and S2, PH1E
for S1), because on the extraction PH2E falls from 90 % to 10 % in about
1.4 ns against 0.15 ns on the schematic and kicks the outputs as it falls. The
settle count follows from the loop's slowest pole: the poles of
2z/(24z² − 37z + 15) have a magnitude of (15/24)^0.5 = 0.7906 a period, the
summing-node common modes decay faster (0.75 and 0.42 a period), so a 50 mV
start-up falls under 1 µV after 4.255·ln(5·10⁴) = 46.04 periods, and the bench
settles 47 (``python -m matchcells.characterise.biquad_offset settle``). The
bench runs at a reltol of 1e-4: at the default 1e-3 the extracted readings
moved by up to 70 µV from one period to the next, and at 1e-5 they moved from
those at 1e-4 by 9 µV or less (runs on an earlier layout).

``make offset`` runs the bench both ways. The figures at tt with the mismatch
models off are below, on the build of 05:50 UTC (runs from 05:51 UTC on
2026-12-23), beside the extraction of the first split-track layout (04:10 UTC),
which had neither the shield track nor the later routing rules.

==============  =========  ==========  ================
Figure          Schematic  Extraction  First split-track
==============  =========  ==========  ================
vod_uv          −0.008     +36.2       +742.5
v1d_uv          +0.007     +112.4      −362.5
vocm_error_mv   +0.041     −3.156      −6.166
vcmi1_error_mv  +0.038     +1.425      +2.559
vcmi2_error_mv  +0.056     −2.792      −4.211
==============  =========  ==========  ================

A run of 48 periods costs 676 CPU s on the extraction and 219 CPU s on the
schematic. On an extraction identical to that of the build of 17:30 UTC on
2026-12-24, gmin and source stepping failed, and signoff stopped the extracted
run after 30 minutes in ngspice's transient operating point (run from 17:05
UTC), as with ``biquad_response`` in Section 10.7. The table above is from the
build of 05:50 UTC on 2026-12-23.

``python -m matchcells.characterise.biquad_coupling table`` reads the C lines
of the extraction and gives, for each summing node and top plate, the
capacitance to each clock line and the net charge that it moves each period.
A summing node stays on its OTA input through both edges of every clock, so a
coupling onto it adds and takes back the same charge. A top plate leaves VCMI
when the other phase's early line falls and leaves its summing node when its
own early line falls, so it gives the summing node C·(Vt − Vr), with Vt the
clock's level while the plate sits on the summing node and Vr its level while
the plate sits on VCMI. At DC the charge balance of OTA1 gives Vout = q1/C3
and that of OTA2 V1 = −(q2 + C4·Vout)/C2, from the charge equations of the
z-domain model at z = 1. The plates' own capacitance adds the summing node's
common-mode error times the difference of the twin plates.

========  =====  =====  =====  =====  =====  ========
Net       PH1    PH1E   PH1EB  PH2E   PH2EB  q (aC)
========  =====  =====  =====  =====  =====  ========
S1P, S1M  0      0.10   0.14   0      0      0
S2P, S2M  0      0      0      0.08   0.11   0
T121P     0      0.014  0.152  0.016  0.153  −1.7
T121M     0      0.038  0.153  0.019  0.151  +20.0
T222P     0.096  0.027  0.159  0.039  0.154  −94.2
T222M     0      0.024  0.135  0.038  0.131  +20.8
========  =====  =====  =====  =====  =====  ========

The couplings in fF are given above; PH1B, PH2 and PH2B reach none of these
nets. The largest imbalance is PH1 to T222P, 0.096 fF, which T222M lacks. The
couplings and plates predict −48 µV at the output and +193 µV at V1, against
+36 µV and +112 µV measured, so they give the sign and size of the V1 offset
and leave about 80 µV of either figure to effects the calculation leaves out.
Before the array-edge keep-out PH1 came 0.281 fF from T222P, and the
extraction read +357 µV at V1 against +439 µV predicted (05:33 UTC build).

Charge that reaches both summing nodes alike moves the OTAs' input common
mode, by +15 µV at S1 and −19 µV at S2 by the same balance, against +1.4 mV
and −2.8 mV measured. It does not move the output common mode, which each
OTA's CMFB sets by its own charge balance (OTA design report, Section 9.2).
The extraction's output common-mode shift of −3.2 mV is of the size that the
lone OTA shows after extraction there, and the table above does not break it
down.

The calculation was compared once with a second method, on the schematic
with bench-only capacitors of 5 fF added (``python -m
matchcells.characterise.biquad_coupling probe``): PH1 to T222P moved V1 by
+6,798 µV against +6,818 µV predicted, and PH2 to T121P moved the output by
−27,187 µV against −27,273 µV. A 5 fF probe from PH2E to T121P gave
−26,359 µV, which supports counting an early line's own edge after its switch
has opened.

11 Open items
=============

The benches on the extraction, within the CI budget, and the moved-unit
fault belong to the next issue. The items below remain open.

- The rows are held to the schematic, and the settling figure on the
  extraction reads the top-plate switch's charge as PH2E crosses VDD/2
  (Section 10.7).
- The twin nets are not drawn as exact mirror images (Section 10.5), and the
  area is 7.0 times the stretch row (Section 10.4).
- The OTA's own CMFB array keeps the twin track order, in which a top-plate
  track lies beside a bottom-plate track.
- PH2E falls in about 1.4 ns on the extraction (0.15 ns on the schematic), and
  the clock generator's load has not been re-based on the drawn switches and
  wiring (1.82 pF on the eight lines).
- PH1 comes 0.096 fF from T222P and not from T222M, which the charge balance
  puts at about +0.2 mV at V1.
- PSRR 46.2 dB and noise 269.5 µVrms miss their stretch rows.
- The output common-mode error at fast (14.1 mV) comes from the clock
  generator's edges at the CMFB switches.
- The C2 series switch time constant passes 15 ns with cap_wcs capacitance.
- On the extraction of the current layout neither ``biquad_response`` nor
  ``biquad_offset`` finds an operating point at tt (Sections 10.7 and 10.8),
  so the extracted run of ``make offset`` does not finish.
- The biquad fails the THD row at the slow cold crossing (mos_ss, 1.08 V,
  −40 °C), where its signal switches' on-resistance peaks near mid-supply, and
  its other benches have not run at the crossings.
