* Ideal pair whose device A needs 3.21 mV more on its gate: 100 uS each side
.subckt interdigitated_pair da db ga gb s b
Voffset ga gate_a 3.21m
Ga da s gate_a s 100u
Gb db s gb s 100u
.ends interdigitated_pair
