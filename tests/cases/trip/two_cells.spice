* Netlist with two subcircuits, which the RC offset check refuses
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (v(inp) - v(inn) > 0) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= 0) * v(clk)
.ends strongarm
.subckt spare a b
R1 a b 1k
.ends spare
