* Ideal mirror just inside the +2% limit: diode 1 mS, output 1.0195 mS
.subckt current_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 1.0195m
.ends current_mirror
