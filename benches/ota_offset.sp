ota_offset: input-referred offset of the OTA in unity feedback
* ============================================================================
* ota_offset.sp           offset at zero input, read after a few periods
* ============================================================================
.include ota_supply.inc
.include ota_clock.inc

CLP outp 0 1p
CLM outm 0 1p

* unity feedback through ideal level shifters to the input common mode
EP inp 0 vol='v(outm) - vcmi + v(vs)/2'
EM inm 0 vol='v(outp) - vcmi - v(vs)/2'

* The offset reads the same to 0.1 uV after 8 periods as after 12; the crossings
* study reads after 12, where the common mode with mismatch needs them.
.param settle=8
VS vs 0 0

* with unity feedback the differential output equals the offset
.param tread={settle*period - period/2 - gap}
.tran 5n {settle*period}
.meas tran vod find par('v(outp)-v(outm)') at={tread}
.meas tran vocm find par('(v(outp)+v(outm))/2') at={tread}
.meas tran vos_mv param='1000*vod'
.meas tran vocm_error_mv param='1000*abs(vocm - vcm)'
.end
