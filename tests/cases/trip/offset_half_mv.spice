* Ideal comparator whose trip point is +0.5 mV
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (v(inp) - v(inn) > 0.0005) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= 0.0005) * v(clk)
.ends strongarm
