.. ===========================================================================
.. ota_margins.rst
.. OTA saturation margins at both swing ends
.. ===========================================================================
.. Written by ``make margins`` from matchcells.analysis.crossings. Do not edit.
.. Run on 2026-12-21 at 23:59 UTC with 4 workers on a machine of 8 cores,
.. 1006 CPU s of ngspice in 275 s wall.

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
M9       26.5   25.5   25.6   26.5   21.8   25.5   25.6   25.0   23.0   26.3   24.9
M10      26.5   25.5   25.6   26.5   21.8   25.5   25.6   25.0   23.0   26.3   24.9
M7      145.3  -10.7  310.4   75.3  -12.2  -11.1  310.9   74.2  -10.7   72.7  -12.4
M8      145.3  -10.7  310.4   75.3  -12.2  -11.1  310.9   74.2  -10.7   72.7  -12.4
M0       26.8   26.6   25.8   26.5   23.5   26.6   25.8   25.5   24.5   26.5   26.2
M0C     200.7   50.0  366.5   76.3  133.6   50.0  366.9  138.1  113.2   95.4   69.3
ML1      27.5   27.7   26.5   27.0   24.6   27.7   26.5   25.8   25.3   27.6   27.7
ML1C    425.3  254.3  593.1  142.9  467.3  254.3  593.1  197.7  310.4  302.0  413.8
MR       26.3   26.9   24.9   27.5   21.9   26.9   24.9   25.7   23.6   27.2   26.2
MRC     116.4   84.4  150.3  243.4   -8.1   84.4  150.3  173.7   14.9  220.2   61.2
MB      123.0  102.6  150.2  232.8   20.3  102.6  150.2  211.5   81.3  170.3   40.2
MBC     150.8  132.9  177.3  277.1   32.3  132.9  177.3  251.3  106.9  201.5   56.6
MCP     330.1  330.8  326.0  422.8  230.6  330.8  326.0  350.8  256.2  399.4  306.6
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

2 Devices under 20 mV
=====================

Every device, corner and level with a margin under 20 mV is listed below, with
the magnitudes of vds and vdsat.

======  ============  =============  =======  =========  ===========
Device  Corner        OUTP/OUTM (V)  vds (V)  vdsat (V)  Margin (mV)
======  ============  =============  =======  =========  ===========
M8      slow          0.800/0.400      0.117      0.128        -10.7
M7      slow          0.400/0.800      0.117      0.128        -10.7
M5      slow_cold     0.798/0.398      0.067      0.093        -25.5
M6      slow_cold     0.398/0.798      0.067      0.093        -25.5
M3      fast_hot_low  0.602/0.602      0.157      0.140         17.6
M4      fast_hot_low  0.602/0.602      0.157      0.140         17.6
MRC     fast_hot_low  0.602/0.602      0.122      0.130         -8.1
M3      fast_hot_low  0.805/0.405      0.157      0.140         17.3
M4      fast_hot_low  0.805/0.405      0.158      0.140         17.9
M8      fast_hot_low  0.805/0.405      0.118      0.130        -12.2
MRC     fast_hot_low  0.805/0.405      0.122      0.130         -8.1
M3      fast_hot_low  0.405/0.805      0.158      0.140         17.9
M4      fast_hot_low  0.405/0.805      0.157      0.140         17.3
M7      fast_hot_low  0.405/0.805      0.118      0.130        -12.2
MRC     fast_hot_low  0.405/0.805      0.122      0.130         -8.1
M8      ss_bcs        0.801/0.401      0.117      0.128        -11.1
M7      ss_bcs        0.401/0.801      0.117      0.128        -11.1
M5      sf_cold       0.800/0.400      0.091      0.093         -1.8
M6      sf_cold       0.400/0.800      0.091      0.093         -1.8
MRC     sf_hot        0.601/0.601      0.144      0.129         14.9
M8      sf_hot        0.802/0.402      0.119      0.129        -10.7
MRC     sf_hot        0.802/0.402      0.144      0.129         14.9
M7      sf_hot        0.402/0.802      0.119      0.129        -10.7
MRC     sf_hot        0.402/0.802      0.144      0.129         14.9
M8      fs_hot        0.802/0.402      0.116      0.129        -12.4
M7      fs_hot        0.402/0.802      0.116      0.129        -12.4
======  ============  =============  =======  =========  ===========
