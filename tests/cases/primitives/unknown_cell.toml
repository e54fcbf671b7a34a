kit = "sky130"
[spiral_inductor]
turns = 3
