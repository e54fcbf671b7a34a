* Made-up comparator whose inputs see the clock through 5 fF in the first cycle alone
.subckt strongarm inp inn clk outp outn vdd vss
Bfirst first vss v = v(clk) * (time < 5n)
Ckickp first inp 5f
Ckickn first inn 5f
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
