.. ===========================================================================
.. ota_margins.rst
.. OTA saturation margins at both swing ends
.. ===========================================================================
.. Written by ``make margins`` from matchcells.analysis.crossings. Do not edit.
.. Run on 2026-12-21 at 23:44 UTC with 4 workers on a machine of 8 cores,
.. 909 CPU s of ngspice in 253 s wall.

======================================
Folded-cascode OTA: saturation margins
======================================

1 Least margin
==============

The settled operating point of ``ota_op`` was read at three differential
inputs (vdiff 0, +0.4, -0.4 V), which hold OUTP/OUTM at 0.60/0.60, 0.80/0.40,
0.40/0.80 V. The outputs settled within 4.7 mV of those levels in every run.
The margin is the magnitude of vds less that of the model's vdsat, for one
unit of each device group.

The table below gives the least margin in mV of the three levels at every
corner.

Crossings are abbreviated as sc for slow_cold, fhl for fast_hot_low, sb for
ss_bcs, fw for ff_wcs, sfc for sf_cold, sfh for sf_hot, fsc for fs_cold, fsh
for fs_hot.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Device     tt   slow   fast     sc    fhl     sb     fw    sfc    sfh    fsc    fsh
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
M1      387.0  358.9  406.0  370.6  359.9  359.3  405.6  331.4  318.3  417.6  403.8
M2      387.0  358.9  406.0  370.6  359.9  359.3  405.6  331.4  318.3  417.6  403.8
M3      122.7  102.5  150.6  237.9   17.3  102.5  150.6  215.3   80.4  171.6   37.7
M4      122.7  102.5  150.6  237.9   17.3  102.5  150.6  215.3   80.4  171.6   37.7
M5       46.0   23.8   65.5  -25.5  112.6   24.2   65.0   -1.8   47.4   42.5   89.8
M6       46.0   23.8   65.5  -25.5  112.6   24.2   65.0   -1.8   47.4   42.5   89.8
MA1     392.6  382.9  416.0  625.7  173.1  382.9  416.0  571.7  328.7  466.7  223.7
MA2     392.6  382.9  416.0  625.7  173.1  382.9  416.0  571.7  328.7  466.7  223.7
M9       22.6   21.2   22.3   23.0   17.8   21.2   22.4   21.7   18.9   22.8   20.7
M10      22.6   21.2   22.3   23.0   17.8   21.2   22.4   21.7   18.9   22.8   20.7
M7      149.2   -6.4  313.7   78.8   -8.2   -6.7  314.2   77.5   -6.6   76.2   -8.1
M8      149.2   -6.4  313.7   78.8   -8.2   -6.7  314.2   77.5   -6.6   76.2   -8.1
M0       22.8   22.2   22.5   23.0   19.4   22.2   22.5   22.1   20.3   23.0   21.9
M0C     204.6   54.5  369.7   79.8  137.7   54.4  370.2  141.4  117.4   98.9   73.7
ML1      23.6   23.3   23.2   23.5   20.5   23.3   23.2   22.5   21.1   24.1   23.3
ML1C    429.2  258.7  596.3  146.4  471.4  258.7  596.3  201.1  314.6  305.5  418.2
MR       22.4   22.5   21.6   24.0   17.9   22.5   21.6   22.3   19.4   23.8   21.8
MRC     120.4   88.9  153.6  247.0   -4.0   88.9  153.6  177.1   19.1  223.7   65.6
MB      123.0  102.6  150.2  232.8   20.3  102.6  150.2  211.5   81.3  170.3   40.2
MBC     150.8  132.9  177.3  277.1   32.3  132.9  177.3  251.3  106.9  201.5   56.6
MCP     327.9  328.2  324.4  421.0  228.2  328.2  324.4  349.1  253.7  397.6  304.0
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

2 Devices under 20 mV
=====================

Every device, corner and level with a margin under 20 mV is listed below, with
the magnitudes of vds and vdsat.

======  ============  =============  =======  =========  ===========
Device  Corner        OUTP/OUTM (V)  vds (V)  vdsat (V)  Margin (mV)
======  ============  =============  =======  =========  ===========
M8      slow          0.800/0.400      0.122      0.128         -6.4
M7      slow          0.400/0.800      0.122      0.128         -6.4
M5      slow_cold     0.798/0.398      0.067      0.093        -25.5
M6      slow_cold     0.398/0.798      0.067      0.093        -25.5
M3      fast_hot_low  0.602/0.602      0.157      0.140         17.6
M4      fast_hot_low  0.602/0.602      0.157      0.140         17.6
M9      fast_hot_low  0.602/0.602      0.156      0.136         19.6
M10     fast_hot_low  0.602/0.602      0.156      0.136         19.6
M0      fast_hot_low  0.602/0.602      0.155      0.136         19.4
MR      fast_hot_low  0.602/0.602      0.154      0.136         17.9
MRC     fast_hot_low  0.602/0.602      0.126      0.130         -4.0
M3      fast_hot_low  0.805/0.405      0.157      0.140         17.3
M4      fast_hot_low  0.805/0.405      0.158      0.140         17.9
M10     fast_hot_low  0.805/0.405      0.154      0.136         17.8
M8      fast_hot_low  0.805/0.405      0.122      0.130         -8.2
M0      fast_hot_low  0.805/0.405      0.155      0.136         19.4
MR      fast_hot_low  0.805/0.405      0.154      0.136         17.9
MRC     fast_hot_low  0.805/0.405      0.126      0.130         -4.0
M3      fast_hot_low  0.405/0.805      0.158      0.140         17.9
M4      fast_hot_low  0.405/0.805      0.157      0.140         17.3
M9      fast_hot_low  0.405/0.805      0.154      0.136         17.8
M7      fast_hot_low  0.405/0.805      0.122      0.130         -8.2
M0      fast_hot_low  0.405/0.805      0.155      0.136         19.4
MR      fast_hot_low  0.405/0.805      0.154      0.136         17.9
MRC     fast_hot_low  0.405/0.805      0.126      0.130         -4.0
M8      ss_bcs        0.801/0.401      0.121      0.128         -6.7
M7      ss_bcs        0.401/0.801      0.121      0.128         -6.7
M5      sf_cold       0.800/0.400      0.091      0.093         -1.8
M6      sf_cold       0.400/0.800      0.091      0.093         -1.8
MR      sf_hot        0.601/0.601      0.156      0.136         19.4
MRC     sf_hot        0.601/0.601      0.148      0.129         19.1
M10     sf_hot        0.802/0.402      0.155      0.136         18.9
M8      sf_hot        0.802/0.402      0.123      0.129         -6.6
MR      sf_hot        0.802/0.402      0.156      0.136         19.4
MRC     sf_hot        0.802/0.402      0.148      0.129         19.1
M9      sf_hot        0.402/0.802      0.155      0.136         18.9
M7      sf_hot        0.402/0.802      0.123      0.129         -6.6
MR      sf_hot        0.402/0.802      0.156      0.136         19.4
MRC     sf_hot        0.402/0.802      0.148      0.129         19.1
M8      fs_hot        0.802/0.402      0.120      0.129         -8.1
M7      fs_hot        0.402/0.802      0.120      0.129         -8.1
======  ============  =============  =======  =========  ===========
