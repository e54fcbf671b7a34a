* Ideal gate that never turns on: a and b are joined to nothing
.subckt transmission_gate a b en enb vdd vss
Ren en vss 1k
Renb enb vss 1k
.ends transmission_gate
