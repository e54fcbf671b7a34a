* Ideal comparator whose trip point of -149 mV lies just inside the bisection span
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (v(inp) - v(inn) > -0.149) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= -0.149) * v(clk)
.ends strongarm
