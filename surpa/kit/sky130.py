"""SKY130 layers, rules and MOS drawing."""

NAME = "sky130"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
