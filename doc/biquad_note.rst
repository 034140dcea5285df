.. ===========================================================================
.. biquad_note.rst
.. Capacitor counts, unit capacitor and switches of the biquad
.. ===========================================================================

==============================
Biquad capacitors and switches
==============================

1 Design
========

The filter is a fully differential two-integrator loop in the low-Q form of
Fleischer and Laker. OTA1 integrates on CA and OTA2 on CB. Every other
capacitor is a stray-insensitive switched capacitor. Its bottom plate is
switched between a signal node and VCM, and its top plate between a summing
node and VCMI. The damping capacitor C4 sits around CB and is discharged on
every PH1, so it acts as a resistor across CB.

The switched capacitors are listed below. A sense of −1 means that the bottom
plate is taken from the other half circuit. A capacitor that samples and
transfers on the same phase is the delay-free, inverting form.

=========  ========  ======  ==========  ======  ========  =====
Capacitor  Role      From    Into        Sample  Transfer  Sense
=========  ========  ======  ==========  ======  ========  =====
C1         input     VIN     OTA1 (CA)   PH2     PH1       −1
C3         feedback  VOUT    OTA1 (CA)   PH2     PH1       +1
C2         coupling  V1      OTA2 (CB)   PH2     PH2       +1
C4         damping   VOUT    OTA2 (CB)   PH2     PH2       +1
=========  ========  ======  ==========  ======  ========  =====

OTA1 integrates during PH1 and holds through PH2, and OTA2 integrates during
PH2. The output is valid at the end of PH2, where every response in this note
is read. The input is sampled at the end of PH2 as well.

The model ``matchcells.blocks.biquad_design`` writes one charge balance for each
summing node and phase and solves the four balances with sympy for the values
at the end of PH2. With the counts as symbols it gives the response below,
where V1 is the output of OTA1.

.. math::

   \frac{V_{out}}{V_{in}} = \frac{C_1 C_2\, z}{C_A (C_B + C_4)\, z^2
   + \left(C_2 C_3 - C_A (C_B + C_4) - C_A C_B\right) z + C_A C_B}

   \frac{V_1}{V_{in}} = -\frac{C_1 \left((C_B + C_4)\, z - C_B\right)}{C_A (C_B + C_4)\, z^2
   + \left(C_2 C_3 - C_A (C_B + C_4) - C_A C_B\right) z + C_A C_B}

The DC gain is C1/C3, so C1 equals C3 for 0 dB.

2 Capacitor counts
==================

The counts were chosen by ``python -m matchcells.characterise.biquad_reference choose``.
It searches even counts from 2 to 16 with C1 = C3 and keeps the sets that meet
every limit of the table in section 2.2. Counts must be even because CapArray
places each group as two point-symmetric halves.

2.1 Chosen set
--------------

The search returned three sets, listed below with their units per side. The
first has the fewest units and the corner nearest 100 kHz, and it is the
chosen set.

=====  ==  ==  ==  ==  ==  ==  ===========  ======  ==========  ===========
Units  CA  CB  C1  C2  C3  C4  Corner kHz   Q       Peak ratio  Shift (%)
=====  ==  ==  ==  ==  ==  ==  ===========  ======  ==========  ===========
40     12  10  2   8   2   6   101.756      0.6906  0.7634      4.594
48     12  14  2   10  2   8   95.152       0.6816  0.8097      4.642
50     12  16  2   10  2   8   95.098       0.7193  0.8318      4.399
=====  ==  ==  ==  ==  ==  ==  ===========  ======  ==========  ===========

With the chosen counts the response is 2z/(24z² − 37z + 15), and
V1/Vin is −(8z − 5)/(2(24z² − 37z + 15)).

2.2 Figures and limits
----------------------

The figures of the chosen set are given below, as printed by ``python -m
matchcells.characterise.biquad_reference show``. The corner and the DC gain are
committed in ``benches/biquad_reference.toml`` by ``make reference``, and
``tests/test_biquad_reference.py`` holds the file equal to what the model derives.

=========================================  ============  ==============
Figure                                     Value         Limit
=========================================  ============  ==============
−3 dB corner                               101.756 kHz   95 to 105 kHz
DC gain                                    0.000 dB      0 dB
Pole Q, poles mapped by s = fs·ln z        0.6906        0.6718 to 0.7425
Natural frequency of the pole pair         103.323 kHz
Peak abs(V1/Vin) over peak abs(Vout/Vin)   0.7634        1.05 or less
Corner shift, one CA unit out on one side  +4.594 %      4 % or more
=========================================  ============  ==============

