* ============================================================================
* biquad_supply.inc       supplies, references, clock and the biquad
* ============================================================================
.param vdd=1.2 vcm=0.6 vcmi=0.3 ibias=5u
.param period=500n edge=1n

VDD  vdd  0 {vdd}
VSS  vss  0 0
VCM  vcm  0 {vcm}
VCMI vcmi 0 {vcmi}
IB   vdd  ibias {ibias}

* CLK rises at a quarter period, and PH2 ends on that edge
VCLK clk 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})

XDUT vdd vss clk inp inm outp outm vcm vcmi ibias biquad

* operating point held by bench-only servos, released before the first edge
* Each CMFB node is driven so that its OTA's output common mode sits at VCM, and
* each summing node follows its output less VCM - VCMI, which closes each OTA in
* unity feedback. The summing and CMFB nodes see only capacitors and gates, so
* without this the operating point would leave the OTAs open loop, and their
* outputs on a rail wherever mismatch is on. The state held is the settled one at
* zero input at every corner.
VREL rel 0 pwl(0 1 10p 0)
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

BC1  c1 0 v='v(xdut.xota1.vbn) + 10*((v(xdut.v1p)+v(xdut.v1m))/2 - vcm)'
BC2  c2 0 v='v(xdut.xota2.vbn) + 10*((v(outp)+v(outm))/2 - vcm)'
SC1  xdut.xota1.vcmfb c1 rel 0 hold
SC2  xdut.xota2.vcmfb c2 rel 0 hold

BF1P f1p 0 v='v(xdut.v1p) - vcm + vcmi'
BF1M f1m 0 v='v(xdut.v1m) - vcm + vcmi'
BF2P f2p 0 v='v(outp) - vcm + vcmi'
BF2M f2m 0 v='v(outm) - vcm + vcmi'
SF1P xdut.s1p f1p rel 0 hold
SF1M xdut.s1m f1m rel 0 hold
SF2P xdut.s2p f2p rel 0 hold
SF2M xdut.s2m f2m rel 0 hold
