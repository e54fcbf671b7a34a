* Made-up comparator whose decisions and delay follow the including case's functions
* icmr_wrong(x) and icmr_delay_ns(x) of the common mode x = Vicm / VDD
.subckt strongarm inp inn clk outp outn vdd vss
Bmode mode vss v = (v(inp) + v(inn)) / (2 * v(vdd))

* time since the clock's rising 50% crossing, 1 V a ns, cleared while the clock is low
Bcharge vss age i = 1m * v(clk) / v(vdd)
Bclear age vss i = (v(clk) < v(vdd) / 2) * v(age) / 100
Cage age vss 1p
Rage age vss 1g

* the winner crosses VDD/2 after icmr_delay_ns and is full 50 ps later; a wrong band swaps the outputs
Brise rise vss v = min(max((v(age) - icmr_delay_ns(v(mode))) * 10 + 0.5, 0), 1)
Bsign sign vss v = icmr_wrong(v(mode)) > 0.5 ? (v(inp) < v(inn)) : (v(inp) > v(inn))
Boutp outp vss v = v(vdd) * v(rise) * v(sign)
Boutn outn vss v = v(vdd) * v(rise) * (1 - v(sign))

* supply 100 kOhm and clock 10 fF, so E = VDD^2 T / 100k + 10f VDD^2 a decision
Rsupply vdd vss 100k
Cclock clk vss 10f
.ends strongarm
