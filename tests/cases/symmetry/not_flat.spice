* Capacitors in two subcircuits, so net names are ambiguous

.subckt half d g s
C0 d VSUBS 0.5f
.ends

.subckt strongarm inp inn clk outp outn vdd vss
C0 p VSUBS 0.5f
C1 q VSUBS 0.5f
.ends
