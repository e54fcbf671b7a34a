* Ideal 1:2 mirror whose output side is 3% strong: diode 1 mS, output 2.06 mS
.subckt current_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 2.06m
.ends current_mirror
