ota_cm: common-mode loop step response with the CMFB clocked
* ============================================================================
* ota_cm.sp               output common-mode step, overshoot of the CM loop
* ============================================================================
.param vdd=1.2
.param period=500n edge=1n gap=5n
.param settle=8
.param cload=1.5p istep=0.5u

* supplies, references and clocks
VDD  vdd  0 {vdd}
VSS  vss  0 0
VCM  vcm  0 0.6
IB   vdd  ibias 5u
VPH1  ph1  0 pulse(0 {vdd} {gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH1B ph1b 0 pulse({vdd} 0 {gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH2  ph2  0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH2B ph2b 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {period/2-gap-2*edge} {period})

XDUT vdd vss inp inm outp outm vcm ibias ph1 ph1b ph2 ph2b ota
CLP outp 0 {cload}
CLM outm 0 {cload}

* unity feedback through ideal level shifters, zero differential input
EP inp 0 vol='v(outm) - 0.3'
EM inm 0 vol='v(outp) - 0.3'

* floating CMFB nodes start near their settled values
* The outputs start at VCM too. Each period the clocked CMFB removes only
* CS/(CS+CC) of a wrong charge on CC, so with the outputs left to the initial
* solution (near 0.17 V) the common mode is still 80 mV low after 10 periods.
.ic v(xdut.vcmfb)=0.25 v(xdut.xsp)=0.23 v(xdut.xsm)=0.23 v(xdut.ysp)=0.6 v(xdut.ysm)=0.6
.ic v(outp)=0.6 v(outm)=0.6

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