The peak ratio is taken over 0 to fs/2 on a grid of 8,193 points. The corner
shift takes one unit out of CA on one side only. The differential response of
that case is the mean of the two half circuits' responses, and its corner is
compared with the corner of the intact filter. This mean leaves out the
coupling of the two halves through the summing-node common mode, so the
4.594 % is a model figure and the ``cint_unit_moved`` fault on the extracted
biquad must be run before the margin is relied on. Taking the unit out of both
sides moves the corner by more than one side does, which a test checks.

The Q of the chosen set is 2.3 % under a Butterworth Q of 0.7071, because the
counts are integers and even.

3 Checks of the model
=====================

The sympy functions were compared with a second method. It steps the same
charge balances in numpy, one linear solve per phase, and reads V1 and Vout at
the end of each PH2. A unit sine on bin 3, 13 or 51 of a 256-point record is
applied after 200 settling periods, and the ratio of the output and input
spectra on that bin is compared with the sympy function at the same frequency.
The figures below were printed by ``python -m matchcells.characterise.biquad_reference
check``.

=============  ===================  ====================  =============
Frequency      Largest gain error   Largest phase error   Limit
=============  ===================  ====================  =============
23.4375 kHz    3.9e-15 dB           4.1e-15°              0.01 dB, 0.1°
101.5625 kHz   9.6e-16 dB           2.9e-14°              0.01 dB, 0.1°
398.4375 kHz   1.9e-15 dB           8.6e-15°              0.01 dB, 0.1°
=============  ===================  ====================  =============

Each branch of the table in section 1 was also given one mistake at a time:
its sense reversed, its sample phase swapped or its transfer phase swapped.
The same command printed the result of each, summarized below.

===================  =====================================================
Mistake              Result
===================  =====================================================
any mistake on C1    output inverted, DC gain −1, corner unchanged
any mistake on C3    unstable, largest pole magnitude 1.18 to 1.21
any mistake on C2    unstable, largest pole magnitude 1.16 to 1.18
any mistake on C4    unstable, largest pole magnitude 1.26 to 1.67
===================  =====================================================

Note that a mistake on C1 shows only in the sign of the DC gain. The tests
compare the signed DC gain, which changes by 200 %, and count an unstable
filter as changed, so every mistake exceeds the 20 % that the test requires.

4 Unit capacitor
================

4.1 Noise estimate
------------------

Each switched capacitor of each half circuit is taken to sample kT/C once a
period, at 27 °C. That noise reaches the output through the capacitor's own
transfer, which the model derives by adding a noise source to the bottom plate
during the sample phase. The mean of its squared magnitude over 0 to fs/2 is
given below, as printed by ``python -m matchcells.characterise.biquad_reference show``.

=========  ===============  ===========
Capacitor  Units per side   Noise gain
=========  ===============  ===========
C1         2                0.1140
C3         2                0.1140
C2         8                0.4211
C4         6                0.2368
=========  ===============  ===========

The output noise is the square root of twice the sum of kT/(n·Cu) times the
noise gain, the factor 2 being the two half circuits. This estimate leaves out
the OTA noise and the noise sampled at the end of the transfer phase. Counting
the transfer phase as a second kT/C sample would raise the figure by up to a
factor of 1.41.

4.2 Noise and area against the unit
-----------------------------------

The table below was printed by ``python -m matchcells.characterise.biquad_reference
units``. The unit side is the one on the 5 nm grid whose cap_cmim capacitance
comes nearest the target. The capacitors are placed in two CapArray
instances, one per integrator (CA, C1, C3 and CB, C2, C4), so every ratio that
sets the response lies within one array. The area is the drawn box of both
arrays with their dummy rings. The filter figure adds two OTAs of 16,453 µm²
and leaves out the switches, the clock generator and the routing.

