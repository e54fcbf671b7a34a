# SURPA

SURPA is a Python library of layout primitives for SKY130 and IHP SG13G2, and of the analog blocks built from them for SAR ADC front ends. The first block is a StrongARM latch comparator with output inverters. Every layout and netlist is generated from source, and the blocks are signed off over corners after extraction.

## What you need

SURPA runs on a Linux machine with these tools on the PATH:

| Tool | Used for |
| --- | --- |
| Python 3.11 with `venv` | the generators, own checks and tests |
| KLayout, Magic, Netgen | DRC, extraction and LVS, run by `signoff` |
| ngspice | every bench |
| `signoff` | the project's sign-off command |
| the SKY130 PDK under `$PDK_ROOT` | device models, rule decks |

`signoff` is a tool the project needs and does not ship. It runs the kit's DRC, LVS and extraction and the project's benches, and holds every figure against the locked specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

## Building and testing

On a fresh machine two commands do all the set-up:

```
make          # builds every layout and netlist from source
make test     # runs the unit tests, the own checks and signoff run on every configuration
```

Each of them creates the virtual environment `.venv` from `pyproject.toml` when it is missing or older than that file, and installs the Python packages from the registry into it. Nothing else needs to run first, and you do not need to activate the environment, because the Makefile puts `.venv/bin` ahead on the PATH of every command it runs.

`make` writes `build/sky130/gds/strongarm.gds` and `build/sky130/spice/strongarm.spice` from `designs/strongarm_sky130.toml`. The layout and the schematic share only the design file, so a fault planted in either is seen by LVS. The build also writes `strongarm_rc`, the same layout flattened, and `strongarm_mirror`, that layout mirrored about its axis with its labels, each with its own schematic, for the RC offset check below.

`make test` runs, in this order:

1. `pytest` over `tests/`.
2. The layout build.
3. `make checks`, the own checks on the extracted netlists:
   - `signoff extract` writes the netlists of `strongarm` (capacitance only) and of `strongarm_rc` and `strongarm_mirror` (with wire resistance).
   - `python -m surpa.measure.symmetry` holds the capacitance of p against q and of xp against xq within 5 aF.
   - `python -m surpa.measure.rc_offset` runs the RC offset check.
   - `pytest -m extracted tests/test_timestep.py` runs every bench at its own time step and at 2 ps on the extracted netlists at tt, and holds the figures together.
4. `make signoff`: `signoff run` on every configuration in `signoff/`, each followed by `python -m surpa.checks.area`, which compares the gdstk and KLayout bounding boxes with the area that `signoff` reports.

The target fails when any step fails. `.ci/run` installs `python3-venv` with apt-get where the interpreter lacks it, creates `$HOME/.xschem`, calls `make test` and prints `signoff/pending` last.

While you work on one bench, run it alone, on the schematic or on the extracted netlist. Activate the environment first (`. .venv/bin/activate`), because the benches' post scripts need its packages:

```
signoff sim signoff/strongarm_sky130.toml delay --corner ss_cold
signoff sim signoff/strongarm_sky130.toml energy --corner tt --schematic
```

## The comparator

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | differential input, common mode 0.5 to 0.8 VDD |
| clk | in | high evaluates, low resets |
| outp, outn | out | buffered decision; outp rises when inp > inn |
| vdd, vss | supply | 1.8 V on SKY130 |

The layout is two mirror halves about a vertical axis. The clocked tail sits at the bottom, above it the input pair in its own p+ guard ring, then the nMOS latch with the output inverters' nMOS at the ends, and at the top, in an n-well under an n+ tap strip, the pMOS latch, the reset switches and the inverters' pMOS. One p+ ring closes the block. The clock runs up the axis on Metal3, and p and q run on Metal3 trunks at the sides.

A mirror pair of nets that must cross the axis (the input pair's drains p and q, and each latch's xp and xq) runs on a near and a far Metal2 track that swap at two crossovers placed as mirror images, one bridged on Metal3 by each net. Grounded Metal2 shields run on both sides of every such pair of tracks, so that no other net sees the two nets in their two roles. Every drain strap and gate stack reaches the far track, so both nets carry equal metal.

Every distance that the block and primitive code draw with comes from the kit module (`surpa/kit/sky130.py`), named after its design rule or after the quantity derived from the rules, so that a port to another kit changes `surpa/kit/` alone. `tests/test_kit_distances.py` fails on any number in `surpa/blocks/` and `surpa/primitives/` other than 0 and 1, doubling and halving, parity, finger counts and grid rounding.

### Wire resistance

Sign-off simulates the netlist that Magic extracts with capacitance only (`parasitics = "c"`), because Magic's RC extraction is handed. Extracted with wire resistance, the layout's trip point with no mismatch at tt reads +0.279 mV at Vicm 0.5 VDD and +2.568 mV at 0.8 VDD. Its mirror image about the axis, which is the same circuit, reads -0.270 and -2.486 mV. The offset follows the side of the layout, so only half the sum (+0.005 and +0.041 mV) comes from the drawing, and half the difference (0.275 and 2.527 mV) is the extractor's. An exact mirror layout can't cancel a handed extractor. With `parasitics = "rc"` on `strongarm`, the decision row fails in 16 of its 28 runs, at 0.7 and 0.8 VDD at every corner and at 0.6 VDD at sf and ff_hot, and the spec group takes 40 s against 9 s with capacitance only. The trip points come from `python -m surpa.measure.rc_offset ... --time-step 2p`, and the decision runs from `signoff run --only spec` on a copy of commit 7039c1b with that one line added.

