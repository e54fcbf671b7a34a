[guard_ring]
inner_width_um = 2.0
inner_height_um = 2.0
device_w_um = 0.42
device_l_um = 0.15