=========  ========  ========  ===========  ===========  ===========
Target fF  Side µm   Unit fF   kT/C µVrms   Arrays µm²   Filter µm²
=========  ========  ========  ===========  ===========  ===========
50         5.710     49.99     184.9        18,981       51,887
60         6.260     59.97     168.8        20,939       53,845
70         6.770     70.04     156.2        22,833       55,739
80         7.240     80.00     146.1        24,646       57,552
90         7.685     90.05     137.7        26,427       59,333
100        8.100     99.96     130.7        28,128       61,034
110        8.500     109.99    124.6        29,820       62,726
120        8.880     119.97    119.3        31,471       64,377
130        9.245     129.96    114.7        33,104       66,010
140        9.600     140.07    110.4        34,715       67,621
150        9.935     149.95    106.7        36,283       69,189
=========  ========  ========  ===========  ===========  ===========

4.3 Choice
----------

The area row (20,000 µm² for the whole filter) is a stretch miss at every
unit, because the two OTAs alone take 32,906 µm². The arrays take 18,981 µm²
even at 50 fF, which is more than twice the 7,800 µm² of the plan's budget,
because each CapArray row carries the Metal4 tracks of every group that it
holds. The area row therefore gives no reason to go below the unit that the
noise row needs.

The unit is the smallest on the list whose kT/C noise takes at most three
quarters of the noise power of the 150 µVrms row, that is 129.9 µVrms, so that
the OTAs and the transfer-phase noise keep at least 75 µVrms. The 110 fF unit
(side 8.5 µm, 109.99 fF) gives 124.6 µVrms and is chosen. The 80 fF and 90 fF
units, either side of the plan's 85 fF, would leave 34 and 60 µVrms for the
rest. The output_noise row stays a
stretch figure until the biquad noise bench measures it with the OTAs in
place. The area row is printed as a stretch miss at about 62,700 µm² before the
switches and clock are added.

5 Signal switches
=================

The signal-side switches are CmosSwitch cells with Wp = 2·Wn and both lengths
at 0.13 µm. Their on-resistance was measured with ngspice at the slow cold
crossing (mos_ss, VDD 1.08 V, −40 °C) as 1 mV over the DC current, with both
terminals at 0.4, 0.6 or 0.8 V and the switch closed. The values below were
printed by ``python -m matchcells.characterise.biquad_reference switches`` in kΩ.

=======  ========  ========  ========
Wn (µm)  0.4 V     0.6 V     0.8 V
=======  ========  ========  ========
1.0      10.34     38.20     3.12
1.5      6.15      24.03     2.08
2.0      4.24      17.59     1.56
2.5      3.19      13.89     1.25
3.0      2.53      11.48     1.05
3.5      2.08      9.79      0.90
4.0      1.75      8.54      0.79
=======  ========  ========  ========

Both devices are weakest near mid-supply, which is 0.54 V at this crossing,
so the resistance peaks between the measured levels and the table misses the
peak. Of the three levels, 0.6 V gives the largest figure at every width. For
Wn 1 µm it is 38.20 kΩ, against the 37.7 kΩ given in the plan. Each switched
capacitor takes the narrowest width whose 0.6 V resistance times its
capacitance stays under 15 ns. The switch to VCM passes 0.6 V and takes the
same width as the switch to the signal node.

=========  =====================  ===========  ===========  ==============
Capacitor  Capacitance            Wn (µm)      Wp (µm)      R·C (ns)
=========  =====================  ===========  ===========  ==============
C1         219.98 fF              1.0          2.0          8.40
C3         219.98 fF              1.0          2.0          8.40
C2         879.93 fF              2.5          5.0          12.22
C4         659.95 fF              2.0          4.0          11.61
=========  =====================  ===========  ===========  ==============

The time constant counts the signal switch alone. The NMOS switch on the top
plate is in series with it while the capacitor samples, and it must be sized
with the biquad.

6 Reproduction
==============

Every figure in this note comes from the commands below, run from the
repository root with the project's venv. Each prints its figures and exits
with 1 on a failed limit or a failed run.

.. code-block:: sh

   make reference
   .venv/bin/python -m matchcells.characterise.biquad_reference show
   .venv/bin/python -m matchcells.characterise.biquad_reference check
   .venv/bin/python -m matchcells.characterise.biquad_reference choose
   .venv/bin/python -m matchcells.characterise.biquad_reference units
   .venv/bin/python -m matchcells.characterise.biquad_reference switches
   .venv/bin/python -m pytest -q tests/test_biquad_design.py tests/test_biquad_timestep.py tests/test_biquad_reference.py
