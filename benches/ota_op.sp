ota_op: settled operating point of the OTA in unity feedback
* ============================================================================
* ota_op.sp               device operating point at the end of PH1
* ============================================================================
* The runner places the corner, the OTA netlist and one .save and .meas line
* for ids, vds, vdss, gm and gds of one unit of every device group ahead of
* .end. Because .save is used, every node read below must be saved here.
.include ota_supply.inc
.include ota_clock.inc
.param settle=10
.param vdiff=0

CLP outp 0 1p
CLM outm 0 1p

* unity feedback through ideal level shifters, differential input vdiff
EP inp 0 vol='v(outm) - vcmi + v(vs)/2'
EM inm 0 vol='v(outp) - vcmi - v(vs)/2'
VS vs 0 {vdiff}

* settled nodes
.save v(outp) v(outm) v(inp) v(inm) v(ibias)
.save v(xdut.vcmfb) v(xdut.fm) v(xdut.fp) v(xdut.gam) v(xdut.gap) v(xdut.tail)
.save v(xdut.vbp) v(xdut.vcp) v(xdut.vbn) v(xdut.xsp) v(xdut.ysp) i(vdd)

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

* supply current over the last whole period, IBIAS included
.meas tran idd_ua avg par('-1e6*i(vdd)') from={tread - period} to={tread}
.end
