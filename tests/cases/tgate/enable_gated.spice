* Ideal gate of 1200 ohm that conducts only with en at vdd and enb at 0, else 1 Gohm
.subckt transmission_gate a b en enb vdd vss
Bron a b i = (v(a) - v(b)) / ((v(en) > v(vdd) / 2) && (v(enb) < v(vdd) / 2) ? 1200 : 1e9)
.ends transmission_gate
