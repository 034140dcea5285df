.. ===========================================================================
.. design_review.rst
.. Design review findings, fixes and covering tests
.. ===========================================================================

=============
Design review
=============

1 Scope
=======

The first-release design review was carried out on the plan before any design
work started. The plan was read in three separate passes, each hunting one kind
of failure: ordinary operation, limits and mode changes, and budgets. The passes
relied on hand calculation and small z-domain models of the filter. None of
the specification's limits was changed as a result.

The passes also found three points sound. The OTA input common mode settles to
VCMI through the switched capacitors. The half-width input fault gives about 20
to 40 mV of offset, which ``offset_samples`` will catch and ``offset_3sigma``
will not, because the latter is taken about the mean. The supply-current budget
closes with a wide margin.

2 Findings
==========

Every finding is listed below with its failing case, its severity, the fix now
in the design and the test or run that will cover it.

.. list-table:: Findings of the first-release design review
   :header-rows: 1
   :widths: 5 30 8 27 24 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Output stack devices sized at gm/ID 8 to 10 need 0.38 to 0.43 V for
       each half. At ss, 1.08 V and 85 °C the output then stops at 0.65 to
       0.70 V, short of the 0.80 V crest, and THD fails.
     - high
     - Every stack device is sized at gm/ID 18 or more for a saturation
       voltage near 0.12 V. The high-swing bias adds at most 30 mV above that
       to each current source.
     - ``ota_swing`` bench at every corner in the signoff run of CI (stretch
       row ``gain_at_swing``, 72.8 dB at the slow corner on the schematic),
       and the operating-point table of the OTA design report
     - covered on the schematic
   * - R2
     - The offset budget was taken per pair instead of per device, which
       understates the share of the weak-inversion current sources. At small
       areas the 3 sigma offset reaches 6.7 mV.
     - high
     - The Pelgrom budget is counted per device, with M3 and M4 at 128 µm²
       and M9 and M10 at 32 µm². This gives 4.1 mV at 3 sigma.
     - ``offset_3sigma`` and ``offset_samples`` rows in the signoff run of CI,
       and ``make check-hand``, which compares the Pelgrom hand value with the
       Monte Carlo sigma
     - covered on the schematic
   * - R3
     - The first integrator is not scaled. A peak V1/Vin of 1.27 to 1.6
       drives OTA1 through 0.31 to 0.89 V at 0.8 Vpp, beyond its output range.
     - high
     - Damping is placed around CB, and the ratios keep the peak of V1/Vin
       within 1.05 times the peak of Vout/Vin.
     - z-domain model test of the peak ratio, and ``v1_peak_v`` printed by
       ``biquad_response``
     - open
   * - R4
     - With damping around CA, the one-unit CA fault shifts the corner by only
       0.7 to 1.5 %, and by half as much when the unit is taken from one side.
       The fault is then not caught.
     - high
     - Damping is placed around CB, and the ratios are chosen so that one CA
       unit removed on one side moves the corner by 4 % or more.
     - z-domain model test of the fault shift, and the ``cint_unit_moved``
       fault entry
     - open
   * - R5
     - The CI budget came from a probe that ran on two threads. The actual
       cost is near 25 µs of CPU per device and time step, which puts CI at
       140 to 170 CPU minutes, or 70 to 85 minutes on two cores.
     - high
     - Every deck sets ``num_threads=1``, benches start from an ``.ic``, the
       short forms are shortened and stretch rows run at tt only. The budget
       is 100 CPU minutes.
     - Timed run of the schematic biquad, and the whole CI timed under
       ``taskset -c 0,1``
     - open
   * - R6
     - The refresh capacitors of the SC CMFB load each output like a resistor
       of 1/(fs·Cs), near 8 MΩ at 62 fF. An OTA with 55 dB of unloaded gain
       then reads 52 dB in ``ota_dc``.
     - high
     - The gain is measured with that load in place, as the OTA works in the
       filter. Cs is one small unit, the unloaded gain is 60 dB or more and
       the hand formula includes the load.
     - ``dc_gain`` row in the signoff run of CI, and ``make check-hand``.
       The bench reads the gain at the end of PH1, when the loop has settled
       the charge that Cs took in PH2, so the measured gain equals the
       unloaded gm1·Rout and does not change with Cs. The hand check
       compares it with gm1·Rout, and the OTA design report gives both hand
       values.
     - covered on the schematic
   * - R7
     - The CMFB control node and the summing nodes have no DC path, so
       ``.op`` and ``.noise`` find no operating point.
     - medium
     - Benches are transients that start from an ``.ic`` of a settled state.
       gm and gds are read at the settled instant.
     - Every OTA and biquad bench, each run as a transient. The OTA benches
       exist and run in CI; the biquad benches do not exist yet.
     - open
   * - R8
     - A single 5 µA IBIAS tied to both OTA inputs leaves 2.5 µA for each.
       At the slow corner the UGB falls to 6 to 15 MHz and settling to 4 time
       constants.
     - medium
     - A 1:1:1 bias mirror in the biquad gives each OTA its own 5 µA and is
       counted in the supply current.
     - ``supply_current`` row, and ``settling_pct`` printed by
       ``biquad_response``
     - open
   * - R9
     - Mirror branches share a gate and CMFB capacitors share a top plate.
       Grouping by gate or by top plate never finds a partner, and a swapped
       unit passes the matching checker.
     - medium
     - A matched set is formed by the units that share all terminal nets but
       one, and that net splits the set into groups. Groups of one kind and
       size whose units interleave are joined into the same set as well, so a
       differential pair and the P and M groups of a capacitor array, which
       differ in two nets, are still judged together.
     - ``tests/test_matching.py``: ``test_mirror_branch_swap`` and
       ``test_shared_top_plate``, run by pytest in CI
     - covered
   * - R10
     - A CA unit removed through the CapArray parameters breaks the pattern
       check. The faulted build raises an error and is counted as a miss.
     - low
     - The fault patch re-ties the unit as a dummy at the connection step, in
       the netlist and the layout alike.
     - ``cint_unit_moved`` fault entry, caught by ``spec:corner_error`` and
       not by a crash
     - open
   * - R11
     - With a 10 MHz UGB at 1.2 pF and a feedback factor of 0.45, a phase
       holds 5.8 time constants. The settling error is 0.3 %, and 3 % at
       2 pF.
     - low
     - The UGB bound is 16 MHz at the actual load.
     - ``settling_pct`` printed by ``biquad_response`` at every corner
     - open
   * - R12
     - The kT/C noise alone is near 194 µVrms with Cu at 50 fF and 159 µVrms
       at 75 fF, above the 150 µVrms stretch row.
     - low
     - Cu is chosen from the noise and area budgets together. A stretch miss
       is printed with its figures.
     - ``output_noise`` stretch row
     - open

3 Status
========

A row stays open until its covering test or run exists in the repository and
passes in CI. The row is then marked covered and names that test or run.
