* Resistor array unit ratio error at 10 uA
* 10 uA puts about 30 mV and 0.3 uW on a 3 kOhm unit (SKY130) and 12 mV on a 1.2 kOhm unit
* (SG13G2), so that self-heating and the voltage coefficient move every unit alike and stay
* far below the 0.5% limit
.param iforce=10u

Xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 b resistor_array
Iforce 0 t0 {iforce}
Vend t8 0 0
Vb b 0 0

.csparam iforce={iforce}
.op

.control
set num_threads=1
run

* read each unit's resistance from the drop between its taps, which carry no current of their own
let drops = vector(8)
let drops[0] = v(t0) - v(t1)
let drops[1] = v(t1) - v(t2)
let drops[2] = v(t2) - v(t3)
let drops[3] = v(t3) - v(t4)
let drops[4] = v(t4) - v(t5)
let drops[5] = v(t5) - v(t6)
let drops[6] = v(t6) - v(t7)
let drops[7] = v(t7) - v(t8)
let units = drops / iforce
echo units in ohm: $&units

* pick the unit furthest from the mean of the active units, keeping its sign
let deviation = (units / mean(units) - 1) * 100
let high = vecmax(deviation)
let low = vecmin(deviation)
let ratio_error_pct = (abs(high) ge abs(low)) * high + (abs(high) lt abs(low)) * low
print ratio_error_pct
* quit here, because batch mode would otherwise run the operating point again
quit
.endc
.end
