* Ideal comparator whose trip point of -200 mV lies outside the bisection span
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (v(inp) - v(inn) > -0.2) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= -0.2) * v(clk)
.ends strongarm
