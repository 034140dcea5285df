ota_cm: common-mode loop step response with the CMFB clocked
* ============================================================================
* ota_cm.sp               output common-mode step, overshoot of the CM loop
* ============================================================================
.include ota_supply.inc
.include ota_clock.inc
.param settle=8
.param cload=1.5p istep=0.5u

CLP outp 0 {cload}
CLM outm 0 {cload}

* unity feedback through ideal level shifters, zero differential input
EP inp 0 vol='v(outm) - vcmi + v(vs)/2'
EM inm 0 vol='v(outp) - vcmi - v(vs)/2'
VS vs 0 0

* common-mode current step
* Equal currents step into both outputs in the middle of PH1 of the last
* period, and the reading closes at the end of that PH1.
.param tread={settle*period - period/2 - gap}
.param tstep={(settle - 1)*period + period/4}
IKP 0 outp pwl(0 0 {tstep} 0 {tstep + edge} {istep})
IKM 0 outm pwl(0 0 {tstep} 0 {tstep + edge} {istep})

.tran 1n {settle*period - period/2}
.meas tran cm_before find par('(v(outp)+v(outm))/2') at={tstep}
.meas tran cm_final  find par('(v(outp)+v(outm))/2') at={tread}
.meas tran cm_peak   max  par('(v(outp)+v(outm))/2') from={tstep} to={tread}
.meas tran cm_area   integ par('(v(outp)+v(outm))/2') from={tstep} to={tread}

* equivalent time constant, the area between the final level and the response
* divided by the step
* The expression names the parameter window, because braces are not expanded
* inside the quotes of a .meas expression.
.param window={tread - tstep}
.meas tran cm_tau param='(cm_final*window - cm_area)/(cm_final - cm_before)'
.end
