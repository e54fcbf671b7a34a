* Made-up comparator: one step down at 7 ns onto inp through 2 fF, inn quiet
.subckt strongarm inp inn clk outp outn vdd vss
Bdown down vss v = v(vdd) * (1 - min(max((time - 7n) / 50p, 0), 1))
Ckickp down inp 2f
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
