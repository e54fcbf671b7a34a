* Made-up comparator that draws no charge from its inputs; its outputs follow the clock
.subckt strongarm inp inn clk outp outn vdd vss
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
