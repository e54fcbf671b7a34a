* Bench clock into a plain capacitor for the clock-charge test
.param vdd=1.8 period=4n edge=50p
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cclk clk 0 10f

.control
set num_threads=1
tran 1p 18n 0 10p
set filetype=binary
write clock_load.raw v(clk) i(vclk)
quit
.endc
.end
