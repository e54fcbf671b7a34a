* Ideal comparator whose transient stops before the decision is read once the input difference is under 10 mV
.subckt strongarm inp inn clk outp outn vdd vss
Bp outp vss v = (abs(v(inp) - v(inn)) < 0.01 && time > 3n) ? (v(outp) > 0.5 ? 0 : 1) : (v(inp) - v(inn) > 0) * v(clk)
Bn outn vss v = (v(inp) - v(inn) <= 0) * v(clk)
.ends strongarm
