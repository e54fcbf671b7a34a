* Divider ratio of the cell between a and b
.param vdd=1.8

Xdut a b divider
Va a 0 {vdd}

.control
set num_threads=1
op
let ratio = v(b) / v(a)
print ratio
.endc
.end
