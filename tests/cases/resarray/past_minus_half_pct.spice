* Ideal resistor string of 1 kOhm units, unit 3 just past -0.5% of the mean
.subckt resistor_array t0 t1 t2 t3 t4 t5 t6 t7 t8 b
R0 t0 t1 1000
R1 t1 t2 1000
R2 t2 t3 1000
R3 t3 t4 994.16
R4 t4 t5 1000
R5 t5 t6 1000
R6 t6 t7 1000
R7 t7 t8 1000
.ends resistor_array
