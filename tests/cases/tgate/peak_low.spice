* Ideal gate whose resistance falls from 1500 ohm at 0 V to 1000 ohm at VDD
.subckt transmission_gate a b en enb vdd vss
Bron a b i = (v(a) - v(b)) / (1000 + 500 * (1 - (v(a) + v(b)) / (2 * v(vdd))))
.ends transmission_gate
