ota_ac: open-loop differential gain around the settled operating point
* ============================================================================
* ota_ac.sp               open-loop gain, UGB and phase margin
* ============================================================================
* The runner sets vcmfb and vocm to the settled CMFB node voltage and output
* common mode of an ota_op run at the same corner.
.include ota_supply.inc
.param vcmfb=0.25 vocm=0.6
.param cload=1.5p

* frozen clocks, PH1 high
VPH1  ph1  0 {vdd}
VPH1B ph1b 0 0
VPH2  ph2  0 0
VPH2B ph2b 0 {vdd}

CLP outp 0 {cload}
CLM outm 0 {cload}

* CMFB hold
* With PH1 high the CMFB node has no DC path, so an ideal choke ties it to a
* source at DC and leaves it floating on the CC capacitors for AC. The source
* is trimmed about the settled CMFB voltage until the output common mode
* equals its settled value. A fixed source would not do, because the output
* common mode moves by thousands of times any error in that voltage.
LHOLD xdut.vcmfb hold 1e12
EHOLD hold 0 vol='vcmfb + (v(slowp) + v(slowm))/2 - vocm'

* DC servo
* Unity feedback through ideal level shifters, as in ota_dc, but the fed-back
* outputs pass a lowpass at 0.16 nHz, so the loop sets the DC point and is
* open at every analysed frequency.
EBP bufp  0 outp 0 1
EBM bufm  0 outm 0 1
RSP bufp  slowp 1e9
RSM bufm  slowm 1e9
CSP slowp 0 1
CSM slowm 0 1

* differential drive
VD vd 0 dc 0 ac 1
EP inp 0 vol='v(slowm) - vcmi + v(vd)/2'
EM inm 0 vol='v(slowp) - vcmi - v(vd)/2'

.control
op
let vocm_dc = (v(outp) + v(outm)) / 2
let vcmfb_dc = v(xdut.vcmfb)
print vocm_dc vcmfb_dc
ac dec 40 1 10g
let gain = (v(outp) - v(outm)) / (v(inp) - v(inm))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac gain_low find gain_db at=1
meas ac ugb when gain_db=0
meas ac phase_ugb find phase_deg when gain_db=0
let a0_db = gain_low
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + phase_ugb
print a0_db ugb_mhz pm_deg
.endc
.end
