biquad_response: corner, output common mode, supply current and settling of the biquad
* ============================================================================
* biquad_response.sp      multitone on the bins of a 64-point record
* ============================================================================
.include biquad_supply.inc

* six tones of 40 mV differential each on bins 1 to 6, all starting at zero; the
* start-up transient leaves 0.003 % of corner error after 32 periods and 0.02 %
* after 24 (ideal record of the z-domain model)
.param settle=32 points=64 amp=0.04 fbin={1/(period*points)}
BINP inp 0 v='vcm + amp/2*(sin(2*pi*fbin*time) + sin(4*pi*fbin*time) + sin(6*pi*fbin*time)
+ + sin(8*pi*fbin*time) + sin(10*pi*fbin*time) + sin(12*pi*fbin*time))'
BINM inm 0 v='2*vcm - v(inp)'

.csparam bench_period={period} bench_settle={settle} bench_points={points}
.csparam bench_vcm={vcm} bench_vcmi={vcmi} bench_vdd={vdd}
.tran 5n {(settle+points+1)*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata biquad_response.dat v(inp) v(inm) v(outp) v(outm) v(xdut.v1p) v(xdut.v1m) v(xdut.s1p) v(xdut.s1m) v(xdut.s2p) v(xdut.s2m) v(xdut.ph1e) v(xdut.ph2e) i(vdd)
print bench_period bench_settle bench_points bench_vcm bench_vcmi bench_vdd
.endc
.end
