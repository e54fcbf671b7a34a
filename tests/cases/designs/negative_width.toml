kit = "sky130"
[strongarm]
input = { w_um = 1.5, l_um = 0.3, fingers = 4, dummies = 1 }
tail = { w_um = 1.0, l_um = 0.15, fingers = 4 }
latch_n = { w_um = -0.55, l_um = 0.15, fingers = 2 }
latch_p = { w_um = 0.55, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
