* Ideal comparator whose outputs both rise in every evaluation
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = v(clk)
Bn outn vss v = v(clk)
.ends strongarm
