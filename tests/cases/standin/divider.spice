* two resistors of 1 and 3 kOhm from a to ground, b between them
.subckt divider a b
R1 a b 3k
R2 b 0 1k
.ends divider
