gm/ID sweep of one low-voltage MOS device
* ============================================================================
* gmid_sweep.sp           gate sweep of one kit device at two drain biases
* ============================================================================
* matchcells.sizing.gmid fills the dollar fields with string.Template and
* runs the deck in its own folder beside a copy of .spiceinit. The sweep
* source VG and the drain source VD are referred to the source node, so a
* PMOS deck has negative vgs_stop, vgs_step, vds_high and vds_low. The device
* reports vgs, vds and ids as magnitudes for either polarity.

* kit models
.lib cornerMOSlv.lib ${corner}
.temp ${temp}

* device at the rail
X1 d g s b ${model} w=${width}u l=${length}u ng=1
VS s 0 ${rail}
VB b 0 ${rail}
VD d s ${vds_high}
VG g s 0

.control
save @n.x1.n${model}[vgs] @n.x1.n${model}[vds] @n.x1.n${model}[ids]
save @n.x1.n${model}[gm] @n.x1.n${model}[gds] @n.x1.n${model}[vth] @n.x1.n${model}[vdss]
set wr_singlescale
set wr_vecnames

* saturated bias
dc VG 0 ${vgs_stop} ${vgs_step}
wrdata high.txt @n.x1.n${model}[vgs] @n.x1.n${model}[vds] @n.x1.n${model}[ids] @n.x1.n${model}[gm] @n.x1.n${model}[gds] @n.x1.n${model}[vth] @n.x1.n${model}[vdss]

* output-stack bias
alter VD dc = ${vds_low}
dc VG 0 ${vgs_stop} ${vgs_step}
wrdata low.txt @n.x1.n${model}[vgs] @n.x1.n${model}[vds] @n.x1.n${model}[ids] @n.x1.n${model}[gm] @n.x1.n${model}[gds] @n.x1.n${model}[vth] @n.x1.n${model}[vdss]
.endc

.end
