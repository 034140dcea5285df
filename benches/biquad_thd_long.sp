biquad_thd_long: harmonic distortion of the biquad on a 128-point record
* ============================================================================
* biquad_thd_long.sp      the same tone on bin 2 of a 128-point record
* ============================================================================
.include biquad_supply.inc
.include biquad_reference.inc

* differential sine starting at zero at t=0
.param ftone={thd_long_bin/(period*thd_long_points)}
BINP inp 0 v='vcm + thd_long_amp/2*sin(2*pi*ftone*time)'
BINM inm 0 v='2*vcm - v(inp)'

* bench-only track and hold of the differential output, for ngspice fourier
* It tracks over PH1, while OTA2 holds its last PH2 result, and holds over PH2, so
* fourier reads the settled outputs and not the settling transient of every PH2.
BTRK trk 0 v='v(outp) - v(outm)'
STRK trk held xdut.ph1 0 track
CHLD held 0 1p
.model track sw vt={vdd/2} vh=0 ron=1 roff=1e15

.csparam bench_period={period} bench_settle={thd_long_settle} bench_points={thd_long_points}
.csparam bench_bin={thd_long_bin} bench_amp={thd_long_amp} bench_vdd={vdd}
.tran 5n {(thd_long_settle+thd_long_points+1)*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata biquad_thd.dat v(inp) v(inm) v(outp) v(outm) v(xdut.ph2e)

* fourier of the held and the continuous output over the last tone period
* The grid holds 256 points per clock period, so clock harmonics fold onto clock
* harmonics and not onto a tone harmonic, as they would on the default 200 points.
let fundamental = bench_bin/(bench_period*bench_points)
let harmonics = bench_points/(2*bench_bin) + 1
set nfreqs = $&harmonics
set fourgridsize = 16384
let vheld = v(held)
let vout = v(outp) - v(outm)
fourier $&fundamental vheld
fourier $&fundamental vout

print bench_period bench_settle bench_points bench_bin bench_amp bench_vdd
.endc
.end
