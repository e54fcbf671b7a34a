* Made-up comparator under another name, which the bench can't instance
.subckt comparator inp inn clk outp outn vdd vss
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends comparator
