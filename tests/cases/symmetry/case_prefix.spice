* p and q in both cases, and a flattened instance net x1_p that is not p

.subckt strongarm inp inn clk outp outn vdd vss
X0 P inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Q inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 P VSUBS 0.5f
C1 p clk 0.1f
C2 q VSUBS 0.5f
C3 Q clk 0.1f
C4 x1_p VSUBS 2f
C5 X1_P vdd 1f
C6 XP VSUBS 0.3f
C7 xq VSUBS 0.3f
.ends
