ota_dc: differential DC gain of the OTA with its CMFB clocked
* ============================================================================
* ota_dc.sp               DC gain in unity feedback, two output levels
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
.param settle=10
.param vstep=0.1

VS vs 0 pwl(0 {-vstep} {settle*period} {-vstep} {settle*period+edge} {vstep})

* outputs and inputs at the end of PH1 in the last period of each level
.tran 1n {2*settle*period}
.meas tran vod1 find par('v(outp)-v(outm)') at={settle*period - period/2 - gap}
.meas tran vod2 find par('v(outp)-v(outm)') at={2*settle*period - period/2 - gap}
.meas tran vid1 find par('v(inp)-v(inm)') at={settle*period - period/2 - gap}
.meas tran vid2 find par('v(inp)-v(inm)') at={2*settle*period - period/2 - gap}
.meas tran vocm find par('(v(outp)+v(outm))/2') at={2*settle*period - period/2 - gap}
.meas tran gain_db param='20*log10(abs((vod2 - vod1)/(vid2 - vid1)))'
.meas tran vocm_read1 find par('(v(outp)+v(outm))/2') at={settle*period - period/2 - gap}
.meas tran vocm_read2 find par('(v(outp)+v(outm))/2') at={2*settle*period - period/2 - gap}
.meas tran vocm_error_mv param='1000*max(abs(vocm_read1 - 0.6), abs(vocm_read2 - 0.6))'
.end
