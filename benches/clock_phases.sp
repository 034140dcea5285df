clock_phases: non-overlap, early lead, skew and supply current of the clock generator
* ============================================================================
* clock_phases.sp         clockgen into one biquad's switch load
* ============================================================================
.param vdd=1.2 period=500n edge=1n
.param settle=2 count=1
.param cmain=150f cearly=100f

VDD  vdd 0 {vdd}
VSS  vss 0 0
VCLK clk 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})

XDUT vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen

* switch gates and wiring of one biquad on each line
C1   ph1   0 {cmain}
C1B  ph1b  0 {cmain}
C2   ph2   0 {cmain}
C2B  ph2b  0 {cmain}
C1E  ph1e  0 {cearly}
C1EB ph1eb 0 {cearly}
C2E  ph2e  0 {cearly}
C2EB ph2eb 0 {cearly}

* edges of the period after the settle: CLK rises at a quarter period, so PH2
* falls first, then PH1 rises, falls at three quarters, and PH2 rises
.param start={settle*period} half={vdd/2}
.tran 20p {(settle+count)*period} 0 100p

.meas tran t2f   when v(ph2)={half}   fall=1 td={start}
.meas tran t1r   when v(ph1)={half}   rise=1 td={start}
.meas tran t1f   when v(ph1)={half}   fall=1 td={start}
.meas tran t2r   when v(ph2)={half}   rise=1 td={start}
.meas tran t1ef  when v(ph1e)={half}  fall=1 td={start}
.meas tran t2ef  when v(ph2e)={half}  fall=1 td={start}
.meas tran t1er  when v(ph1e)={half}  rise=1 td={start}
.meas tran t2er  when v(ph2e)={half}  rise=1 td={start}
.meas tran t1br  when v(ph1b)={half}  rise=1 td={start}
.meas tran t1bf  when v(ph1b)={half}  fall=1 td={start}
.meas tran t2br  when v(ph2b)={half}  rise=1 td={start}
.meas tran t2bf  when v(ph2b)={half}  fall=1 td={start}
.meas tran t1ebr when v(ph1eb)={half} rise=1 td={start}
.meas tran t1ebf when v(ph1eb)={half} fall=1 td={start}
.meas tran t2ebr when v(ph2eb)={half} rise=1 td={start}
.meas tran t2ebf when v(ph2eb)={half} fall=1 td={start}

.meas tran nonoverlap_12_ns param='(t2r - t1f)*1e9'
.meas tran nonoverlap_21_ns param='(t1r - t2f)*1e9'
.meas tran lead_1e_ns       param='(t1f - t1ef)*1e9'
.meas tran lead_2e_ns       param='(t2f - t2ef)*1e9'
.meas tran skew_ph1_ns      param='max(abs(t1br - t1f), abs(t1bf - t1r))*1e9'
.meas tran skew_ph2_ns      param='max(abs(t2br - t2f), abs(t2bf - t2r))*1e9'
.meas tran skew_ph1e_ns     param='max(abs(t1ebr - t1ef), abs(t1ebf - t1er))*1e9'
.meas tran skew_ph2e_ns     param='max(abs(t2ebr - t2ef), abs(t2ebf - t2er))*1e9'
.meas tran early_gap_ns     param='min(t1er - t2f, t2er - t1f)*1e9'

* slowest 10 to 90 % edge of the two loaded phases, both ways
.param low={0.1*vdd} high={0.9*vdd}
.meas tran r1 trig v(ph1) val={low}  rise=1 td={start} targ v(ph1) val={high} rise=1 td={start}
.meas tran f1 trig v(ph1) val={high} fall=1 td={start} targ v(ph1) val={low}  fall=1 td={start}
.meas tran r2 trig v(ph2) val={low}  rise=1 td={start} targ v(ph2) val={high} rise=1 td={start}
.meas tran f2 trig v(ph2) val={high} fall=1 td={start} targ v(ph2) val={low}  fall=1 td={start}
.meas tran r1b trig v(ph1b) val={low}  rise=1 td={start} targ v(ph1b) val={high} rise=1 td={start}
.meas tran f1b trig v(ph1b) val={high} fall=1 td={start} targ v(ph1b) val={low}  fall=1 td={start}
.meas tran r2b trig v(ph2b) val={low}  rise=1 td={start} targ v(ph2b) val={high} rise=1 td={start}
.meas tran f2b trig v(ph2b) val={high} fall=1 td={start} targ v(ph2b) val={low}  fall=1 td={start}
.meas tran edge_ns param='max(max(max(r1, f1), max(r2, f2)), max(max(r1b, f1b), max(r2b, f2b)))*1e9'

.meas tran iavg avg i(VDD) from={start} to={(settle+count)*period}
.meas tran idd_ua param='-iavg*1e6'
.end
