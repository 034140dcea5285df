.. ===========================================================================
.. ota_crossings.rst
.. OTA bench figures at the corner crossings
.. ===========================================================================
.. Written by ``make crossings`` from matchcells.analysis.crossings. Do not edit.
.. Run on 2026-12-22 at 00:06 UTC with 4 workers on a machine of 8 cores,
.. 2872 CPU s of ngspice in 740 s wall.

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

============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======
Corner        MOS  Cap  VDD (V)  Temp (C)  Gain (dB)  Vos (mV)  Swing gain (dB)  VOCM error (mV)  Verdict
============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======
tt            tt   typ     1.20        27      81.57     1.766            80.94             2.99  pass
slow          ss   wcs     1.08        85      78.29     1.715            72.97             2.41  pass
fast          ff   bcs     1.32       -40      84.72     1.833            84.30             3.92  pass
slow_cold     ss   wcs     1.08       -40      83.27     1.812            78.41             2.64  pass
fast_hot_low  ff   bcs     1.08        85      77.72     1.711            72.59             4.30  pass
ss_bcs        ss   bcs     1.08        85      78.29     1.715            72.98             2.58  pass
ff_wcs        ff   wcs     1.32       -40      84.72     1.833            84.31             3.46  pass
sf_cold       sf   typ     1.08       -40      83.18     1.816            80.73             1.67  pass
sf_hot        sf   typ     1.08        85      78.25     1.708            73.12             2.48  pass
fs_cold       fs   typ     1.08       -40      83.21     1.823            81.44             2.62  pass
fs_hot        fs   typ     1.08        85      78.23     1.721            73.01             3.43  pass
============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======

Every figure holds at all 11 corners.
