* Input pair offset: the input difference at which both drain currents are equal
.param vdd=1.8 itail=20u
* input difference swept over +-100 mV in 50 uV steps, in mV
.param span_mv=100 step_mv=0.05

Xdut da db ga gb s b interdigitated_pair
Vb b 0 0
Itail s 0 {itail}

* gates at VDD/2 and both drains at 2/3 VDD, so that at tt each device has about
* 1 V across it against a saturation voltage under 0.1 V
Vda da 0 {2*vdd/3}
Vdb db 0 {2*vdd/3}

* gates split around the common mode, vid = v(ga) - v(gb), set in mV
Vcm cm 0 {vdd/2}
Vid vid 0 0
Ega ga cm vid 0 0.5m
Egb gb cm vid 0 -0.5m

* drain current of B less that of A, in A, read as a voltage
Bdiff idiff 0 v = i(Vda) - i(Vdb)

.dc Vid {-span_mv} {span_mv} {step_mv}
.meas dc vos_mv when v(idiff)=0

.control
set num_threads=1
run
* quit here, because batch mode would otherwise run the sweep again
quit
.endc
.end
