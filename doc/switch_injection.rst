.. ===========================================================================
.. switch_injection.rst
.. Charge injection of the CmosSwitch into a hold capacitor
.. ===========================================================================

=======================
Switch charge injection
=======================

1 Design
========

The ``CmosSwitch`` primitive places a main switch of two fingers between A and
B. A dummy of half the main width sits on each side with its source and drain
shorted to that side's terminal, and it is driven by the opposite phase. When
the switch opens, the dummy on B takes up the channel charge and the overlap
charge that the main device releases into B.

The testbench ``benches/switch_injection.sp`` opens the switch while B holds an
ideal capacitor and A is driven by an ideal source. The injected step is the
settled hold voltage after the switch opens minus the hold voltage before it
opens. Each point is run twice, once with the netlist as written by
``CmosSwitch.netlist()`` and once with a bare switch. The bare switch is the
same subcircuit with the dummy instances removed, which are the lines whose
instance name starts with ``XMND`` or ``XMPD``.

2 Conditions
============

Every figure in this page was taken under the conditions below.

=========================  ==================================================
Item                       Value
=========================  ==================================================
Models                     ``cornerMOSlv.lib mos_tt``, ``cornerCAP.lib cap_typ``
Temperature                27 °C
Supply                     VDD = 1.2 V
Input on A                 ideal source at 0.4, 0.6 and 0.8 V
Hold capacitor on B        100 fF, ideal
PH                         falls from 1.2 V to 0 V at 2 ns in 0.2 ns
PHB                        rises from 0 V to 1.2 V at 2 ns in 0.2 ns
Transient                  6 ns with a fixed 1 ps step
Hold voltage before        v(B) at 2 ns
Hold voltage after         mean of v(B) over 5 ns to 6 ns
Settling check             v(B) at 6 ns within 0.01 mV of the mean
=========================  ==================================================

The transient starts from the operating point with the switch closed, so B
starts at the input level. Settling during the sampling phase is not covered by
this bench.

3 Results
=========

The two catalogued switches under test are ``cmos_switch_wn1_ln0p13_wp2_lp0p13``
(NMOS 1 µm by 0.13 µm, PMOS 2 µm by 0.13 µm) and ``nmos_switch_w2_l0p13``
(NMOS 2 µm by 0.13 µm). Their injected steps are listed below in mV.

==================================  =========  ==============  ==========
Switch                              A (V)      With dummies    Bare
==================================  =========  ==============  ==========
cmos_switch_wn1_ln0p13_wp2_lp0p13   0.4        +0.2239         +2.8218
cmos_switch_wn1_ln0p13_wp2_lp0p13   0.6        +0.2293         +4.3152
cmos_switch_wn1_ln0p13_wp2_lp0p13   0.8        +0.1909         +5.9654
nmos_switch_w2_l0p13                0.4        +0.1985         −13.4614
nmos_switch_w2_l0p13                0.6        +0.0686         −12.3357
nmos_switch_w2_l0p13                0.8        +0.0676         −11.7000
==================================  =========  ==============  ==========

The dummies reduce the magnitude of the step at every level of both switches.
They slightly overcompensate, because every remaining step is positive. The
largest step with dummies is +0.2293 mV, against 5.9654 mV and 13.4614 mV in
magnitude for the two bare switches.

4 Hand calculation
==================

The bare ``nmos_switch_w2_l0p13`` at A = 0.6 V was compared with a hand
calculation of two terms. Half the channel charge of the main device goes to
the hold capacitor, giving −W·L·Cox·(VDD − Vin − Vth)/(2·Chold) with the drawn
W and L. The overlap feedthrough is included as well. Once the gate has fallen
to Vin + Vth the channel is gone, and the rest of the gate swing couples into B
through the drain overlap, giving −Cov·(Vin + Vth)/(Chold + Cov).

Cox is taken from the kit model, as epsroxo·ε0/toxo of ``sg13g2_lv_nmos_psp``
in ``sg13g2_moslv_parm.lib`` (toxo = 2.2404 nm, epsroxo = 3.9, tt factor 1.0).
Vth and Cov are read from the ngspice operating point of the same device in the
same deck, as ``vth`` and ``cgdol`` of ``@n.xdut.xmn.nsg13_lv_nmos``. Cov
therefore includes the fringe capacitance at the on bias. The figures are
listed below.

=========================  ===========
Quantity                   Value
=========================  ===========
Vth                        0.5175 V
Cox                        15.413 fF/µm²
Cov                        1.0691 fF
Channel charge Qch         0.3306 fC
Channel term               −1.6529 mV
Feedthrough term           −11.8206 mV
Hand value                 −13.4735 mV
Simulated bare step        −12.3357 mV
Simulated over hand value  0.9156
=========================  ===========

The simulated step differs from the hand value by 8.4 % and has the same
sign. The test ``test_hand_check`` requires agreement within 35 % and the same
sign, which catches a factor of 2 or a wrong sign. Note that the feedthrough
term makes up 88 % of the hand value, because the main device has only 82 mV
of overdrive at this level. The comparison therefore checks mainly the overlap
term.

5 Reproduction
==============

The figures were made on Mon Dec 21 18:07:03 UTC 2026 with ngspice-45 by the
command below, run from the repository root. It took 1.7 s of wall time and
exited with 0.

.. code-block:: sh

   /tmp/venv/bin/python -m matchcells.characterise.injection

The command prints every figure as a ``name = value`` line, for example
``step_mv_0p6_dummies``, and ends with ``verdict = pass`` or ``verdict =
fail``. It exits with 1 when the dummies fail to reduce the step at some level,
or when a simulation fails or a figure is missing. Each run has its own
temporary folder holding ``.spiceinit``, the deck and the netlists, and at
most two ngspice processes run at once.
