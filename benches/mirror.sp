* Current mirror ratio error at 10 uA
.param iin=10u ratio=1

Xdut din dout s b current_mirror
Iin 0 din {iin}
Vs s 0 0
Vb b 0 0

* output held at the diode's voltage, its current read through a 0 V source
Ehold hold 0 din 0 1
Vout hold dout 0

.csparam iin={iin}
.csparam ratio={ratio}
.op

.control
set num_threads=1
run
let ratio_error_pct = (i(vout) / (ratio * iin) - 1) * 100
print ratio_error_pct
* quit here, because batch mode would otherwise run the operating point again
quit
.endc
.end
