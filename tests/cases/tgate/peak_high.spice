* Ideal gate whose resistance rises from 1000 ohm at 0 V to 1800 ohm at VDD
.subckt transmission_gate a b en enb vdd vss
Bron a b i = (v(a) - v(b)) / (1000 + 800 * (v(a) + v(b)) / (2 * v(vdd)))
.ends transmission_gate
