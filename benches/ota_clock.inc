* ============================================================================
* ota_clock.inc           two-phase clock of the CMFB, closed at the start
* ============================================================================
.param period=500n edge=1n gap=5n release=2n

VPH1  ph1  ph1s  pulse(0 {vdd} {gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH1B ph1b ph1bs pulse({vdd} 0 {gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH2  ph2  ph2s  pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/2-gap-2*edge} {period})
VPH2B ph2b ph2bs pulse({vdd} 0 {period/2+gap} {edge} {edge} {period/2-gap-2*edge} {period})

* start with both phases closed
* The operating point then ties the CMFB capacitors to VCM and VBN, which is
* their settled charge at any corner, and both phases open within the release
* time, before PH1 rises. A .ic of fixed values would hold at one corner only,
* because the settled VCMFB follows VBN from 0.16 to 0.33 V.
VS1   ph1s  0 pwl(0 {vdd}  {release/2} {vdd}  {release} 0)
VS1B  ph1bs 0 pwl(0 {-vdd} {release/2} {-vdd} {release} 0)
VS2   ph2s  0 pwl(0 {vdd}  {release/2} {vdd}  {release} 0)
VS2B  ph2bs 0 pwl(0 {-vdd} {release/2} {-vdd} {release} 0)
