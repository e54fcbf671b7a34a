kit = "nokit"
[cross_coupled_pair]
w_um = 0.55
l_um = 0.15
fingers = 2
