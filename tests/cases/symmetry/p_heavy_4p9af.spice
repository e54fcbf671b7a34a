* p carries 4.9 aF more than q

.subckt strongarm inp inn clk outp outn vdd vss
X0 tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X1 p inp tail vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 q inn tail vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X3 xp xq p vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X4 xq xp q vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X5 xp xq vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X6 xq xp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X7 p clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X8 q clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X10 xq clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X11 outp xp vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X12 outn xq vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X13 outp xp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X14 outn xq vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
C0 p q 0.0824f
C1 xp xq 0.1137f
C2 p xp 0.0412f
C3 q xq 0.0412f
C4 p clk 0.0631f
C5 q clk 0.0631f
C6 xp vdd 0.2215f
C7 xq vdd 0.2215f
C8 p VSUBS 0.6128f
C9 q VSUBS 0.6128f
C10 xp VSUBS 0.4471f
C11 xq VSUBS 0.4471f
C12 tail VSUBS 0.3302f
C13 outp VSUBS 0.2877f
C14 outn VSUBS 0.2877f
C15 p inp 0.0049f
.ends
