.. ===========================================================================
.. ota_crossings.rst
.. OTA bench figures at the corner crossings
.. ===========================================================================
.. Written by ``make crossings`` from matchcells.characterise.crossings. Do not edit.
.. Run on 2026-12-22 at 05:32 UTC with 4 workers on a machine of 8 cores,
.. 727 CPU s of ngspice in 247 s wall.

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
tt            tt   typ     1.20        27      78.83    -0.979            78.02             1.96  pass
slow          ss   wcs     1.08        85      75.69    -1.002            69.36             1.20  pass
fast          ff   bcs     1.32       -40      81.60    -0.954            81.13             2.80  pass
slow_cold     ss   wcs     1.08       -40      79.24    -0.944            75.84             2.04  pass
fast_hot_low  ff   bcs     1.08        85      75.08    -1.012            69.11             4.21  pass
ss_bcs        ss   bcs     1.08        85      75.69    -1.002            69.38             1.28  pass
ff_wcs        ff   wcs     1.32       -40      81.60    -0.954            81.13             2.47  pass
sf_cold       sf   typ     1.08       -40      79.29    -0.944            76.76             0.89  pass
sf_hot        sf   typ     1.08        85      75.75    -0.999            69.61             1.79  pass
fs_cold       fs   typ     1.08       -40      79.27    -0.951            76.94             1.37  pass
fs_hot        fs   typ     1.08        85      75.61    -1.010            69.35             2.17  pass
============  ===  ===  =======  ========  =========  ========  ===============  ===============  =======

Every figure holds at all 11 corners.
