ota_op: settled operating point of the OTA in unity feedback
* ============================================================================
* ota_op.sp               device operating point at the end of PH1
* ============================================================================
* The runner places the corner, the OTA netlist and one .save and .meas line
* for ids, vds, vdss, gm and gds of one unit of every device group ahead of
* .end. Because .save is used, every node read below must be saved here.
.param vdd=1.2
.param period=500n edge=1n gap=5n
.param settle=10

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

* unity feedback through ideal level shifters, zero differential input
EP inp 0 vol='v(outm) - 0.3'
EM inm 0 vol='v(outp) - 0.3'

* floating CMFB nodes start near their settled values
* The outputs start at VCM too. Each period the clocked CMFB removes only
* CS/(CS+CC) of a wrong charge on CC, so with the outputs left to the initial
* solution (near 0.17 V) the common mode is still 80 mV low after 10 periods.
.ic v(xdut.vcmfb)=0.25 v(xdut.xsp)=0.23 v(xdut.xsm)=0.23 v(xdut.ysp)=0.6 v(xdut.ysm)=0.6
.ic v(outp)=0.6 v(outm)=0.6

* settled nodes
.save v(outp) v(outm) v(inp) v(inm) v(ibias)
.save v(xdut.vcmfb) v(xdut.fm) v(xdut.fp) v(xdut.gam) v(xdut.gap) v(xdut.tail)
.save v(xdut.vbp) v(xdut.vcp) v(xdut.vbn) v(xdut.xsp) v(xdut.ysp)

* The run stops half a period after the reading so that the reading lies
* inside the interval (a reading at the stop time is refused).
.param tread={settle*period - period/2 - gap}
.tran 1n {settle*period - period/2}
.meas tran vcmfb find v(xdut.vcmfb) at={tread}
.meas tran vocm  find par('(v(outp)+v(outm))/2') at={tread}
.meas tran vocm_prior find par('(v(outp)+v(outm))/2') at={tread - period}
.meas tran vod   find par('v(outp)-v(outm)') at={tread}
.meas tran vfold find v(xdut.fm) at={tread}
.meas tran vgam  find v(xdut.gam) at={tread}
.meas tran vtail find v(xdut.tail) at={tread}
.meas tran vbp   find v(xdut.vbp) at={tread}
.meas tran vcp   find v(xdut.vcp) at={tread}
.meas tran vbn   find v(xdut.vbn) at={tread}
.meas tran vxsp  find v(xdut.xsp) at={tread}
.end
