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
       row ``gain_at_swing``, 72.97 dB at the slow corner on the schematic),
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
     - Every deck sets ``num_threads=1``, benches start from a settled
       state, the short forms are shortened and stretch rows run at tt only.
       The budget is 100 CPU minutes.
     - Timed run of the schematic biquad, and the whole CI timed under
       ``taskset -c 0,1``
     - open
   * - R6
     - The refresh capacitors of the SC CMFB load each output like a resistor
       of 1/(fs·Cs), near 8 MΩ at 62 fF. An OTA with 55 dB of unloaded gain
       then reads 52 dB in ``ota_dc``.
     - high
     - The load does not apply to the settled output. Cs takes its charge in
       PH2, and the OTA, with a UGB of about 20 MHz, replaces it long before
       the end of PH1, where the gain is read. ``ota_dc`` read the same gain
       with Cs of 2, 4 and 8 units. The gain row is therefore held to the
       unloaded gm1·Rout, and gm1·(Rout ∥ 1/(fs·Cs)) is printed beside it as
       the bound for an OTA that does not settle within a phase.
     - ``dc_gain`` row in the signoff run of CI, and ``make check-hand``,
       which compares the bench with gm1·Rout
     - covered on the schematic
   * - R7
     - The CMFB control node and the summing nodes have no DC path, so
       ``.op`` and ``.noise`` find no operating point.
     - medium
     - Benches are transients that start from a settled state, and gm and
       gds are read at the settled instant. The OTA benches take their
       operating point with both clock phases closed, which ties the CMFB
       capacitors to VCM and VBN at any corner, and open both phases within
       2 ns.
     - Every OTA bench, each run as a transient with its output common-mode
       error held to 5 mV by a project goal. The biquad benches do not exist
       yet.
     - covered for the OTA, open for the biquad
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
       one, and that net splits the set into groups. MOS groups of one kind
       and size that are in no such set are joined when their gates differ
       and their sources and drains share exactly one net, which is the
       common source of a differential pair. Capacitor groups of one unit
       size are joined when they sit in one array. A cell with no port label
       fails, because its nets cannot be named.
     - ``tests/test_matching.py``: ``test_mirror_branch_swap``,
       ``test_shared_top_plate``, ``test_pair_groups_apart``,
       ``test_mirror_row_apart``, ``test_cap_groups_apart`` and
       ``test_cell_without_labels_fails``, run by pytest in CI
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

3 Second review
===============

A second reading of the plan against the specification, after the OTA
schematic existed, gave the three cases below. The first was run on the OTA at
the crossings with ``make crossings``. Its gain held (83.27 dB at ss, 1.08 V,
-40 °C, and 77.72 dB at the lowest crossing), but its benches had read before
the common mode settled, and some devices keep less than 20 mV of saturation
margin at the swing ends (Section 4). The other two concern the
biquad, which is not built yet, so they stand in the pending list with the
biquad's rows.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 30 8 27 24 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R13
     - Each crossing of the operating conditions ran only the shortest bench
       of each block. At ss, 1.08 V and -40 °C an OTA whose gain fell to
       45 dB would still read a near-zero offset, and THD was never run cold
       at the slow corner.
     - high
     - Every bench of a non-stretch row runs at every crossing and is held to
       the locked limits.
     - ``make crossings`` runs ``ota_dc``, ``ota_offset`` with five mismatch
       seeds and ``ota_swing`` at the three CI corners and eight crossings
       (table in the OTA design report). ``biquad_response`` and
       ``biquad_thd`` join it with the biquad.
     - covered for the OTA; the biquad fails THD at the slow cold crossing
       (ss, 1.08 V, -40 °C)
   * - R14
     - IBIAS flows into the NMOS diode of each OTA, but one NMOS 1:1:1 mirror
       in the biquad would sink current from both OTA ports, so neither OTA
       would get its bias.
     - high
     - IBIAS enters an NMOS CascodeMirror, and a PMOS CascodeMirror turns its
       output round to source 5 µA into the IBIAS port of each OTA. The port
       tables of both blocks give the current as flowing into the port.
     - Operating-point run of the biquad with each OTA's bias current at
       every corner, and the ``supply_current`` row
     - open, the biquad is not built
   * - R15
     - ``biquad_psrr`` without mismatch passes by symmetry. An OTA offset of
       4 mV that changes by 1 % over the 20 mV step gives 54 dB against the
       60 dB row.
     - medium
     - The bench runs the kit's mismatch models at five fixed seeds, with the
       same seed at both VDD levels, and reports the lowest value.
     - ``psrr`` stretch row
     - open, the biquad is not built

