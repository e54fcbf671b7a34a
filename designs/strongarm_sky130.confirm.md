# Confirmation of the area search on SKY130

Trial 86 of the ranking is confirmed. Its layout was built, extracted and run on every binding row of the specification with `signoff` in a copy of the project, and the own RC offset check was run on its layout and mirror image.
The confirmed sizes are the [strongarm] table of designs/strongarm_sky130.toml.

## Trial 75: not confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.29 | 0.26 | 4 | 1 |
| tail | 0.45 | 0.15 | 4 | 0 |
| latch_n | 0.46 | 0.15 | 2 | 0 |
| latch_p | 0.42 | 0.15 | 2 | 0 |
| reset | 0.42 | 0.15 | 1 | 0 |
| inverter_n | 0.42 | 0.15 | 1 | 0 |
| inverter_p | 0.84 | 0.15 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 1.186 | 1.181 | at most 1.5 ns | pass |
| offset | 29.05 | 26.62 | at least -40 and at most 40 mV | pass |
| noise | 0.5724 | 0.458 | at most 1.2 mV | pass |
| energy | 213 | 217 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 215.9 | 215.9 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 159.4 |
| fom | 289.8 |
| decision_low_supply | 4 |
| kickback | 64.95 |
| hand_area | 403.6 |
| delay_numpy | 1.181 |
| energy_numpy | 217.7 |

The RC offset check printed:

```
bisecting 4 trip points in build/rc_offset
layout at vicm 0.5 VDD: +0.0171 mV
layout at vicm 0.8 VDD: -0.1477 mV
mirror at vicm 0.5 VDD: -0.0653 mV
mirror at vicm 0.8 VDD: -0.4682 mV
vicm 0.5 VDD: layout +0.017 mV, mirror -0.065 mV, offset -0.024 mV (within +-0.3 mV), handedness +0.041 mV
vicm 0.8 VDD: layout -0.148 mV, mirror -0.468 mV, offset -0.308 mV (outside +-0.3 mV), handedness +0.160 mV
rc offset: FAIL
```

It was not confirmed because of the following:

- the RC offset check did not pass

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.29, l_um = 0.26, fingers = 4, dummies = 1 }
tail = { w_um = 0.45, l_um = 0.15, fingers = 4 }
latch_n = { w_um = 0.46, l_um = 0.15, fingers = 2 }
latch_p = { w_um = 0.42, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
```

The runs are in `build/optimise/sky130/confirm_75`, which ran:

```
taskset -c 2-7 make layout
taskset -c 2-7 signoff run signoff/strongarm_sky130.toml --only spec -j 4
taskset -c 2-7 signoff extract signoff/strongarm_sky130.toml strongarm_rc strongarm_mirror -j 4 --out build/signoff/extract_rc
taskset -c 2-7 .venv/bin/python -m surpa.measure.rc_offset build/extracted/strongarm_rc.spice build/extracted/strongarm_mirror.spice --work build/rc_offset
```

## Trial 86: confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.22 | 0.29 | 4 | 1 |
| tail | 0.47 | 0.15 | 4 | 0 |
| latch_n | 0.51 | 0.15 | 2 | 0 |
| latch_p | 0.43 | 0.15 | 2 | 0 |
| reset | 0.42 | 0.15 | 1 | 0 |
| inverter_n | 0.42 | 0.15 | 1 | 0 |
| inverter_p | 0.84 | 0.15 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 1.152 | 1.148 | at most 1.5 ns | pass |
| offset | 28.83 | 25.01 | at least -40 and at most 40 mV | pass |
| noise | 0.5982 | 0.4752 | at most 1.2 mV | pass |
| energy | 215.2 | 219 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 216 | 216 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 160.4 |
| fom | 291.6 |
| offset_systematic | -0.003288 |
| decision_low_supply | 4 |
| kickback | 66.04 |
| hand_area | 403.6 |
| delay_numpy | 1.148 |
| energy_numpy | 219.7 |

The RC offset check printed:

```
bisecting 4 trip points in build/rc_offset
layout at vicm 0.5 VDD: +0.0995 mV
layout at vicm 0.8 VDD: +0.3924 mV
mirror at vicm 0.5 VDD: -0.1111 mV
mirror at vicm 0.8 VDD: -0.6696 mV
vicm 0.5 VDD: layout +0.099 mV, mirror -0.111 mV, offset -0.006 mV (within +-0.3 mV), handedness +0.105 mV
vicm 0.8 VDD: layout +0.392 mV, mirror -0.670 mV, offset -0.139 mV (within +-0.3 mV), handedness +0.531 mV
rc offset: pass
```

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.22, l_um = 0.29, fingers = 4, dummies = 1 }
tail = { w_um = 0.47, l_um = 0.15, fingers = 4 }
latch_n = { w_um = 0.51, l_um = 0.15, fingers = 2 }
latch_p = { w_um = 0.43, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
```

The runs are in `build/optimise/sky130/confirm_86`, which ran:

```
taskset -c 2-7 make layout
taskset -c 2-7 signoff run signoff/strongarm_sky130.toml --only spec -j 4
taskset -c 2-7 signoff extract signoff/strongarm_sky130.toml strongarm_rc strongarm_mirror -j 4 --out build/signoff/extract_rc
taskset -c 2-7 .venv/bin/python -m surpa.measure.rc_offset build/extracted/strongarm_rc.spice build/extracted/strongarm_mirror.spice --work build/rc_offset
```

## Commands

```
python -m surpa.sizing.search run --kit sky130 --trials 100 --seed 1 --workers 6 --restart
python -m surpa.sizing.search confirm --kit sky130 --jobs 4 --cores 2-7
```

Commit 2cc1385 was read from the project when the confirmation ran. The working tree also held the search's change that records the 0.9 VDD figures on SKY130 without holding them to a target.
