* RC step for the raw reader and waveform tests
.param vstep=1.8 tstep=1n edge=1p
Vin in 0 pulse(0 {vstep} {tstep} {edge} {edge} 100n 200n)
R1 in out 10k
C1 out 0 100f

* settle for 25 time constants
.meas tran tin when v(in)={vstep/2} rise=1
.meas tran tout when v(out)={vstep/2} rise=1
.meas tran td_ns param='(tout - tin) * 1e9'
.meas tran qin integ i(vin) from=0 to=26n
.meas tran e_fj param='-vstep * qin * 1e15'

.control
set num_threads=1
tran 1p 26n 0 5p
set filetype=binary
write rc_step_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(vin)
quit
.endc
.end