Wire resistance is therefore checked by an own measurement of the figure itself. `make checks` extracts `strongarm_rc` and `strongarm_mirror` with resistance, bisects the trip point of each with no mismatch at Vicm 0.5 and 0.8 VDD at tt (four ngspice runs in parallel, one thread each, `benches/trip.sp`), and requires half the sum to lie within ±0.3 mV, the bound of the stretch row offset_systematic. Half the difference is printed as the extractor's handedness, with no limit. A comparison of the mirror nets' resistances can't stand in for this check, because the offset comes from where the extractor hangs capacitance along the resistor network.

| Vicm | Layout | Mirror image | Offset (half the sum) | Handedness (half the difference) |
| --- | --- | --- | --- | --- |
| 0.5 VDD | +0.279 mV | -0.270 mV | +0.005 mV | +0.275 mV |
| 0.8 VDD | +2.568 mV | -2.486 mV | +0.041 mV | +2.527 mV |

The table is the output of `make checks` at commit 7039c1b, at the bench's 10 ps step, which gave the same trip points as the 2 ps runs above.

## Sizes and figures

The sizes are in `designs/strongarm_sky130.toml`. They were chosen by hand on the schematic with `signoff sim ... --schematic`, then adjusted after extraction, where the wiring nearly doubles the energy, to leave energy a margin.

| Row | Limit | Figure after extraction | Where |
| --- | --- | --- | --- |
| delay at ±1 mV | 1.5 ns | 1.037 ns | worst corner, ss_cold |
| energy per decision | 250 fJ | 227.7 fJ | tt |
| wrong decisions at ±1 mV, vicm 0.5 to 0.8 VDD | 0 | 0 | every corner |
| area with guard rings | 400 um2 | 220.2 um2 | layout |
| p against q, xp against xq | 5 aF | 0.4 aF, 1.9 aF | extracted netlist |
| RC offset, half the sum over the layout and its mirror image | ±0.3 mV | +0.005 mV, +0.041 mV | Vicm 0.5 and 0.8 VDD, tt |

The figures come from `make test` at commit 7039c1b (`signoff run signoff/strongarm_sky130.toml` and `make checks`). The layout is the same to the nm as at commit 9eff0bb, and the delay and energy benches now run at the time steps in the next section. The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Benches

Benches are plain ngspice decks in `benches/`, shared by every kit. They take the supply from `{vdd}` and print figures as `name = number`.

| Bench | Figures | Method | Largest time step |
| --- | --- | --- | --- |
| delay | td_ns, loser_peak | clock rising 50% of the second cycle to the winner's last rising 50% crossing in that evaluation | 10 ps |
| energy | e_fj, edp_fj_ns, pdp_fj | supply energy plus VDD times the clock charge over each high phase, over 8 decisions at alternating ±1 mV, divided by 8 | 20 ps |
| vicm | wrong, loser_peak, winner_peak | four decisions at ±1 mV, each after a full decision of the other sign; a decision is wrong when the loser passes 0.2 VDD or the winner stays under 0.8 VDD | 10 ps |
| trip | vos_mv | trip point by bisection on Vid within ±150 mV to 0.01 mV, each step a fresh transient of two cycles inside one deck; used by the RC offset check | 10 ps |

The largest time step is the deck parameter `tstep`. For each bench it is the coarsest of 5, 10, 20 and 50 ps at which every figure stays within 1% of a 2 ps run (0.05 mV for a trip point, and the same count of wrong decisions), on the extracted netlist at tt. `python -m surpa.measure.timestep` runs that ladder, and `make checks` runs each bench at its own step against 2 ps. At commit 7039c1b the next coarser step missed as follows.

| Bench | Next coarser step | Worst figure there |
| --- | --- | --- |
| delay | 20 ps | loser_peak 1.39% low |
| energy | 50 ps | edp_fj_ns and pdp_fj 3.32% low |
| vicm | 20 ps | loser_peak 4.3% low at 0.8 VDD |
| trip | 20 ps | 0.385 mV high, with wire resistance at 0.8 VDD |

An ideal clock source takes back on its falling edge what it gave on the rising edge, so the energy bench counts the charge the source delivers while the clock is high, as a driver's pull-up would. After every delay and energy run, `python3 -m surpa.measure.waveform` recomputes the figures in numpy from the run's raw file. Two stretch rows record those figures, and two goals hold them within 1% of the `.meas` figures.

## CI time

The whole `.ci/run` was timed on a clean clone with an empty HOME, with `/usr/bin/time`, including the creation of the virtual environment and the installation of the Python packages. The budget is 60 minutes on two cores.

| Machine | Wall time | Commit |
| --- | --- | --- |
| 8 cores | 1 min 32 s | 6459f0e |
| 2 cores (`taskset -c 0,1`) | 2 min 17 s | 6459f0e |
| 8 cores | 3 min 3 s | 7039c1b |
| 2 cores (`taskset -c 0,1`) | 6 min 3 s | 7039c1b |

At commit 7039c1b the time-step tests take the largest share on two cores (3 min 24 s), because their 2 ps reference runs include three trip-point bisections, two of them with wire resistance.
