ota_swing: incremental gain with the outputs at 0.40 V and 0.80 V
* ============================================================================
* ota_swing.sp            incremental gain at both ends of the swing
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
.param vhigh=0.4 vdelta=0.02

* four levels: +0.4 V differential either side, then -0.4 V either side
VS vs 0 pwl(0 {vhigh-vdelta} {settle*period} {vhigh-vdelta} {settle*period+edge} {vhigh+vdelta}
+ {2*settle*period} {vhigh+vdelta} {2*settle*period+edge} {-vhigh+vdelta}
+ {3*settle*period} {-vhigh+vdelta} {3*settle*period+edge} {-vhigh-vdelta})

.tran 1n {4*settle*period}
.meas tran vod1 find par('v(outp)-v(outm)') at={1*settle*period - period/2 - gap}
.meas tran vod2 find par('v(outp)-v(outm)') at={2*settle*period - period/2 - gap}
.meas tran vod3 find par('v(outp)-v(outm)') at={3*settle*period - period/2 - gap}
.meas tran vod4 find par('v(outp)-v(outm)') at={4*settle*period - period/2 - gap}
.meas tran vid1 find par('v(inp)-v(inm)') at={1*settle*period - period/2 - gap}
.meas tran vid2 find par('v(inp)-v(inm)') at={2*settle*period - period/2 - gap}
.meas tran vid3 find par('v(inp)-v(inm)') at={3*settle*period - period/2 - gap}
.meas tran vid4 find par('v(inp)-v(inm)') at={4*settle*period - period/2 - gap}
.meas tran gain_high_db param='20*log10(abs((vod2 - vod1)/(vid2 - vid1)))'
.meas tran gain_low_db param='20*log10(abs((vod4 - vod3)/(vid4 - vid3)))'
.meas tran gain_at_swing_db param='min(gain_high_db, gain_low_db)'
.meas tran vocm_read1 find par('(v(outp)+v(outm))/2') at={1*settle*period - period/2 - gap}
.meas tran vocm_read2 find par('(v(outp)+v(outm))/2') at={2*settle*period - period/2 - gap}
.meas tran vocm_read3 find par('(v(outp)+v(outm))/2') at={3*settle*period - period/2 - gap}
.meas tran vocm_read4 find par('(v(outp)+v(outm))/2') at={4*settle*period - period/2 - gap}
.meas tran vocm_error_mv param='1000*max(max(max(abs(vocm_read1 - 0.6), abs(vocm_read2 - 0.6)), abs(vocm_read3 - 0.6)), abs(vocm_read4 - 0.6))'
.end
