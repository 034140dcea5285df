switch charge-injection testbench
* ============================================================================
* switch_injection.sp     charge injection of a CmosSwitch into a hold capacitor
* ============================================================================
* The runner writes dut.spice beside this deck. It sets the parameter vin,
* includes the switch netlist and places the switch as XDUT with its ports on
* the nets a, b, ph, phb, vdd and vss.

* kit models
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

* switch under test
.include dut.spice

* supplies and input
VDD vdd 0 1.2
VSS vss 0 0
VA  a   0 {vin}

* clocks
* The switch opens at 2 ns with 0.2 ns edges, and PHB is the exact complement
* of PH. The measure times below follow these edges.
VPH  ph  0 PWL(0 1.2 2n 1.2 2.2n 0)
VPHB phb 0 PWL(0 0   2n 0   2.2n 1.2)

* hold capacitor
CH b 0 100f

.control
* bias of the closed switch
op
let supply_v = v(vdd)
let hold_f   = @ch[capacitance]
let vth_v    = @n.xdut.xmn.nsg13_lv_nmos[vth]
let cov_f    = @n.xdut.xmn.nsg13_lv_nmos[cgdol]
print supply_v hold_f vth_v cov_f

* fixed 1 ps step over 6 ns
tran 1p 6n 0 1p

* hold voltages
* An avg window that lies past the end of the run gives 0 without an error.
* final is therefore found at the window end, and the runner requires it to
* agree with after.
meas tran before find v(b) at=2n
meas tran after avg v(b) from=5n to=6n
meas tran final find v(b) at=6n
.endc

.end
