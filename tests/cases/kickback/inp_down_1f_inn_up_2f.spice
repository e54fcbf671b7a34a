* Made-up comparator: one step down at 7 ns onto inp through 1 fF, one step up onto inn through 2 fF
.subckt strongarm inp inn clk outp outn vdd vss
Bup up vss v = v(vdd) * min(max((time - 7n) / 50p, 0), 1)
Bdown down vss v = v(vdd) - v(up)
Ckickp down inp 1f
Ckickn up inn 2f
Boutp outp vss v = v(clk)
Boutn outn vss v = 0
.ends strongarm
