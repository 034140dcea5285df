biquad_psrr: differential output at zero input at two supply levels, one mismatch sample
* ============================================================================
* biquad_psrr.sp          settled output at VDD 1.19 V and 1.21 V
* ============================================================================
* The runner places the corner on the kit's mismatch models with a fixed seed
* ahead of this deck and the biquad netlist. Both levels run in one ngspice
* run, because alterparam and reset keep the mismatch sample.
.include biquad_supply.inc

* zero input
VINP inp 0 {vcm}
VINM inm 0 {vcm}

* The runner reads the mean over the 20 ns that end 5 ns before the PH2E fall
* after settle periods.
.param settle=24
.csparam vcm={vcm}
.tran 5n {(settle+0.5)*period}
.save v(outp) v(outm) v(xdut.ph2e) v(vdd)

.control
set wr_singlescale
set wr_vecnames
print vcm
alterparam vdd=1.19
reset
run
wrdata psrr_low.dat v(outp) v(outm) v(xdut.ph2e) v(vdd)
alterparam vdd=1.21
reset
run
wrdata psrr_high.dat v(outp) v(outm) v(xdut.ph2e) v(vdd)
.endc
.end
