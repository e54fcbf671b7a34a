* Ideal comparator whose outputs both stop half way
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = 0.5 * v(clk)
Bn outn vss v = 0.5 * v(clk)
.ends strongarm
