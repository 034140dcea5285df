.. ===========================================================================
.. ota_margins.rst
.. OTA saturation margins at both swing ends
.. ===========================================================================
.. Written by ``make margins`` from matchcells.characterise.crossings. Do not edit.
.. Run on 2026-12-22 at 01:45 UTC with 4 workers on a machine of 8 cores,
.. 418 CPU s of ngspice in 113 s wall.

======================================
Folded-cascode OTA: saturation margins
======================================

1 Least margin
==============

The settled operating point of ``ota_op`` was read at three differential
inputs (vdiff 0, +0.4, -0.4 V), which hold OUTP/OUTM at 0.60/0.60, 0.80/0.40,
0.40/0.80 V. The outputs settled within 4.3 mV of those levels in every run.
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
M1      400.3  373.1  418.6  384.2  373.2  373.4  418.2  345.7  333.3  428.9  416.0
M2      400.3  373.1  418.6  384.2  373.2  373.4  418.2  345.7  333.3  428.9  416.0
M3      113.5   91.6  143.1  226.8    9.8   91.6  143.1  205.1   70.3  163.2   29.3
M4      113.5   91.6  143.1  226.8    9.8   91.6  143.1  205.1   70.3  163.2   29.3
M5       54.8   33.9   72.5  -14.5  119.2   34.3   72.0    8.2   56.8   50.5   97.7
M6       54.8   33.9   72.5  -14.5  119.2   34.3   72.0    8.2   56.8   50.5   97.7
MA1     378.3  359.4  411.1  600.7  169.7  359.3  411.1  551.7  310.1  456.7  215.1
MA2     378.3  359.4  411.1  600.7  169.7  359.3  411.1  551.7  310.1  456.7  215.1
M9       27.4   24.7   28.4   28.2   21.1   24.7   28.4   26.9   22.2   28.0   24.0
M10      27.4   24.7   28.4   28.2   21.1   24.7   28.4   26.9   22.2   28.0   24.0
M7      138.9  -15.4  302.3   68.2  -17.2  -15.7  302.9   66.8  -15.6   65.6  -17.6
M8      138.9  -15.4  302.3   68.2  -17.2  -15.7  302.9   66.8  -15.6   65.6  -17.6
M0       27.7   26.1   28.7   28.1   23.4   26.1   28.7   27.6   24.2   28.2   25.8
M0C     188.7   40.0  352.0   65.5  120.9   39.9  352.5  125.2  101.4   84.0   58.5
ML1      28.9   27.9   29.6   29.2   25.0   27.9   29.6   28.3   25.5   30.0   27.9
ML1C    430.8  270.0  587.9  159.1  462.8  270.0  587.9  208.1  321.1  302.6  414.7
MR       27.2   26.6   27.4   29.8   21.5   26.6   27.4   28.0   23.1   29.5   25.8
MRC     116.3   85.1  149.1  242.3   -7.4   85.1  149.1  172.7   15.7  219.1   61.9
MB      106.2   83.0  136.2  213.2    6.2   83.0  136.2  193.3   63.0  154.8   24.7
MBC     130.8  109.8  160.5  253.8   15.6  109.8  160.5  229.6   85.3  183.0   38.2
MCP     344.6  347.2  338.8  434.1  248.6  347.2  338.8  363.0  273.7  410.9  323.3
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

2 Devices under 20 mV
=====================

Every device, corner and level with a margin under 20 mV is listed below, with
the magnitudes of vds and vdsat.

======  ============  =============  =======  =========  ===========
Device  Corner        OUTP/OUTM (V)  vds (V)  vdsat (V)  Margin (mV)
======  ============  =============  =======  =========  ===========
M8      slow          0.800/0.400      0.118      0.133        -15.4
M7      slow          0.400/0.800      0.118      0.133        -15.4
M5      slow_cold     0.798/0.398      0.078      0.092        -14.5
M6      slow_cold     0.398/0.798      0.078      0.092        -14.5
M3      fast_hot_low  0.601/0.601      0.150      0.140         10.1
M4      fast_hot_low  0.601/0.601      0.150      0.140         10.1
MRC     fast_hot_low  0.601/0.601      0.127      0.134         -7.4
MB      fast_hot_low  0.601/0.601      0.146      0.140          6.2
MBC     fast_hot_low  0.601/0.601      0.151      0.135         15.6
M3      fast_hot_low  0.804/0.404      0.150      0.140          9.8
M4      fast_hot_low  0.804/0.404      0.150      0.140         10.4
M8      fast_hot_low  0.804/0.404      0.117      0.134        -17.2
MRC     fast_hot_low  0.804/0.404      0.127      0.134         -7.4
MB      fast_hot_low  0.804/0.404      0.146      0.140          6.2
MBC     fast_hot_low  0.804/0.404      0.151      0.135         15.6
M3      fast_hot_low  0.404/0.804      0.150      0.140         10.4
M4      fast_hot_low  0.404/0.804      0.150      0.140          9.8
M7      fast_hot_low  0.404/0.804      0.117      0.134        -17.2
MRC     fast_hot_low  0.404/0.804      0.127      0.134         -7.4
MB      fast_hot_low  0.404/0.804      0.146      0.140          6.2
MBC     fast_hot_low  0.404/0.804      0.151      0.135         15.6
M8      ss_bcs        0.800/0.400      0.118      0.133        -15.7
M7      ss_bcs        0.400/0.800      0.118      0.133        -15.7
M5      sf_cold       0.799/0.399      0.101      0.092          8.2
M6      sf_cold       0.399/0.799      0.101      0.092          8.2
MRC     sf_hot        0.600/0.600      0.150      0.134         15.7
M8      sf_hot        0.802/0.402      0.119      0.134        -15.6
MRC     sf_hot        0.802/0.402      0.150      0.134         15.7
M7      sf_hot        0.402/0.802      0.119      0.134        -15.6
MRC     sf_hot        0.402/0.802      0.150      0.134         15.7
M8      fs_hot        0.802/0.402      0.116      0.134        -17.6
M7      fs_hot        0.402/0.802      0.116      0.134        -17.6
======  ============  =============  =======  =========  ===========
