* StrongARM delay at one input difference
.param vdd=1.8 vid=0.001 vicm_frac=0.5
* largest time step: the coarsest of 5, 10, 20 and 50 ps that keeps td_ns and
* loser_peak within 1% of a 2 ps run (python -m surpa.measure.timestep)
.param period=4n edge=50p tstep=10p

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp inp 0 {vdd*vicm_frac + vid/2}
Vinn inn 0 {vdd*vicm_frac - vid/2}
Cloadp outp 0 10f
Cloadn outn 0 10f

* winner and loser outputs for this sign of vid
.param sel={vid > 0 ? 1 : 0}
Bwin win 0 v = sel * v(outp) + (1 - sel) * v(outn)
Blose lose 0 v = (1 - sel) * v(outp) + sel * v(outn)

.tran {tstep} {3*period} 0 {tstep}

* time the second cycle; the first rising clock edge is discarded
.meas tran tclk when v(clk)={vdd/2} rise=2
.meas tran twin when v(win)={vdd/2} rise=last from={1.5*period} to={2*period}
.meas tran td_ns param='(twin - tclk) * 1e9'

* peak of the losing output in the same evaluation half-period
.meas tran loser_peak max v(lose) from={1.5*period} to={2*period}

.control
set num_threads=1
set filetype=binary
run
write delay.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vclk)
* quit here, because batch mode would otherwise rerun the transient and the
* rerun fails the param measure
quit
.endc
.end
