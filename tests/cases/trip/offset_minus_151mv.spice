* Ideal comparator whose trip point of -151 mV lies just outside the bisection span
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (v(inp) - v(inn) > -0.151) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= -0.151) * v(clk)
.ends strongarm
