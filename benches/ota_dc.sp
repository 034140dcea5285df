ota_dc: differential DC gain of the OTA with its CMFB clocked
* ============================================================================
* ota_dc.sp               DC gain in unity feedback, two output levels
* ============================================================================
.include ota_supply.inc
.include ota_clock.inc

CLP outp 0 1p
CLM outm 0 1p

* unity feedback through ideal level shifters to the input common mode
EP inp 0 vol='v(outm) - vcmi + v(vs)/2'
EM inm 0 vol='v(outp) - vcmi - v(vs)/2'

.param settle=10
.param vstep=0.1
VS vs 0 pwl(0 {-vstep} {settle*period} {-vstep} {settle*period+edge} {vstep})

* outputs and inputs at the end of PH1 in the last period of each level
.param tread1={settle*period - period/2 - gap}
.param tread2={2*settle*period - period/2 - gap}
.tran 5n {2*settle*period}
.meas tran vod1 find par('v(outp)-v(outm)') at={tread1}
.meas tran vod2 find par('v(outp)-v(outm)') at={tread2}
.meas tran vid1 find par('v(inp)-v(inm)') at={tread1}
.meas tran vid2 find par('v(inp)-v(inm)') at={tread2}
.meas tran vocm1 find par('(v(outp)+v(outm))/2') at={tread1}
.meas tran vocm find par('(v(outp)+v(outm))/2') at={tread2}
.meas tran gain_db param='20*log10(abs((vod2 - vod1)/(vid2 - vid1)))'
.meas tran vocm_error_mv param='1000*max(abs(vocm1 - vcm), abs(vocm - vcm))'
.end
