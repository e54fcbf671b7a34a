# Confirmation of the area search on SG13G2

Trial 0 of the ranking is confirmed. Its layout was built, extracted and run on every binding row of the specification with `signoff` in a copy of the project.
These sizes are the [strongarm] table of designs/strongarm_sg13g2.toml.

## Trial 0: confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.07 | 0.32 | 4 | 1 |
| tail | 0.74 | 0.13 | 4 | 0 |
| latch_n | 0.66 | 0.22 | 2 | 0 |
| latch_p | 0.56 | 0.13 | 2 | 0 |
| reset | 0.37 | 0.13 | 1 | 0 |
| inverter_n | 0.3 | 0.13 | 1 | 0 |
| inverter_p | 0.45 | 0.13 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 0.858 | 0.8772 | at most 1.5 ns | pass |
| offset | 21.36 | 16.09 | at least -40 and at most 40 mV | pass |
| noise | 0.3731 | 0.5381 | at most 1.2 mV | pass |
| energy | 121.6 | 122.2 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 235.2 | 235.2 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 72.74 |
| fom | 111.9 |
| offset_systematic | 0.4362 |
| delay_low_supply | 1.455 |
| decision_low_supply | 0 |
| kickback | 79.47 |
| hand_area | 254.9 |
| atten_step | 0.002175 |
| atten_bandwidth | 103.9 |
| atten_area | 2582 |
| delay_numpy | 0.8772 |
| energy_numpy | 122.6 |
| atten_decision | 0 |

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.07, l_um = 0.32, fingers = 4, dummies = 1 }
tail = { w_um = 0.74, l_um = 0.13, fingers = 4 }
latch_n = { w_um = 0.66, l_um = 0.22, fingers = 2 }
latch_p = { w_um = 0.56, l_um = 0.13, fingers = 2 }
reset = { w_um = 0.37, l_um = 0.13, fingers = 1 }
inverter_n = { w_um = 0.3, l_um = 0.13, fingers = 1 }
inverter_p = { w_um = 0.45, l_um = 0.13, fingers = 1 }
```

The runs are in `build/optimise/sg13g2/confirm_0`, which ran:

```
taskset -c 4-5 make layout
taskset -c 4-5 signoff run signoff/strongarm_sg13g2.toml --only spec -j 2
```

## Commands

```
python -m surpa.sizing.search run --kit sg13g2 --trials 100 --seed 1 --workers 2 --restart
python -m surpa.sizing.search confirm --kit sg13g2 --jobs 2 --cores 4-5
```

Commit 754f980 was read from the project when the confirmation started.
