.. ===========================================================================
.. ota_crossings.rst
.. OTA bench figures at the corner crossings
.. ===========================================================================
.. Written by ``make crossings`` from matchcells.analysis.crossings. Do not edit.
.. Run on 2026-12-21 at 23:38 UTC with 4 workers on a machine of 8 cores,
.. 2956 CPU s of ngspice in 814 s wall.

====================================
Folded-cascode OTA: corner crossings
====================================

1 Bench figures
===============

The OTA schematic was run at the three CI corners and at the eight crossings
of the operating conditions. At each corner ``ota_dc`` and ``ota_swing`` run
once on the corner's MOS section, and ``ota_offset`` runs 5 mismatch samples
(seeds 1 to 5) on its mismatch section.

Each figure is held to its locked row. The gain must be 55 dB or more, the Vos
of every sample -6 to 6 mV and the swing gain 55 dB or more. The output
common-mode error of every run must be 5 mV or less.

The table below gives the least gain, the Vos farthest from zero and the
largest VOCM error of each corner.

============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======================
Corner        MOS  Cap  VDD (V)  Temp (C)  Gain (dB)  Vos (mV)  Swing gain (dB)  VOCM error (mV)  Verdict
============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======================
tt            tt   typ     1.20        27      81.37     1.766            80.73             3.85  pass
slow          ss   wcs     1.08        85      78.10     1.714            72.99             3.41  pass
fast          ff   bcs     1.32       -40      84.50     1.833            84.09             4.66  pass
slow_cold     ss   wcs     1.08       -40      83.00     1.813            78.22             5.28  FAIL ota_offset_settled
fast_hot_low  ff   bcs     1.08        85      77.54     1.711            72.57             4.61  pass
ss_bcs        ss   bcs     1.08        85      78.10     1.714            73.00             3.67  pass
ff_wcs        ff   wcs     1.32       -40      84.50     1.833            84.10             4.10  pass
sf_cold       sf   typ     1.08       -40      82.91     1.816            80.48             2.39  pass
sf_hot        sf   typ     1.08        85      78.05     1.708            73.11             3.32  pass
fs_cold       fs   typ     1.08       -40      82.94     1.823            81.17             3.92  pass
fs_hot        fs   typ     1.08        85      78.03     1.721            73.03             4.49  pass
============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======================

1 of 11 corners miss a limit (slow_cold).
