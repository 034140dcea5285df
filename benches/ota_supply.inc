* ============================================================================
* ota_supply.inc          supplies, references and the OTA under test
* ============================================================================
.param vdd=1.2 vcm=0.6 vcmi=0.3 ibias=5u

VDD  vdd  0 {vdd}
VSS  vss  0 0
VCM  vcm  0 {vcm}
IB   vdd  ibias {ibias}

XDUT vdd vss inp inm outp outm vcm ibias ph1 ph1b ph2 ph2b ota
