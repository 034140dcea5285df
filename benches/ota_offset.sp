ota_offset: input-referred offset of the OTA in unity feedback
* ============================================================================
* ota_offset.sp           offset at zero input, read after a few periods
* ============================================================================
.param vdd=1.2
.param period=500n edge=1n gap=5n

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
CLP outp 0 1p
CLM outm 0 1p

* unity feedback through ideal level shifters to the input common mode of 0.3 V
EP inp 0 vol='v(outm) - 0.3 + v(vs)/2'
EM inm 0 vol='v(outp) - 0.3 - v(vs)/2'

* floating CMFB nodes start near their settled values
.ic v(xdut.vcmfb)=0.243 v(xdut.xsp)=0.242 v(xdut.xsm)=0.242 v(xdut.ysp)=0.6 v(xdut.ysm)=0.6 v(outp)=0.6 v(outm)=0.6
.param settle=6

VS vs 0 0

* with unity feedback the differential output equals the offset
.tran 1n {settle*period}
.meas tran vod find par('v(outp)-v(outm)') at={settle*period - period/2 - gap}
.meas tran vos_mv param='1000*vod'
.meas tran vocm_read1 find par('(v(outp)+v(outm))/2') at={settle*period - period/2 - gap}
.meas tran vocm_error_mv param='1000*abs(vocm_read1 - 0.6)'
.end
