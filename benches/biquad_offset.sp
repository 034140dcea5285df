biquad_offset: differential offset and summing-node common modes at zero input
* ============================================================================
* biquad_offset.sp        settled outputs at zero input
* ============================================================================
.include biquad_supply.inc

* At the default reltol of 1e-3 the extracted offset read 960 uV at the output
* and -747 uV at V1 against 742 and -362 uV at 1e-4 and 734 and -360 uV at
* 1e-5, so the bench runs at 1e-4 for about 2.4 times the time.
.options reltol=1e-4

* zero input
VINP inp 0 {vcm}
VINM inm 0 {vcm}

* The settle count is derived from the slowest pole of the loop by
* python -m matchcells.characterise.biquad_offset settle, and the post script
* fails on a smaller one.
.param settle=47

.csparam bench_period={period} bench_settle={settle}
.csparam bench_vcm={vcm} bench_vcmi={vcmi} bench_vdd={vdd}
.tran 5n {(settle+1)*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata biquad_offset.dat v(outp) v(outm) v(xdut.v1p) v(xdut.v1m) v(xdut.s1p) v(xdut.s1m) v(xdut.s2p) v(xdut.s2m) v(xdut.ph1e) v(xdut.ph2e)
print bench_period bench_settle bench_vcm bench_vcmi bench_vdd
.endc
.end
