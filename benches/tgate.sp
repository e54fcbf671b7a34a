* Transmission gate on-resistance from a to b over input voltages from 0 to VDD
.param vdd=1.8
* 1 mV across the gate, centred on each input voltage of the sweep
.param vtest=1m

Xdut a b en enb vdd vss transmission_gate
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Venb enb 0 0
Vin in 0 0
Va a in {vtest/2}
Vb b in {-vtest/2}

* 181 input voltages, 0 to VDD in steps of VDD/180 (10 mV at 1.8 V), fine enough to
* catch the narrow peak where both devices are nearly off at the cold corners
.dc Vin 0 {vdd} {vdd/180}

.control
set num_threads=1
run

* on-resistance at each input voltage, and the worst with where it lies
let ron = (v(a) - v(b)) / abs(i(va))
let ron_ohm = vecmax(ron)
let ron_vin_v = vecmax(v(in) * (ron ge ron_ohm))
print ron_ohm ron_vin_v
quit
.endc
.end
