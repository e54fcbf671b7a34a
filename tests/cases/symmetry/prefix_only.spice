* The pair nets exist only inside the flattened instance x1

.subckt top inp inn clk outp outn vdd vss
X0 x1_p inp x1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 x1_q inn x1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 x1_p VSUBS 0.5f
C1 x1_q VSUBS 0.5f
.ends
