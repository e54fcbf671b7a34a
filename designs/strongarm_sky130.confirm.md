# Confirmation of the area search on SKY130

Trial 81 of the ranking is confirmed. Its layout was built, extracted and run on every binding row of the specification with `signoff` in a copy of the project, and the own RC offset check was run on its layout and mirror image.
The sizes below are not yet in the design file.

## Trial 82: not confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.23 | 0.29 | 4 | 1 |
| tail | 0.44 | 0.15 | 4 | 0 |
| latch_n | 0.49 | 0.19 | 2 | 0 |
| latch_p | 0.42 | 0.15 | 2 | 0 |
| reset | 0.44 | 0.15 | 1 | 0 |
| inverter_n | 0.42 | 0.15 | 1 | 0 |
| inverter_p | 0.84 | 0.15 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 1.143 | 1.142 | at most 1.5 ns | pass |
| offset | 26.74 | 26.28 | at least -40 and at most 40 mV | pass |
| noise | 0.5839 | 0.4406 | at most 1.2 mV | pass |
| energy | 216.7 | 220.6 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 215.5 | 215.5 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 164.7 |
| fom | 299.5 |
| offset_systematic | -0.003288 |
| decision_low_supply | 4 |
| kickback | 66.3 |
| hand_area | 403.6 |
| atten_step | -0.00721 |
| atten_bandwidth | 54.5 |
| atten_area | 2244 |
| delay_numpy | 1.142 |
| energy_numpy | 221.3 |
| atten_decision | 0 |

The RC offset check printed:

```
bisecting 4 trip points in build/rc_offset
layout at vicm 0.5 VDD: +0.0903 mV
layout at vicm 0.8 VDD: +0.1269 mV
mirror at vicm 0.5 VDD: -0.1294 mV
mirror at vicm 0.8 VDD: -0.7520 mV
vicm 0.5 VDD: layout +0.090 mV, mirror -0.129 mV, offset -0.020 mV (within +-0.3 mV), handedness +0.110 mV
vicm 0.8 VDD: layout +0.127 mV, mirror -0.752 mV, offset -0.313 mV (outside +-0.3 mV), handedness +0.439 mV
rc offset: FAIL
```

It was not confirmed because of the following:

