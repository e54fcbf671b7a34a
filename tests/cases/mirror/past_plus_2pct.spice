* Ideal mirror just past the +2% limit: diode 1 mS, output 1.0205 mS
.subckt current_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 1.0205m
.ends current_mirror
