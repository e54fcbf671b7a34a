# Cut-down configuration for the datasheet tests
include = "signoff/strongarm_sky130.limits.toml"

[library]
cells = ["strongarm", "strongarm_hand"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/spice/{cell}.spice"

[[spec]]
name = "delay_numpy"
figure = "delay.td_numpy_ns"
stretch = true
unit = "ns"
about = "delay recomputed in numpy"
max = 1.5
at = {vid = [0.001, -0.001]}
