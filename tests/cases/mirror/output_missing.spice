* Ideal mirror with its output side missing
.subckt current_mirror din dout s b
Gdiode din s din s 1m
.ends current_mirror
