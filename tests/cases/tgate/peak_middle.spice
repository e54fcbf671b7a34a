* Ideal gate whose resistance peaks at 2200 ohm at VDD/2, 1000 ohm at both rails
.subckt transmission_gate a b en enb vdd vss
Bron a b i = (v(a) - v(b)) / (1000 + 1200 * (1 - abs((v(a) + v(b)) / v(vdd) - 1)))
.ends transmission_gate
