* Every capacitor is 1 aF, written with a different unit or split over lines

.subckt units a b c d e f g h i
C1 a VSUBS
+ 0.001f
C2 b
* comment between a line and its continuation
+ VSUBS
+ 1e-18
C3 c VSUBS 1a
C4 d VSUBS 0.000001p
C5 e VSUBS 1E-3F
C6 f VSUBS 0.001fF
C7 g VSUBS 1e-9n
C8 h VSUBS 1e-12u
C9 i VSUBS 1e-15m
.ends