4 Repairs
=========

Later reviews ran the generators, the matching checker, the project's own
tests and the OTA benches against inputs, corners and crossings that nobody had
chosen. Every finding below was fixed at its cause or, where the supply leaves
no room, listed with its figures. The tests named run in CI, and the make
targets run outside it.

.. list-table:: Findings of the repairs
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Fix
     - Covering test
   * - A ring width of an odd multiple of 5 nm drew the ring tie of CcPair
       and CascodeMirror off the grid.
     - The tie sits on a grid point of the ring's centre line.
     - ``tests/test_edges.py`` (``test_on_grid``), and the catalogue cells
       ``cc_pair_n_w2_l0p5_f4_1d_rw1p115`` and
       ``cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525`` in the signoff run
   * - CapArray units from 2.6 to about 4.9 µm put the TopMetal1 tab past the
       plate's TopMetal1.
     - The tab is moved inward onto the plate.
     - ``test_tab_on_plate``, and ``cap_array_u3p405_cx4_d1`` in the signoff
       run
   * - Ring width, capacitor unit and guard-ring inner size had no maximum.
     - Each has a bound from the kit's table (``M1_f_w``, ``cmim_maxC``,
       ``ptap_maxLW``), checked before anything is drawn.
     - ``test_ring_width_maximum``, ``test_unit_maximum``,
       ``test_inner_maximum``, and ``cc_pair_p_w1_l0p13_f4_1d_rw10`` in the
       signoff run
   * - Two sizes 5 nm apart could give one cell name.
     - Names are written from the integer nanometre value.
     - ``test_names_apart_at_the_grid``,
       ``test_name_tells_underscored_groups_apart``
   * - CmosSwitch refused grid widths with a message that did not state its
       rule.
     - The message and the README give the rule (a multiple of 20 nm, or
       40 nm below 1.2 µm).
     - ``test_width_step_rejected``, ``test_width_step_accepted``
   * - A 1-D pair swapped into AABB passed the matching checker.
     - The pair rule of R9.
     - ``test_pair_groups_apart``, ``test_mirror_row_apart``,
       ``test_cap_groups_apart``
   * - A GDS without port labels passed for a guard ring and a switch.
     - A cell without a port label fails with that reason.
     - ``test_cell_without_labels_fails``
   * - Femtofarad asserts with a relative tolerance only, and small changes
       to the check code that no test noticed.
     - Absolute tolerances, and a test at each limit and just past it.
     - ``test_hand_value``, ``test_centroid_limit``,
       ``test_lattice_snap_limit``, ``test_row_end_without_dummy``,
       ``test_dummy_rule``, ``test_gds_label_extra``,
       ``test_problem_at_equal_steps``, ``test_gain_check_at_band``,
       ``test_offset_rows_must_be_two``, ``test_values_must_be_finite``,
       ``test_make_check_hand_fails``
   * - The OTA benches started from ``.ic`` values of one tt run, and read
       before the common mode settled at the crossings (``ota_offset`` 81.7 mV
       of output common-mode error at ss, 1.08 V, -40 °C).
     - Both clock phases are closed for the operating point, which sets the
       CMFB charges at any corner. ``ota_offset`` reads after 8 periods, so a
       mismatch sample has settled too. Supplies, references and the clock
       are one pair of include files.
     - Goals of 5 mV on ``vocm_error_mv`` in the signoff run,
       ``make crossings``, ``tests/test_benches.py``
   * - Devices at the swing ends ran out of saturation (M8 at the slow corner,
       MRC at ff, 1.08 V, 85 °C), and the OTA report said that every device
       was saturated.
     - The PMOS cascode diode has the cascodes' length, so the sources keep
       their margin over the corners. The shortfalls that the supply leaves
       are listed with their figures in the OTA design report.
     - ``make margins``, ``test_cascode_diode_tracks_the_cascodes``
   * - ``python -m matchcells.build nosuchcell`` wrote views into a folder of
       that name, and a failed write deleted earlier views.
     - The folder is named by ``--out`` and other arguments are refused. A
       failed write deletes only its own part files and raises its cause.
     - ``test_bad_arguments_write_nothing``,
       ``test_netlist_failure_keeps_views``,
       ``test_cleanup_tries_every_part``, ``test_other_files_untouched``
   * - ``ota_checks hand`` simulated before it read its values file, and a
       binary file gave a traceback.
     - The file is read and checked first.
     - ``test_hand_command_refuses_values_before_simulating``,
       ``test_hand_command_line_refuses_binary_values``

5 Status
========

A row stays open until its covering test or run exists in the repository and
passes in CI. The row is then marked covered and names that test or run.
