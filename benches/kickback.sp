* StrongARM kickback onto inputs fed through 10 MOhm from a 100 fF source
.param vdd=1.8 vid=0.001 vicm_frac=0.5
* largest time step: the coarsest of 5, 10, 20 and 50 ps that keeps kick_mv within 1% of a
* 2 ps run on both kits (0.36% and 0.20% at 10 ps, 1.3% and 1.4% at 20 ps)
.param period=4n edge=50p tstep=10p
.param rsource=10meg csource=100f

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cloadp outp 0 10f
Cloadn outn 0 10f

* ideal sources behind the source resistance, each input held by its capacitor
Vsrcp srcp 0 {vdd*vicm_frac + vid/2}
Vsrcn srcn 0 {vdd*vicm_frac - vid/2}
Rsrcp srcp inp {rsource}
Rsrcn srcn inn {rsource}
Csrcp inp 0 {csource}
Csrcn inn 0 {csource}

.tran {tstep} {3.5*period} 0 {tstep}

* quiescent inputs at the operating point, clock low
.meas tran inp_rest find v(inp) at=0
.meas tran inn_rest find v(inn) at=0

* extremes over cycles 2 and 3, from the second rising clock edge to the end of
* the third reset phase; the first cycle is discarded
.meas tran inp_high max v(inp) from={1.5*period} to={3.5*period}
.meas tran inp_low min v(inp) from={1.5*period} to={3.5*period}
.meas tran inn_high max v(inn) from={1.5*period} to={3.5*period}
.meas tran inn_low min v(inn) from={1.5*period} to={3.5*period}

* peak deviation of either input, either sign
.meas tran kick_inp_mv param='max(inp_high - inp_rest, inp_rest - inp_low) * 1e3'
.meas tran kick_inn_mv param='max(inn_high - inn_rest, inn_rest - inn_low) * 1e3'
.meas tran kick_mv param='max(kick_inp_mv, kick_inn_mv)'

.control
set num_threads=1
run
* quit here, because batch mode would otherwise rerun the transient and the
* rerun fails the param measures
quit
.endc
.end
