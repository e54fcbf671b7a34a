* Ideal mirror under another name, so the bench finds no current_mirror
.subckt other_mirror din dout s b
Gdiode din s din s 1m
Gout dout s din s 1m
.ends other_mirror
