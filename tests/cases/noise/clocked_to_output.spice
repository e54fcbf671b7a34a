* strongarm with a clocked pMOS from xp to outp
.subckt strongarm inp inn clk outp outn vdd vss
XM7_0 tail__sd1 clk__g1 vss__sd1 vss__w1 sg13_lv_nmos w=1.0u
+ l=0.13u
XM1_0 p__sd1 inp__g1 tail__sd1 vss__w1 sg13_lv_nmos w=1.0u l=0.3u
XM2_0 q inn__g1 tail vss__w1 sg13_lv_nmos w=1.0u l=0.3u
XM3_0 xp xq__g2 p__sd2 vss__w1 sg13_lv_nmos w=0.8u l=0.2u
XM4_0 xq xp__g2 q__sd2 vss__w1 sg13_lv_nmos w=0.8u l=0.2u
XM5_0 xp__sd2 xq__g5 vdd__sd5 vdd__w1 sg13_lv_pmos w=0.8u l=0.13u
XM6_0 xq__sd2 xp__g5 vdd__sd7 vdd__w1 sg13_lv_pmos w=0.8u l=0.13u
XS1_0 p__sd4 clk__g5 vdd__sd1 vdd__w1 sg13_lv_pmos w=0.3u l=0.13u
XS2_0 q__sd4 clk__g8 vdd__sd2 vdd__w1 sg13_lv_pmos w=0.3u l=0.13u
XS3_0 xp__sd1 clk__g6 outp vdd__w1 sg13_lv_pmos w=0.3u l=0.13u
XS4_0 vdd clk__g7 xq__sd1 vdd__w1 sg13_lv_pmos w=0.3u l=0.13u
R1 p p__sd1 1.5
R2 p p__sd2 2.5
C1 p vss 1.2e-15
.ends strongarm
