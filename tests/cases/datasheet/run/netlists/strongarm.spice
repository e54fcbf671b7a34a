* cut-down extracted netlist: the port line alone matters to the datasheet
.subckt strongarm inp inn clk outp outn
+ vdd vss
X0 vdd xq outn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
