* StrongARM energy per decision over 8 decisions at alternating input
.param vdd=1.8 vid=0.001 vicm_frac=0.5
* largest time step: one finer than the coarsest of 5, 10, 20 and 50 ps that keeps every
* figure within 1% of a 2 ps run (python -m surpa.measure.timestep), because at 20 ps the
* SG13G2 EDP and PDP sit 0.96% from that run
.param period=4n edge=50p tstep=10p

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cloadp outp 0 10f
Cloadn outn 0 10f

* alternate the input sign in each reset phase: decision k, with its rising
* clock edge at (k - 0.5) periods, sees -vid for odd k and +vid for even k
.param vicm={vdd*vicm_frac} vstep={abs(vid)/2}
Vinp inp 0 pulse({vicm-vstep} {vicm+vstep} {1.25*period} {edge} {edge} {period-edge} {2*period})
Vinn inn 0 pulse({vicm+vstep} {vicm-vstep} {1.25*period} {edge} {edge} {period-edge} {2*period})

.tran {tstep} {9.5*period} 0 {tstep}

* time decisions 2 to 9; outp wins the even ones and outn the odd ones
.meas tran tclk2 when v(clk)={vdd/2} rise=2
.meas tran twin2 when v(outp)={vdd/2} rise=last from={1.5*period} to={2*period}
.meas tran tclk3 when v(clk)={vdd/2} rise=3
.meas tran twin3 when v(outn)={vdd/2} rise=last from={2.5*period} to={3*period}
.meas tran tclk4 when v(clk)={vdd/2} rise=4
.meas tran twin4 when v(outp)={vdd/2} rise=last from={3.5*period} to={4*period}
.meas tran tclk5 when v(clk)={vdd/2} rise=5
.meas tran twin5 when v(outn)={vdd/2} rise=last from={4.5*period} to={5*period}
.meas tran tclk6 when v(clk)={vdd/2} rise=6
.meas tran twin6 when v(outp)={vdd/2} rise=last from={5.5*period} to={6*period}
.meas tran tclk7 when v(clk)={vdd/2} rise=7
.meas tran twin7 when v(outn)={vdd/2} rise=last from={6.5*period} to={7*period}
.meas tran tclk8 when v(clk)={vdd/2} rise=8
.meas tran twin8 when v(outp)={vdd/2} rise=last from={7.5*period} to={8*period}
.meas tran tclk9 when v(clk)={vdd/2} rise=9
.meas tran twin9 when v(outn)={vdd/2} rise=last from={8.5*period} to={9*period}

* integrate the supply over the 8 whole cycles that start at the rising
* clock edges of decisions 2 to 9
.meas tran qvdd integ i(vdd) from={1.5*period} to={9.5*period}

* integrate the clock charge over each high phase, from the start of the
* rising edge to the start of the falling edge, which is what a driver's
* pull-up delivers; the ideal source's net charge over a cycle is near zero
.meas tran qclk2 integ i(vclk) from={1.5*period} to={2*period}
.meas tran qclk3 integ i(vclk) from={2.5*period} to={3*period}
.meas tran qclk4 integ i(vclk) from={3.5*period} to={4*period}
.meas tran qclk5 integ i(vclk) from={4.5*period} to={5*period}
.meas tran qclk6 integ i(vclk) from={5.5*period} to={6*period}
.meas tran qclk7 integ i(vclk) from={6.5*period} to={7*period}
.meas tran qclk8 integ i(vclk) from={7.5*period} to={8*period}
.meas tran qclk9 integ i(vclk) from={8.5*period} to={9*period}

* combine per decision
.meas tran e_fj param='-vdd * (qvdd + qclk2 + qclk3 + qclk4 + qclk5 + qclk6 + qclk7 + qclk8 + qclk9) / 8 * 1e15'
.meas tran td_mean_ns param='(twin2 - tclk2 + twin3 - tclk3 + twin4 - tclk4 + twin5 - tclk5 + twin6 - tclk6 + twin7 - tclk7 + twin8 - tclk8 + twin9 - tclk9) / 8 * 1e9'
.meas tran edp_fj_ns param='e_fj * td_mean_ns'
.meas tran pdp_fj param='e_fj * td_mean_ns / period * 1e-9'

.control
set num_threads=1
set filetype=binary
run
write energy.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vclk)
* quit here, because batch mode would otherwise rerun the transient and the
* rerun fails the param measures
quit
.endc
.end
