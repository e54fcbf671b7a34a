* Made-up comparator: one step up at 7 ns onto inp through 2 fF, one step down onto inn through 1 fF
.subckt strongarm inp inn clk outp outn vdd vss
Bup up vss v = v(vdd) * min(max((time - 7n) / 50p, 0), 1)
Bdown down vss v = v(vdd) - v(up)
Ckickp up inp 2f
Ckickn down inn 1f
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
