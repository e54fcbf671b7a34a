* Ideal mirror whose output side is 3% weak: diode 1 mS, output 0.97 mS
.subckt current_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 0.97m
.ends current_mirror
