kit = "sky130"
[strongarm
input = { w_um = 1.5
