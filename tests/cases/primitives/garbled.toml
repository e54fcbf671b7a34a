kit = "sky130"
[interdigitated_pair
w_um = 1.0
