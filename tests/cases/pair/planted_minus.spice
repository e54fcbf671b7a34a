* Ideal pair whose device B needs 1.87 mV more on its gate: 100 uS each side
.subckt interdigitated_pair da db ga gb s b
Voffset gb gate_b 1.87m
Ga da s ga s 100u
Gb db s gate_b s 100u
.ends interdigitated_pair
