* Made-up comparator whose inputs each see the clock through 1 fF: a kick of VDD 1f / 101f on every edge
.subckt strongarm inp inn clk outp outn vdd vss
Ckickp clk inp 1f
Ckickn clk inn 1f
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
