kit = "sky130"
guard_ring = 2.0
