* Extraction with wire resistance: p and q each in two pieces, q's pieces 10 aF heavier

.subckt strongarm inp inn clk outp outn vdd vss
R0 p p__1 12.5
R1 q q__1 12.5
C0 p q__1 0.0824f
C1 p__1 vss 0.3000f
C2 q__1 vss 0.3100f
C3 p p__1 0.0500f
C4 q q__1 0.0500f
C5 xp vss 0.4000f
C6 xq vss 0.4000f
.ends
