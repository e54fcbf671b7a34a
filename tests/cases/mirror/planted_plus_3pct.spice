* Ideal mirror whose output side is 3% strong: diode 1 mS, output 1.03 mS
.subckt current_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 1.03m
.ends current_mirror
