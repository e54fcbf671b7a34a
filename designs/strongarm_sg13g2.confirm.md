# Confirmation of the area search on SG13G2

Trial 72 of the ranking is confirmed. Its layout was built, extracted and run on every binding row of the specification with `signoff` in a copy of the project.
The confirmed sizes are the [strongarm] table of designs/strongarm_sg13g2.toml.

## Trial 95: not confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.1 | 0.29 | 4 | 1 |
| tail | 0.58 | 0.13 | 4 | 0 |
| latch_n | 0.6 | 0.23 | 2 | 0 |
| latch_p | 0.53 | 0.13 | 2 | 0 |
| reset | 0.36 | 0.13 | 1 | 0 |
| inverter_n | 0.3 | 0.13 | 1 | 0 |
| inverter_p | 0.45 | 0.13 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 0.8913 | 0.9122 | at most 1.5 ns | pass |
| offset | 20.47 | -11.45 | at least -40 and at most 40 mV | pass |
| noise | 0.3529 | 0.496 | at most 1.2 mV | pass |
| energy | 117.2 | 117.8 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 232.7 | 232.7 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 72.58 |
| fom | 111.7 |
| offset_systematic | 0.4362 |
| delay_low_supply | 1.516 |
| decision_low_supply | 0 |
| kickback | 77.1 |
| hand_area | 254.9 |
| delay_numpy | 0.9122 |
| energy_numpy | 118.1 |

It was not confirmed because of the following:

- delay_low_supply: 1.516 over the search's target of 1.5

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.1, l_um = 0.29, fingers = 4, dummies = 1 }
tail = { w_um = 0.58, l_um = 0.13, fingers = 4 }
latch_n = { w_um = 0.6, l_um = 0.23, fingers = 2 }
latch_p = { w_um = 0.53, l_um = 0.13, fingers = 2 }
reset = { w_um = 0.36, l_um = 0.13, fingers = 1 }
inverter_n = { w_um = 0.3, l_um = 0.13, fingers = 1 }
inverter_p = { w_um = 0.45, l_um = 0.13, fingers = 1 }
```

The runs are in `build/optimise/sg13g2/confirm_95`, which ran:

```
taskset -c 2-7 make layout
taskset -c 2-7 signoff run signoff/strongarm_sg13g2.toml --only spec -j 2
```

## Trial 72: confirmed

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
| delay | 0.858 | 0.8771 | at most 1.5 ns | pass |
| offset | 21.36 | 16.09 | at least -40 and at most 40 mV | pass |
| noise | 0.3731 | 0.5381 | at most 1.2 mV | pass |
| energy | 121.6 | 122.3 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 235.2 | 235.2 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 72.75 |
| fom | 111.9 |
| offset_systematic | 0.4362 |
| delay_low_supply | 1.455 |
| decision_low_supply | 0 |
| kickback | 79.47 |
| hand_area | 254.9 |
| delay_numpy | 0.8771 |
| energy_numpy | 122.6 |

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

The runs are in `build/optimise/sg13g2/confirm_72`, which ran:

```
taskset -c 2-7 make layout
taskset -c 2-7 signoff run signoff/strongarm_sg13g2.toml -j 6
```

## Commands

```
python -m surpa.sizing.search run --kit sg13g2 --trials 100 --seed 1 --workers 2 --restart
search.confirmation_text on the reports of the two runs above
```

Commit 35399e3 was read from the project when the confirmation ran.
