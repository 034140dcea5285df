ota_swing: incremental gain with the outputs at 0.40 V and 0.80 V
* ============================================================================
* ota_swing.sp            incremental gain at both ends of the swing
* ============================================================================
.include ota_supply.inc
.include ota_clock.inc

CLP outp 0 1p
CLM outm 0 1p

* unity feedback through ideal level shifters to the input common mode
EP inp 0 vol='v(outm) - vcmi + v(vs)/2'
EM inm 0 vol='v(outp) - vcmi - v(vs)/2'

.param settle=10
.param vhigh=0.4 vdelta=0.02

* four levels: +0.4 V differential either side, then -0.4 V either side
VS vs 0 pwl(0 {vhigh-vdelta} {settle*period} {vhigh-vdelta} {settle*period+edge} {vhigh+vdelta}
+ {2*settle*period} {vhigh+vdelta} {2*settle*period+edge} {-vhigh+vdelta}
+ {3*settle*period} {-vhigh+vdelta} {3*settle*period+edge} {-vhigh-vdelta})

.tran 5n {4*settle*period}
.meas tran vod1 find par('v(outp)-v(outm)') at={1*settle*period - period/2 - gap}
.meas tran vod2 find par('v(outp)-v(outm)') at={2*settle*period - period/2 - gap}
.meas tran vod3 find par('v(outp)-v(outm)') at={3*settle*period - period/2 - gap}
.meas tran vod4 find par('v(outp)-v(outm)') at={4*settle*period - period/2 - gap}
.meas tran vid1 find par('v(inp)-v(inm)') at={1*settle*period - period/2 - gap}
.meas tran vid2 find par('v(inp)-v(inm)') at={2*settle*period - period/2 - gap}
.meas tran vid3 find par('v(inp)-v(inm)') at={3*settle*period - period/2 - gap}
.meas tran vid4 find par('v(inp)-v(inm)') at={4*settle*period - period/2 - gap}
.meas tran vocm1 find par('(v(outp)+v(outm))/2') at={1*settle*period - period/2 - gap}
.meas tran vocm2 find par('(v(outp)+v(outm))/2') at={2*settle*period - period/2 - gap}
.meas tran vocm3 find par('(v(outp)+v(outm))/2') at={3*settle*period - period/2 - gap}
.meas tran vocm4 find par('(v(outp)+v(outm))/2') at={4*settle*period - period/2 - gap}
.meas tran gain_high_db param='20*log10(abs((vod2 - vod1)/(vid2 - vid1)))'
.meas tran gain_low_db param='20*log10(abs((vod4 - vod3)/(vid4 - vid3)))'
.meas tran gain_at_swing_db param='min(gain_high_db, gain_low_db)'
.meas tran vocm_error_mv param='1000*max(max(abs(vocm1 - vcm), abs(vocm2 - vcm)), max(abs(vocm3 - vcm), abs(vocm4 - vcm)))'
.end