- the RC offset check did not pass

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.23, l_um = 0.29, fingers = 4, dummies = 1 }
tail = { w_um = 0.44, l_um = 0.15, fingers = 4 }
latch_n = { w_um = 0.49, l_um = 0.19, fingers = 2 }
latch_p = { w_um = 0.42, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.44, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
```

The runs are in `build/optimise/sky130/confirm_82`, which ran:

```
taskset -c 4-5 make layout
taskset -c 4-5 signoff run signoff/strongarm_sky130.toml --only spec -j 2
taskset -c 4-5 signoff extract signoff/strongarm_sky130.toml strongarm_rc strongarm_mirror -j 2 --out build/signoff/extract_rc
taskset -c 4-5 .venv/bin/python -m surpa.measure.rc_offset build/extracted/strongarm_rc.spice build/extracted/strongarm_mirror.spice --work build/rc_offset
```

## Trial 77: not confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.22 | 0.27 | 4 | 1 |
| tail | 0.45 | 0.15 | 4 | 0 |
| latch_n | 0.49 | 0.18 | 2 | 0 |
| latch_p | 0.43 | 0.15 | 2 | 0 |
| reset | 0.45 | 0.15 | 1 | 0 |
| inverter_n | 0.42 | 0.15 | 1 | 0 |
| inverter_p | 0.84 | 0.15 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 1.18 | 1.158 | at most 1.5 ns | pass |
| offset | 27.67 | -21.01 | at least -40 and at most 40 mV | pass |
| noise | 0.5805 | 0.4577 | at most 1.2 mV | pass |
| energy | 215.2 | 219 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 215.6 | 215.6 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 163.4 |
| fom | 297.2 |
| offset_systematic | -0.003288 |
| decision_low_supply | 4 |
| kickback | 62.81 |
| hand_area | 403.6 |
| atten_step | -0.00721 |
| atten_bandwidth | 54.5 |
| atten_area | 2244 |
| delay_numpy | 1.158 |
| energy_numpy | 219.7 |
| atten_decision | 0 |

The RC offset check printed:

```
bisecting 4 trip points in build/rc_offset
layout at vicm 0.5 VDD: +0.0903 mV
layout at vicm 0.8 VDD: +0.1269 mV
mirror at vicm 0.5 VDD: -0.1386 mV
mirror at vicm 0.8 VDD: -0.7703 mV
vicm 0.5 VDD: layout +0.090 mV, mirror -0.139 mV, offset -0.024 mV (within +-0.3 mV), handedness +0.114 mV
vicm 0.8 VDD: layout +0.127 mV, mirror -0.770 mV, offset -0.322 mV (outside +-0.3 mV), handedness +0.449 mV
rc offset: FAIL
```

It was not confirmed because of the following:

- the RC offset check did not pass

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.22, l_um = 0.27, fingers = 4, dummies = 1 }
tail = { w_um = 0.45, l_um = 0.15, fingers = 4 }
latch_n = { w_um = 0.49, l_um = 0.18, fingers = 2 }
latch_p = { w_um = 0.43, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.45, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
```

The runs are in `build/optimise/sky130/confirm_77`, which ran:

```
taskset -c 4-5 make layout
taskset -c 4-5 signoff run signoff/strongarm_sky130.toml --only spec -j 2
taskset -c 4-5 signoff extract signoff/strongarm_sky130.toml strongarm_rc strongarm_mirror -j 2 --out build/signoff/extract_rc
taskset -c 4-5 .venv/bin/python -m surpa.measure.rc_offset build/extracted/strongarm_rc.spice build/extracted/strongarm_mirror.spice --work build/rc_offset
```

## Trial 81: confirmed

| Device | W per finger (um) | L (um) | Fingers | Dummies |
| --- | --- | --- | --- | --- |
| input | 1.03 | 0.29 | 4 | 1 |
| tail | 0.52 | 0.15 | 4 | 0 |
| latch_n | 0.54 | 0.15 | 2 | 0 |
| latch_p | 0.53 | 0.15 | 2 | 0 |
| reset | 0.43 | 0.15 | 1 | 0 |
| inverter_n | 0.42 | 0.15 | 1 | 0 |
| inverter_p | 0.84 | 0.15 | 1 | 0 |

The search's figures are its estimates at its own corners; the figures after extraction are the worst over the specification's corners and samples.

| Row | Search | After extraction | Limit | Status |
| --- | --- | --- | --- | --- |
| delay | 1.194 | 1.191 | at most 1.5 ns | pass |
| offset | 31.78 | -37.78 | at least -40 and at most 40 mV | pass |
| noise | 0.6411 | 0.4743 | at most 1.2 mV | pass |
| energy | 214.9 | 217.8 | at most 250 fJ | pass |
| decision | 0 | 0 | at most 0 | pass |
| area | 215.9 | 215.9 | at most 400 um2 | pass |

The stretch rows, which gate nothing, read as follows (worst over their corners).

| Stretch row | Figure |
| --- | --- |
| edp | 165 |
| fom | 300 |
| offset_systematic | -0.003288 |
| decision_low_supply | 4 |
| kickback | 57.63 |
| hand_area | 403.6 |
| atten_step | -0.00721 |
| atten_bandwidth | 54.5 |
| atten_area | 2244 |
| delay_numpy | 1.191 |
| energy_numpy | 218.5 |
| atten_decision | 0 |

The RC offset check printed:

```
bisecting 4 trip points in build/rc_offset
layout at vicm 0.5 VDD: +0.0628 mV
layout at vicm 0.8 VDD: +0.3283 mV
mirror at vicm 0.5 VDD: -0.0470 mV
mirror at vicm 0.8 VDD: -0.2301 mV
vicm 0.5 VDD: layout +0.063 mV, mirror -0.047 mV, offset +0.008 mV (within +-0.3 mV), handedness +0.055 mV
vicm 0.8 VDD: layout +0.328 mV, mirror -0.230 mV, offset +0.049 mV (within +-0.3 mV), handedness +0.279 mV
rc offset: pass
```

The design file's table for these sizes is:

```toml
[strongarm]
input = { w_um = 1.03, l_um = 0.29, fingers = 4, dummies = 1 }
tail = { w_um = 0.52, l_um = 0.15, fingers = 4 }
latch_n = { w_um = 0.54, l_um = 0.15, fingers = 2 }
latch_p = { w_um = 0.53, l_um = 0.15, fingers = 2 }
reset = { w_um = 0.43, l_um = 0.15, fingers = 1 }
inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }
inverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }
```

The runs are in `build/optimise/sky130/confirm_81`, which ran:

```
taskset -c 4-5 make layout
taskset -c 4-5 signoff run signoff/strongarm_sky130.toml --only spec -j 2
taskset -c 4-5 signoff extract signoff/strongarm_sky130.toml strongarm_rc strongarm_mirror -j 2 --out build/signoff/extract_rc
taskset -c 4-5 .venv/bin/python -m surpa.measure.rc_offset build/extracted/strongarm_rc.spice build/extracted/strongarm_mirror.spice --work build/rc_offset
```

## Commands

```
python -m surpa.sizing.search run --kit sky130 --trials 100 --seed 1 --workers 6 --restart
python -m surpa.sizing.search confirm --kit sky130 --jobs 2 --cores 4-5
```

Commit 3cb102e was read from the project when the confirmation started.
