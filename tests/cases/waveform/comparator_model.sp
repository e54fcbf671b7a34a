* Switch model of a comparator on the bench clock, for the post-script tests
.param vdd=1.8 vid=0.001 period=4n edge=50p

* bench clock and alternating input, switched in mid reset
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cclk clk 0 10f
Vinp inp 0 pulse({vdd/2 + vid/2} {vdd/2 - vid/2} {2.25*period} 1p 1p {period-1p} {2*period})
Vinn inn 0 pulse({vdd/2 - vid/2} {vdd/2 + vid/2} {2.25*period} 1p 1p {period-1p} {2*period})

* winner charges its 10 fF load from vdd through 10 kOhm, reset discharges both to ground
Bselp selp 0 v = v(inp) > v(inn) ? v(clk) : 0
Bseln seln 0 v = v(inn) > v(inp) ? v(clk) : 0
Bnclk nclk 0 v = {vdd} - v(clk)
Sup vdd outp selp 0 swon
Sun vdd outn seln 0 swon
Sdp outp 0 nclk 0 swon
Sdn outn 0 nclk 0 swon
.model swon sw vt={vdd/2} vh=0.01 ron=10k roff=1e12
Cloadp outp 0 10f
Cloadn outn 0 10f

* delay of the second cycle, as in benches/delay.sp
.param sel={vid > 0 ? 1 : 0}
Bwin win 0 v = sel * v(outp) + (1 - sel) * v(outn)
.meas tran tclk when v(clk)={vdd/2} rise=2
.meas tran twin when v(win)={vdd/2} rise=last from={1.5*period} to={2*period}
.meas tran td_ns param='(twin - tclk) * 1e9'

.control
set num_threads=1
tran 1p 40n 0 5p
set filetype=binary
write delay.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vclk)
write energy.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vclk)
quit
.endc
.end
