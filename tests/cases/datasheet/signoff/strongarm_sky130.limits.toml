# Cut-down specification for the datasheet tests: one row of each kind of limit
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "delay"
figure = "delay.td_ns"
max = 1.5
unit = "ns"
about = "delay at Vid = +1 mV and -1 mV"
at = {vid = [0.001, -0.001]}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -40
max = 40
unit = "mV"
samples = 8
statistic = "3sigma"
about = "input-referred offset, |mean| + 3 sigma over 8 mismatch samples"
at = {vicm_frac = 0.5}

[[spec]]
name = "noise"
figure = "noise.sigma_mv"
max = 1.2
unit = "mV"
corners = ["tt"]
reason = "typical corner only"
about = "input-referred noise sigma, erf fit"

[[spec]]
name = "decision"
figure = "vicm.wrong"
max = 0
about = "wrong decisions at Vid = +1 mV and -1 mV"
at = {vicm_frac = [0.5, 0.8]}

[[spec]]
name = "area"
figure = "strongarm.area_um2"
max = 400
unit = "um2"
about = "layout bounding box including the guard ring"

[[spec]]
name = "fom"
figure = "icmr.fom_fj_ns"
stretch = true
unit = "fJ*ns"
corners = ["tt"]
reason = "typical corner only"
about = "EDP times VDD over ICMR"

[[spec]]
name = "bandwidth"
figure = "atten.bw_mhz"
min = 100
stretch = true
unit = "MHz"
about = "attenuator -3 dB bandwidth"

[[spec]]
name = "kickback"
figure = "kickback.kick_mv"
max = 5
stretch = true
unit = "mV"
about = "peak input disturbance on a 100 fF source"

[[spec]]
name = "hand_area"
figure = "strongarm_hand.area_um2"
stretch = true
unit = "um2"
about = "hand-sized baseline"

[[spec]]
name = "atten_area"
figure = "attenuator.area_um2"
stretch = true
unit = "um2"
about = "attenuator layout bounding box"
