# SURPA

SURPA is a Python library of layout primitives for SKY130 and IHP SG13G2, and of the analog blocks built from them for SAR ADC front ends. The first block is a StrongARM latch comparator with output inverters. Every layout and netlist is generated from source, and the blocks are signed off over corners after extraction.

## What you need

SURPA runs on a Linux machine with these tools on the PATH:

| Tool | Used for |
| --- | --- |
| Python 3.11 with `venv` | the generators, own checks and tests |
| KLayout, Magic, Netgen | DRC, extraction and LVS, run by `signoff` |
| ngspice | every bench |
| xschem, Icarus Verilog, OpenROAD | the tests of the symbols, the Verilog model and the LEF |
| `signoff` | the project's sign-off command |
| the SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT` | device models, rule decks, and on SG13G2 the SG13_dev PCells |

`signoff` is a tool the project needs and does not ship. It runs the kit's DRC, LVS and extraction and the project's benches, and holds every figure against the locked specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

## Building and testing

On a fresh machine two commands do all the set-up:

```
make          # builds every layout and netlist from source
make test     # runs the unit tests, the own checks and signoff run on every configuration
```

Each of them creates the virtual environment `.venv` from `pyproject.toml` when it is missing or older than that file, and installs the Python packages from the registry into it. Nothing else needs to run first, and you do not need to activate the environment, because the Makefile puts `.venv/bin` ahead on the PATH of every command it runs.

`make` builds both kits. For SKY130 it writes `build/sky130/gds/strongarm.gds` and `build/sky130/spice/strongarm.spice` from `designs/strongarm_sky130.toml`, and for SG13G2 the same under `build/sg13g2/` from `designs/strongarm_sg13g2.toml`. The layout and the schematic share only the design file, so a fault planted in either is seen by LVS. The build also writes `strongarm_rc`, the same layout flattened, and `strongarm_mirror`, that layout mirrored about its axis with its labels, each with its own schematic, for the RC offset check below. From `designs/primitives_<kit>.toml` it writes the reference instance of every primitive (see Primitives).

`make test` runs, in this order:

1. `pytest` over `tests/`.
2. The layout build.
3. `make checks`, the own checks on the layouts and the extracted netlists:
   - `python -m surpa.checks.rings` requires a guard ring of its own around every pair of the comparator and of the two pair primitives, on both kits.
   - `python -m surpa.checks.ihp_rules` checks every SG13G2 layout for the latch-up rule LU.b (every N+ area in PWell within 20 um of a substrate tie) and for the wide-metal spacing rules of the SG13G2 layout rules.
   - `signoff extract` writes the netlists of `strongarm` (capacitance only), of `strongarm_rc`, `strongarm_mirror` and `attenuator` (with wire resistance) and of the two pair primitives on SKY130, and Magic's netlist of `strongarm` on SG13G2 (to `build/extracted/sg13g2/`), which the symmetry check reads.
   - `python -m surpa.measure.symmetry` holds the capacitance of p against q and of xp against xq within 5 aF on both kits, and that of the pair primitives' drains (and of the common-centroid pair's gates) as well.
   - `python -m surpa.measure.rc_offset` runs the RC offset check.
   - `python -m surpa.measure.reduction` simulates the own SG13G2 extraction of the comparator and of the attenuator twice, on the whole wire network and on the reduced one that sign-off reads, and holds the reduced figures within 0.5% of the whole network's (0.02 mV for a trip point). It runs the delay at +1 and -1 mV, the trip point with no mismatch at Vicm 0.5 and 0.8 VDD, the attenuator's step with the least bandwidth, and the kit's `.noise` density at the noise bench's held bias (see SG13G2).
   - `python -m surpa.measure.standin` runs the resistor array's row resarray_ratio at every corner on the own netlist that `signoff` refuses (see SG13G2).
   - `pytest -m extracted` on five test files runs a cheap case of every bench at its own time step (points a decade for atten) and at the ladder's reference on the extracted netlists at tt and holds the figures together (`tests/test_timestep.py`), runs the stand-in on the resistor array's schematic against `signoff sim` (`tests/test_standin.py`), compares the own SG13G2 extraction of the comparator and of its mirror image (`tests/test_extract.py`), holds the noise bench's sampled reset noise on node p to kT/C (`tests/test_noise.py`), and holds the mismatch fit's offset estimate to 40 Monte Carlo trip points of a small comparator on each kit (`tests/test_mismatch.py`).
4. `make signoff`: `signoff run` on every configuration in `signoff/`, then `python -m surpa.checks.area`, which compares each comparator's gdstk and KLayout bounding boxes with the area that `signoff` reports.

The target fails when any step fails. `make views` and `make datasheet` are not part of `make test` (see Views). `.ci/run` checks that every tool it uses is on the PATH, installs `python3-venv` with apt-get where the interpreter lacks it, creates `$HOME/.xschem`, calls `make test` and prints `signoff/pending` last.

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
| vdd, vss | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |

Every figure of the comparator holds with each input driven directly by a voltage source and 10 fF on each output, as in the benches, or with the attenuator ahead of it. A resistance in series with the inputs turns the clock's kick on the input nets into an offset, because the two input nets couple unequally to the tail node. On SKY130, with 1 kOhm in series with each input, decisions at ±1 mV fail at Vicm of 0.75 VDD and above at ff_hot and sf, and at 0.8 VDD at ff_cold.

The layout is two mirror halves about a vertical axis. The clocked tail sits at the bottom, above it the input pair in its own p+ guard ring, then the nMOS latch with the output inverters' nMOS at the ends, and at the top, in an n-well under an n+ tap strip, the pMOS latch, the reset switches and the inverters' pMOS. One p+ ring closes the block. The clock runs up the axis on Metal3, and p and q run on Metal3 trunks at the sides.

A mirror pair of nets that must cross the axis (the input pair's drains p and q, and each latch's xp and xq) runs on a near and a far Metal2 track that swap at two crossovers placed as mirror images, one bridged on Metal3 by each net. Grounded Metal2 shields run on both sides of every such pair of tracks, so that no other net sees the two nets in their two roles. Every drain strap and gate stack reaches the far track, so both nets carry equal metal.

Every distance that the block and primitive code draw with comes from the kit module (`surpa/kit/sky130.py`), named after its design rule or after the quantity derived from the rules, so that a port to another kit changes `surpa/kit/` alone. `tests/test_kit_distances.py` fails on any number in `surpa/blocks/` and `surpa/primitives/` other than 0 and 1, doubling and halving, parity, finger counts and grid rounding.

### Wire resistance

Sign-off simulates the netlist that Magic extracts with capacitance only (`parasitics = "c"`), because Magic's RC extraction is handed. Extracted with wire resistance, the layout's trip point with no mismatch at tt reads +0.279 mV at Vicm 0.5 VDD and +2.568 mV at 0.8 VDD. Its mirror image about the axis, which is the same circuit, reads -0.270 and -2.486 mV. The offset follows the side of the layout, so only half the sum (+0.005 and +0.041 mV) comes from the drawing, and half the difference (0.275 and 2.527 mV) is the extractor's. An exact mirror layout can't cancel a handed extractor. With `parasitics = "rc"` on `strongarm`, the decision row fails in 16 of its 28 runs, at 0.7 and 0.8 VDD at every corner and at 0.6 VDD at sf and ff_hot, and the spec group takes 40 s against 9 s with capacitance only. The trip points come from `python -m surpa.measure.rc_offset ... --time-step 2p`, and the decision runs from `signoff run --only spec` on a copy of commit 7039c1b with that one line added.

Those figures are of the hand sizing before the area search (220.2 um2). With the search's trial 86, `python -m surpa.measure.rc_offset` in `make checks` at commit df17822 reads +0.099 and +0.392 mV on the layout and -0.111 and -0.670 mV on its mirror image.

Wire resistance is therefore checked by an own measurement of the figure itself. `make checks` extracts `strongarm_rc` and `strongarm_mirror` with resistance, bisects the trip point of each with no mismatch at Vicm 0.5 and 0.8 VDD at tt (four ngspice runs in parallel, one thread each, `benches/offset.sp` at 0.01 mV), and requires half the sum to lie within ±0.3 mV, the bound of the stretch row offset_systematic. Half the difference is printed as the extractor's handedness, with no limit. A comparison of the mirror nets' resistances can't stand in for this check, because the offset comes from where the extractor hangs capacitance along the resistor network.

| Vicm | Layout | Mirror image | Offset (half the sum) | Handedness (half the difference) |
| --- | --- | --- | --- | --- |
| 0.5 VDD | +0.279 mV | -0.270 mV | +0.005 mV | +0.275 mV |
| 0.8 VDD | +2.568 mV | -2.486 mV | +0.041 mV | +2.527 mV |

The table is the output of `make checks` at commit 7039c1b, at the bench's 10 ps step, which gave the same trip points as the 2 ps runs above.

## Sizes and figures

The sizes are in `designs/strongarm_sky130.toml`, from the area search (see Sizing).

| Row | Limit | Figure after extraction | Where |
| --- | --- | --- | --- |
| delay at ±1 mV | 1.5 ns | 1.148 ns | worst corner, ss_cold |
| energy per decision | 250 fJ | 219.0 fJ | tt |
| wrong decisions at ±1 mV, vicm 0.5 to 0.8 VDD | 0 | 0 | every corner |
| area with guard rings | 400 um2 | 216.0 um2 (hand baseline 403.6 um2) | layout |
| p against q, xp against xq | 5 aF | 0.35 aF, 1.93 aF | extracted netlist |
| RC offset, half the sum over the layout and its mirror image | ±0.3 mV | -0.006 mV, -0.139 mV | Vicm 0.5 and 0.8 VDD, tt |

The figures come from `signoff run signoff/strongarm_sky130.toml --only spec` at commit df17822, and the mirror nets' capacitance and the RC offset from the `signoff extract`, `python -m surpa.measure.symmetry` and `python -m surpa.measure.rc_offset` lines of `make checks` at the same commit. The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Sizing

Each design file holds two sizings of the comparator. `[strongarm]` is the signed-off cell, and `[strongarm_hand]` is the hand baseline, built as the cell `strongarm_hand` in both comparator configurations so that its area prints in the stretch row hand_area.

| Step | Command | Writes |
| --- | --- | --- |
| device constants of the delay model | `python -m surpa.sizing.model --kit KIT --fit` | `designs/model_<kit>.toml` |
| mismatch fit | `python -m surpa.sizing.mismatch --kit KIT --fit` | `designs/mismatch_<kit>.toml` |
| hand baseline | `python -m surpa.sizing.hand --kit KIT` | `[strongarm_hand]` in `designs/strongarm_<kit>.toml` |
| area search and its confirmation | `make optimise KIT=sky130` | `build/optimise/<kit>/ranking.toml`, `designs/strongarm_<kit>.confirm.md` |

The delay model is the constant-gm, velocity-saturation device of the reference thesis (section 4.5.1, equations 4.23 and 4.24), with the pre-amplification time and gain of section 4.2.2 and the regeneration time from the latch's gm. Its constants are fitted at every corner from single-device ngspice runs at six lengths. On the schematic at Vid = 1 mV its delay is 0.89 times the transient's at tt on SKY130 and 0.90 times on SG13G2, and `tests/test_model.py` holds it within 25% (`pytest -s tests/test_model.py -k delay_agrees_with_the_bench` at commit df17822). The mismatch fit samples single-finger devices over a W by L grid that spans the search's bounds, and the comparator's offset estimate refers the latch and reset devices to the input through the pre-amplification gain, which errs on the high side.

The hand baseline starts from the least sizes, with the input pair at twice the least length, and widens the device that the worst missed search target calls for until the model meets every target. The search draws widths, lengths and finger counts with Optuna's TPE sampler (seed 1, 100 trials), starting from the design file's own sizes. Each trial builds the layout for its bounding-box area, estimates offset and noise, and then runs ngspice on the schematic with the wiring capacitance of the extracted layout. It runs delay and decisions at ss_cold at nominal supply and at 0.9 VDD (decisions with 30 aF more on p), and energy at tt. The targets are tighter than the specification: offset 32 mV, noise 1.05 mV, delay 1.2 ns (1.5 ns at 0.9 VDD), energy 220 fJ and no wrong decision. On SKY130 the delay and the decisions at 0.9 VDD are recorded but held to no target, for the reason given below. The best trials are then laid out, extracted and signed off in a copy of the project, with the 40-sample offset row, and on SKY130 the own RC offset check, until one meets every binding row.

The study lives in `build/optimise/<kit>/study.db`. To share one study among several machines, give each machine the same PostgreSQL database and study name and its own seed, with one worker each:

```
python -m surpa.sizing.search run --kit sg13g2 --trials 200 --seed 2 --workers 1 \
    --storage postgresql://surpa@dbhost/surpa --study-name strongarm_sg13g2
```

| Kit | Feasible trials of 100 | Design's sizing | Confirmed by the rerun | Hand baseline |
| --- | --- | --- | --- | --- |
| SG13G2 | 53 | 235.2 um2 (trial 0) | trial 0 | 254.9 um2 |
| SKY130 | 23 | 216.0 um2 (trial 0) | trial 81, 215.9 um2 | 403.6 um2 |

The search's first trial is the design file's own sizes, so each run draws other trials than the run that found those sizes. The sizes come from earlier runs of the same commands (trial 72 on SG13G2 and trial 86 on SKY130). Both searches were run again at commit 3cb102e, and their confirmations at 3cb102e (SKY130) and 754f980 (SG13G2), which adds only the record's line on whether the design file holds the confirmed sizes. `designs/strongarm_<kit>.confirm.md` is the output of each confirmation, with its commands and runs. A confirmation runs the spec group of `signoff run` (`--only spec`) on each trial's extracted layout, and on SKY130 the own RC offset check as well.

On SG13G2 the design's sizes rank first and are confirmed at the first try. On SKY130 they rank fourth. The confirmation tried trials 82 and 77, which met every binding row but read -0.313 and -0.322 mV in the RC offset check at 0.8 VDD, and confirmed trial 81 (215.9 um2), whose offset row reads -37.78 mV against the ±40 mV limit. The design keeps its own sizes, whose offset row reads 25.0 mV for 0.1 um2 more (see Figures).

On SKY130 the low-supply targets can't be met together with the energy target, so the SKY130 search holds the binding targets alone and prints the 0.9 VDD figures beside them (`HELD_APART` in `surpa/sizing/search.py`). Energy is a binding row and the 0.9 VDD rows are stretch rows. At 1.62 V and ss_cold the signed-off comparator does not decide within the half clock period, and `signoff/pending` lists the two stretch rows with their figures and the three attempts behind them.

### Benchmark

`python -m surpa.sizing.search benchmark --kit KIT` runs the TPE search and Optuna's random sampler with the same trial count on the same seeds, neither starting from the design file, and writes the ratio of their least feasible areas to `doc/search_benchmark_<kit>.md`. On SG13G2, with 50 trials a sampler, TPE's least area is 0.902 of the random sampler's (the geometric mean over seeds 1 to 3).

On SKY130, with 30 trials a sampler and the 0.9 VDD figures held to no target, neither sampler found a feasible trial on any of the three seeds without the start from the design file, so no ratio is defined. TPE's nearest trial missed its targets by less than the random sampler's on seeds 1 and 3, and by more on seed 2. `doc/search_benchmark_sky130_all_targets.md` records the earlier run with every target held, in which neither sampler found a feasible trial either.

## Primitives

Every primitive is a function of the kit and its parameters that returns the layout cell, the SPICE subcircuit and the ports. Each has a reference instance, drawn from `designs/primitives_sky130.toml` and signed off on its own in `signoff/primitives_sky130.toml`. An nMOS reference sits in a p+ guard ring, which is its body port. The subcircuits come from templates in `surpa/templates/`, one instance a finger, and share only the parameters with the layout.

| Primitive | Reference cell | Ports | Reference size | Area |
| --- | --- | --- | --- | --- |
| interdigitated pair | `interdigitated_pair` | da db ga gb s b | nMOS, W 1.0 um, L 0.3 um, 4 fingers a device in one row ABAB, a dummy at each end | 50.4 um2 |
| common-centroid pair | `common_centroid_pair` | da db ga gb s b | nMOS, W 0.5 um, L 0.3 um, 8 fingers a device in two rows ABBA over BAAB by two-finger units, a dummy at each row end | 60.2 um2 |
| cross-coupled pair | `cross_coupled_pair` | da db s b | nMOS, W 0.55 um, L 0.15 um, 2 fingers a device | 24.9 um2 |
| mirror | `current_mirror` | din dout s b | nMOS 1:1, W 1.0 um, L 1.0 um, 4 fingers a side in one row ABBA, a dummy at each end | 70.9 um2 |
| transmission gate | `transmission_gate` | a b en enb vdd vss | nMOS W 1.0 um and pMOS W 2.0 um side by side, L 0.15 um | 20.9 um2 |
| resistor array | `resistor_array` | t0 to t8, b | 8 units of res_high_po, W 0.35 um, L 2.0 um, in series with a tap between units, a dummy unit at each end | 85.6 um2 |
| guard ring | `guard_ring` | ring d g s | p+ ring around a 2 um by 2 um box that holds one nMOS (W 0.42 um, L 0.15 um) | 9.4 um2 |

The guard ring's reference holds one transistor because `signoff`'s LVS refuses a schematic with no device. The transistor's body is the ring, so LVS also shows that the ring ties the substrate inside it.

The resistor is `sky130_fd_pr__res_high_po` drawn by SURPA: a straight poly body under the p+ and poly-resistor implants with the kit's contact slots at both ends. Magic extracts it as `sky130_fd_pr__res_high_po_0p35` (or the model of the other modelled widths, 0.69, 1.41, 2.85 and 5.73 um) with the length of the resistor marker as `l`, and the template names the same. The generator refuses any other width. Neither the kit's KLayout deck nor Magic checks the 0.48 um spacing between resistor bodies (poly.9), so the kit module alone holds it. Every unit of the array, the dummies included, carries the same heads, contacts and Metal1, and the same Metal2 links mirrored on alternate units, and the array is extracted with wire resistance so that the resarray bench sees any difference in the wiring.

The common-centroid pair takes the same place between its rows for A and B only when the finger count is a multiple of 8. At other counts the drain straps of A are the outer ones and carry more fringe capacitance than those of B. The reference therefore has 8 fingers a device, where `make checks` reads no difference on the drains and on the gates.

### Guard rings

`python -m surpa.checks.rings GDS CELL` takes every instance of a cell whose name ends in `_pair` as a pair. The pair generators name their cells so, and the comparator's latch cells are not pairs. A closed ring is a merged tap polygon with a hole. The innermost closed ring around a pair is the smallest hole that holds all of the pair's diffusion, and it must hold no other diffusion. Therefore the comparator's outer ring never stands in for the input pair's own ring. The check exits 0 when every pair passes, 1 when a pair fails and 2 when the GDS, the cell, a layer or any pair is missing. `make checks` runs it on the comparator and on the two pair primitives, and the fault `guard_ring_deleted` of `signoff/strongarm_sky130.toml` leaves the input pair's ring out and expects the check to fail.

### Figures

| Row | Limit | Figure after extraction | Where |
| --- | --- | --- | --- |
| mirror ratio error at 10 uA | ±2% | below 1e-10% | every corner |
| worst resistor unit against the mean | ±0.5% | -9.5e-7% | worst corner, ff_cold |
| transmission-gate on-resistance, worst over 0 to VDD (stretch) | none | 12.4 kOhm at tt, 156.9 kOhm at ss_cold, 3.87 kOhm at ff_hot | near mid-supply |
| pair offset sigma over 40 mismatch samples (stretch) | none | 8.23 mV | tt |

The mirror and resistor rows run with no mismatch. With the output held at the diode's voltage, the mirror's two sides differ only by their extracted wiring capacitance, which does not change a DC current, and the resistor units differ only by their wiring. So the two figures show that the drawing adds no error, not what silicon will give. The reference transmission gate is weak at mid-supply, where both devices are near threshold, and the attenuator will size its own gates.

The areas and figures come from `signoff run signoff/primitives_sky130.toml` (SIGNOFF PASS) in `.ci/run` at commit f001b3c, and the capacitance figures of the common-centroid pair from `make checks` in the same run.

## SG13G2

The same generators draw SG13G2 through the kit module `surpa/kit/sg13g2.py`. It puts the kit's `libs.tech/klayout/python` and `pycell4klayout-api/source/python` on the Python path and imports `sg13g2_pycell_lib`, which registers the PCell library SG13_dev (setting `KLAYOUT_PATH` alone registers nothing). Every transistor is an instance of the SG13_dev `nmos` or `pmos` PCell (sg13_lv_nmos, sg13_lv_pmos), called with string parameters such as `'2u'` in a layout whose technology is `sg13g2`, and every resistor is an `rppd` PCell with no bends. The generators' own contacts and wiring are drawn over the PCells.

The generators name layers by their SKY130 roles, and the SG13G2 module maps each role one level up its metal stack.

| Role | SG13G2 layer |
| --- | --- |
| diff, tap | Activ |
| poly | GatPoly |
| licon | Cont |
| li, mcon | Metal1, Via1 |
| met1, via1 | Metal2, Via2 |
| met2, via2 | Metal3, Via3 |
| met3 | Metal4 |
| nwell, psdm | NWell, pSD |
| nsdm, npc | nothing (n+ is Activ outside pSD) |

Port pins are drawn on datatype 2 and their labels on datatype 25 of each metal. The module refuses a finger under 0.3 um, where the PCell widens the diffusion at the contacts and, off the 10 nm grid, draws no contacts at all, and it refuses any size off the 10 nm grid. `signoff` loads the kit's OSDI models and corner libraries itself, so the SG13G2 configurations have no `[spice]` table. Sign-off on SG13G2 simulates the netlists of SURPA's own extractor, which adds every wire's resistance and capacitance from the kit's layer stack and has no handedness (see `doc/extraction_sg13g2.md`). `signoff` refuses the resistor array's own netlist, for the reason given there, so `signoff/pending` lists the refusal and `make checks` runs the array's row on the own netlist in its place.

The extractor cuts every wire into pieces of at most 1 um, which gives the comparator 1196 resistors and 1362 capacitors over 823 nodes, and the attenuator 12305 resistors over 6621 nodes (the lines of `make layout` at commit 988985d, which the table below repeats). Every internal node's time constant is far below the benches' time step, so the extractor reduces the network before it writes it (`surpa/extract/reduce.py`). It keeps the ports, the device terminals, every node with more than eight resistor connections, and, in a region of removable nodes that touches more than eight kept nodes, each node that has three or more connections and splits the network. It removes every other node by the star-mesh transform, which keeps every resistance between kept nodes exactly. A removed node's capacitance goes to the kept nodes around it in proportion to the odds that a random walk from the node reaches each one first, which is what sharing it among the neighbours in proportion to their conductances gives in any order of elimination. Shares under 0.3 of the node's largest share are dropped and the rest scaled up, so that the capacitance of each pair of nets is kept. The rule uses only the network's shape and values, so the layout and its mirror image reduce to equal values. No resistor is shorted by its value. The branch points are kept because removing a whole region joins every kept node around it to every other, and those cliques of resistors made the attenuator's transient runs several times slower than on Magic's RC netlist of the same layout.

| Cell | Whole network | Reduced |
| --- | --- | --- |
| strongarm | 1196 R, 1362 C, 823 nodes | 229 R, 605 C, 152 nodes |
| attenuator | 12305 R, 11366 C, 6621 nodes | 1376 R, 3233 C, 889 nodes |

At commit 988985d, `python -m surpa.measure.reduction` reads the same figures on both networks within 0.005%: delay 0.601159 against 0.601180 ns at +1 mV, trip points of +0.0955 and +0.3610 mV at Vicm 0.5 and 0.8 VDD on both, 215.373 against 215.374 MHz at the attenuator's slowest step, and an input-referred `.noise` density of 39.165 against 39.166 nV^2/Hz.

`python -m surpa.measure.reduction --full RECORD` runs every bench of both SG13G2 configurations through `signoff sim` at every corner and sample on both networks, outside CI, and `doc/reduction_sg13g2.md` is its record. On the whole network the atten_decide deck takes longer than signoff's 30 minutes a run, so the command also runs that deck's cheap case of the time-step tests (one decision at step 2) at the row's three corners on both networks. All 133 values that both networks gave agree within their bounds. The comparator's and attenuator's `signoff sim` runs were made by the call at commit 623688e, the primitives' by the call at 16b5dcb, and the decision runs and the record by the call with `--reuse` at 2b7f6b6. Signoff refuses the resistor array's netlists, so its row is not compared there. Run the command again whenever the extractor changes.

The comparator's sizes are in `designs/strongarm_sg13g2.toml`, from the area search (see Sizing). The lv nMOS threshold rises at the shortest lengths. At ss_cold and a gate voltage of VDD/2, the fitted threshold is 0.534 V at a length of 0.13 um against 0.496 V at 0.3 um, and the conductance at 50 mV across the device is 45.7 uS against 161.1 uS a um of width (`vth_v` and `ghalf_us_per_um` in `designs/model_sg13g2.toml`, which `python -m surpa.sizing.model --kit sg13g2 --fit` writes with the same values at commit df17822). The search keeps the input pair at 0.32 um and the nMOS latch at 0.22 um. The primitives' reference sizes are in `designs/primitives_sg13g2.toml`. Their configuration `signoff/primitives_sg13g2.toml` passes every check but the resistor array's extraction and row, which stay open as 'tool:' rows.

| Row | Limit | Figure after extraction | Where |
| --- | --- | --- | --- |
| delay at ±1 mV | 1.5 ns | 0.877 ns | worst corner, ss_cold |
| energy per decision | 250 fJ | 122.2 fJ (EDP 72.7 fJ ns) | tt |
| wrong decisions at ±1 mV, vicm 0.5 to 0.8 VDD | 0 | 0 | every corner |
| delay at 1.08 V (stretch) | 1.5 ns | 1.455 ns | worst corner, ss_cold |
| wrong decisions at 1.08 V (stretch) | 0 | 0 | ss_cold, ss_hot, ff_hot |
| area with guard rings | 400 um2 | 235.2 um2 (hand baseline 254.9 um2) | layout |
| p against q, xp against xq | 5 aF | 0.16 aF, 0.71 aF (Magic); 0.60 aF, 14.05 aF (own) | extracted netlist |

| Primitive row | Limit | Figure after extraction | Where |
| --- | --- | --- | --- |
| mirror ratio error at 10 uA | ±2% | -0.037% at most (ff_cold) | every corner |
| worst resistor unit against the mean | ±0.5% | -1.3e-5% at most | every corner |
| transmission-gate on-resistance (stretch) | none | 5.12 kOhm at tt, 24.5 kOhm at ss_cold, 2.21 kOhm at ff_hot | worst over 0 to VDD |
| pair offset sigma over 40 samples (stretch) | none | 6.11 mV | tt |

The comparator's figures come from `signoff run signoff/strongarm_sg13g2.toml` at commit f3f4e52, on the own extractor's reduced netlist. The mirror nets' capacitance comes from `python -m surpa.measure.symmetry` on the own netlist and on Magic's (`signoff extract -D own_extraction=`) at commit df17822. The primitives' figures come from `.ci/run` on a clean clone at commit f001b3c. The fault latch_nmos_long is not caught on SG13G2 either (1.39 ns at ss_hot against the 1.5 ns limit, `signoff run --only faults` at commit 6728b5b), which `signoff/pending` lists.

## The attenuator

The attenuator sits ahead of the comparator and scales the differential input by 0, -6, -12 or -18 dB. Each side is a ladder of eight equal resistor units in series from the input (t8) to vcm (t0), built from the `resistor_array` primitive with a dummy unit at each end. A two-level tree of transmission gates selects the tap: s0 picks t8 or t4 and t2 or t1, and s1 picks between those two, so the signal passes exactly two gates at every step. Two inverters inside the cell make s0b and s1b. The ratio of a step is 1/2^step of (vin - vcm) about vcm, and the output common mode is vcm + ratio (vin_cm - vcm), so with vcm and the input common mode both in 0.5 to 0.8 VDD the comparator's input stays in that range at every step.

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | differential input |
| outp, outn | out | attenuated input, to the comparator's inp and inn |
| vcm | in | common-mode return of both ladders |
| s0, s1 | in | step code, step = 2 s1 + s0 |
| vdd, vss | supply | |

The sizes are in the `[attenuator]` table of `designs/strongarm_<kit>.toml`: the unit resistor's width and length, the gates' nMOS and pMOS finger widths, length and finger count, and the inverters' devices. `python -m surpa.build <kit>` writes `build/<kit>/gds/attenuator.gds` and `build/<kit>/spice/attenuator.spice` whenever the design file holds the table.

### Layout

One row holds the two inverters and the twelve gates, the p side's six and then the n side's. Every gate is the `transmission_gate` primitive with its nMOS in a p+ ring and its pMOS in an n-well with a tap strip, and the inverters are drawn the same way. Each ladder sits in its own p+ ring above its side's gates, and one p+ ring closes the block. Metal2 rows between the gates and the ladders carry the taps, the two mux nodes and the output of each side, and Metal3 buses below the row carry vdd and the step code.

Any resistance between the vcm pin and a ladder's t0 adds to its lowest unit and moves every ratio, so the two ladders face each other with their t0 ends in the middle and join on a wide Metal2 plate with no via, and the vcm pin sits at its centre. The inp and inn pins sit on the ladders' own t8 taps for the same reason.

### Figures

Each figure is the worst of the four steps: the step error of largest magnitude against 0, -6.02, -12.04 and -18.06 dB, and the least -3 dB bandwidth into 1 pF on each output, with the input common mode and vcm at VDD/2. The figures are of the layout with no mismatch. With resistor mismatch the SKY130 step error misses ±0.1 dB.

| Corner | SKY130 step error | SKY130 bandwidth | SG13G2 step error | SG13G2 bandwidth |
| --- | --- | --- | --- | --- |
| tt | -0.0060 dB | 113.7 MHz | +0.0021 dB | 215.2 MHz |
| ss_cold | -0.0056 dB | 54.5 MHz | +0.0020 dB | 103.9 MHz |
| ss_hot | -0.0053 dB | 108.3 MHz | +0.0020 dB | 195.7 MHz |
| ff_cold | -0.0072 dB | 141.3 MHz | +0.0021 dB | 251.7 MHz |
| ff_hot | -0.0067 dB | 162.5 MHz | +0.0022 dB | 300.9 MHz |
| sf | -0.0061 dB | 134.1 MHz | +0.0021 dB | 188.3 MHz |
| fs | -0.0061 dB | 96.9 MHz | +0.0021 dB | 243.4 MHz |

| Row | SKY130 | SG13G2 |
| --- | --- | --- |
| area with guard rings (atten_area) | 2243.8 um2 (hand sizes) | 2582.0 um2 (search trial 170, switch nMOS widened) |
| wrong decisions of attenuator and comparator (atten_decision) | 0 at tt, ss_cold and ff_hot | 0 at tt, ss_cold and ff_hot |

The decision row runs at tt, at ss_cold, where the attenuator's output settles slowest, and at ff_hot, where the comparator kicks hardest.

On SKY130 the bandwidth misses 100 MHz at ss_cold, where both devices of each transmission gate run near threshold at VDD/2, and at fs. The SG13G2 sizes meet it at every corner, with 103.9 MHz at ss_cold. The -6 dB step is the slowest, because the ladder's source resistance is greatest at t4.

The SKY130 figures come from `signoff sim signoff/strongarm_sky130.toml atten` and `signoff sim signoff/strongarm_sky130.toml atten_decide --corner tt,ss_cold,ff_hot` at commit df17822, and the area from `signoff run signoff/strongarm_sky130.toml --only spec` at the same commit. The SG13G2 figures come from `signoff sim signoff/strongarm_sg13g2.toml atten` and `atten_decide` at commit 31131e3, on the own extractor's reduced netlists, and the area from `signoff run signoff/strongarm_sg13g2.toml --only lvs` at that commit.

The attenuator is signed off on the extracted netlist with wire resistance on both kits, and on SG13G2 that is the own extractor's reduced netlist. At commit 31131e3 `make layout` reduces its 12305 wire resistors and 11366 capacitors to 1376 and 3233. A ladder has no latch whose offset a handed extractor could move.

The SKY130 sizes are a hand sizing. The SG13G2 sizes are trial 170 of the area search below with the switch nMOS widened from 6.51 to 6.8 um a finger, for the reason that `designs/strongarm_sg13g2.toml` gives. The crossing corners are in `doc/crossings.md`.

### Area search

The attenuator's sizes can be searched for the least area in the same way as the comparator's. `surpa.sizing.atten_search` draws the unit resistor's width and length, the gates' nMOS and pMOS finger widths and their finger count with Optuna's TPE sampler (seed 1), and keeps the gates' length and the inverters from the design file. Each trial builds the layout for its bounding-box area and runs `benches/atten.sp` on the schematic at tt, ss_cold and ff_hot, with each corner's process, supply and temperature read from `signoff/strongarm_<kit>.limits.toml`. The resistors stay at their typical models at every corner. A trial whose layout can't be built is infeasible, and a bench run that fails or prints no figures fails the trial.

| Parameter | SKY130 | SG13G2 |
| --- | --- | --- |
| resistor width | 0.35, 0.69, 1.41, 2.85 or 5.73 um (the modelled widths) | 0.5 to 6 um |
| resistor length | 0.55 to 3 um | 0.5 to 3 um |
| gate nMOS and pMOS finger width | 0.42 to 20 um | 0.3 to 20 um |
| gate fingers | 2 to 8 | 2 to 8 |

Lengths and widths are drawn on a 10 nm grid. The least SKY130 length is 0.55 um, not the kit's 0.35 um, because Magic flags every shorter unit under poly.1a. A gate of one finger is left out, because the layout has no free gate position for every Metal3 trunk.

The targets hold at every one of the three corners and leave margin for extraction. On SKY130 at tt the worst step's bandwidth is 131.0 MHz on the schematic and 113.7 MHz after extraction, 13% less (`signoff sim signoff/strongarm_sky130.toml atten --corner tt`, with and without `--schematic`, at commit df17822).

| Target | Search | Specification (stretch) |
| --- | --- | --- |
| step error, worst of the four steps | within ±0.08 dB | within ±0.1 dB |
| -3 dB bandwidth into 1 pF, least of the four steps | at least 115 MHz | at least 100 MHz |

You run the search and print the best trial's table with `make optimise-atten KIT=sg13g2`, which runs:

```
python -m surpa.sizing.atten_search run --kit sg13g2 --trials 100 --seed 1
python -m surpa.sizing.atten_search best --kit sg13g2
```

`run` keeps the study in `build/optimise/attenuator_<kit>/study.db` and writes the feasible trials, least area first, to `build/optimise/attenuator_<kit>/ranking.toml`. A second `run` with more trials continues the same study, so delete `study.db` to repeat a run. `best` prints the least-area feasible trial's `[attenuator]` table in the form of the design file. It writes no file, so you replace the design file's table with the printed one.

The schematic has no wiring, so its step error stays within 0.002 dB on every trial, and the step target only catches a netlist that is wrong. The sign-off corners ss_cold and ff_hot also move the resistors to their high and low corners, which the search leaves typical.

| Kit | Trials | Feasible | Least area | Bandwidth at ss_cold, schematic | Outcome |
| --- | --- | --- | --- | --- | --- |
| SG13G2 | 200 | 117 | 2547.3 um2 (trial 170) | 117.1 MHz | in the design file with the switch nMOS widened; 103.9 MHz at ss_cold after extraction |
| SKY130 | 100 | 55 | 3193.8 um2 (trial 67) | 120.3 MHz | fails drc and lvs as drawn; the hand sizes stay |

On SKY130 every one of the 55 feasible trials takes the widest modelled unit, 5.73 um. The layout of trial 67 fails the kit's rules licon.2, licon.4_a, licon.5, ct.1_b and more, and LVS finds vcm shorted to vss, so the SKY130 attenuator keeps its hand sizes and `signoff/pending` lists the search. The runs are `python -m surpa.sizing.atten_search run --kit KIT --trials N --seed 1 --workers 2` on the working tree after commit 617838b, and `signoff run --only drc,lvs,pex,lef,rebuilt` with each trial's table in the design file.


## Characterisation

| Row | Limit | SKY130 | SG13G2 | Where |
| --- | --- | --- | --- | --- |
| offset, abs(mean) + 3 sigma over 40 samples | 40 mV | 25.0 mV | 16.1 mV | tt, Vicm 0.5 VDD |
| built-in offset with no mismatch (stretch) | ±0.3 mV | -0.003 mV | 0.07 to 0.44 mV (worst ff_hot, 0.8 VDD) | every corner, Vicm 0.5 and 0.8 VDD |
| input-referred noise sigma, erf fit | 1.2 mV | 0.475 mV | 0.538 mV | tt, Vicm 0.5 VDD |
| kickback on 100 fF through 10 MOhm (stretch) | 5 mV | 66.0 mV | 79.5 mV | worst corner, ff_hot |
| EDP (stretch) | none | 160.4 fJ ns | 72.7 fJ ns | tt |
| FOM, EDP VDD / ICMR (stretch) | none | 291.6 fJ ns | 111.9 fJ ns | tt |

The fault input_w_halved leaves two of M1's four fingers as dummies, and both configurations expect the offset row to catch it. On SKY130 the row reads 100.1 mV with the fault (`signoff run signoff/strongarm_sky130.toml --only faults` at commit df17822). The kickback is mostly common mode: the tail node's swing couples through the input pair's gate-source capacitance. The row is listed as missed in `signoff/pending`, and the design is not changed for a stretch row. On SG13G2, the own extraction puts 14 aF more on xp than on xq, and the built-in offset at 0.8 VDD lies outside ±0.3 mV (`doc/extraction_sg13g2.md`).

`make characterise` writes the delay against Vid at tt and ss_cold on each kit's extracted netlist to `doc/delay_table_<kit>.csv`. That target is not part of `make test`.

The noise fit's sigma has a standard error of 0.019 mV on SKY130 and 0.021 mV on SG13G2, with 5 and 7 of the 9 sweep points between P = 0.05 and 0.95. On SKY130, at the bench's bias, the kit's `.noise` and the 4 k T gamma gm sources agree within 2.5%, and the reset switches' sampled noise on node p reads 0.990 times kT/C. `make checks` also holds that reset noise within 8% of kT/C on its own (`tests/test_noise.py`).

The SKY130 figures come from `signoff run signoff/strongarm_sky130.toml --only spec` at commit df17822. The SG13G2 figures come from `signoff run signoff/strongarm_sg13g2.toml` at commit f3f4e52, on SURPA's own extractor's reduced netlist. The SKY130 noise details come from the noise bench's log of the same SKY130 run, and the SG13G2 standard error and point count from the noise bench's log of the same SG13G2 run.

## Benches

Benches are plain ngspice decks in `benches/`, shared by every kit. They take the supply from `{vdd}` and print figures as `name = number`.

| Bench | Figures | Method | Largest time step |
| --- | --- | --- | --- |
| delay | td_ns, loser_peak | clock rising 50% of the second cycle to the winner's last rising 50% crossing in that evaluation | 10 ps |
| energy | e_fj, edp_fj_ns, pdp_fj | supply energy plus VDD times the clock charge over each high phase, over 8 decisions at alternating ±1 mV, divided by 8 | 10 ps |
| vicm | wrong, loser_peak, winner_peak | four decisions at ±1 mV, each after a full decision of the other sign; a decision is wrong when the loser passes 0.2 VDD or the winner stays under 0.8 VDD | 10 ps |
| offset | vos_mv, steps, bracket, undecided, unread | trip point by bisection on Vid within ±150 mV to 0.1 mV (0.01 mV for the RC offset check), each step a fresh transient of two cycles inside one deck, the grid shifted by a third of the resolution so that no step lands on Vid = 0; a run whose bracket fails or whose decision is undecided or unread prints no vos_mv | 10 ps |
| noise | sigma_mv, mean_mv, sigma_error_mv, noise_density_ratio, ktc_ratio | command bench `benches/noise.py`: the reset bias and one pre-amplification give the hold voltage of xp and xq; at that bias each transistor's gm, and a `.noise` run with the kit's models that must agree with 4 k T gamma gm within 20% from 0.3 to 3 GHz; the reset switches carry 4 k T g of their node's conductance while the clock is low, and the sampled variance on p must lie within 20% of kT/C; the trip point with noise off by the offset deck; then 9 points of 200 decisions over ±3 estimated sigmas, one ngspice process each, with seeded trrandom sources; an erf fit that must converge, hold three points between P = 0.05 and 0.95 and give sigma within 10% standard error | 20 ps (the noise sample interval) |
| kickback | kick_mv | each input on 100 fF behind 10 MOhm from its source; the peak deviation of either input from its quiescent value over cycles 2 and 3 | 10 ps |
| icmr | icmr_v, fom_fj_ns | Vicm from VDD/2 outwards in steps of 0.05 VDD, in one process, each side stopping at its first point with a wrong decision at ±1 mV or a delay over 1.5 ns; FOM = EDP VDD / ICMR (the reference thesis, equation 4.19) | 10 ps |
| mirror | ratio_error_pct | 10 uA into din, dout held at the diode's voltage, (I_out / (ratio I_in) - 1) 100 | operating point |
| resarray | ratio_error_pct | 10 uA through the string, each unit's resistance from its taps, the unit furthest from the mean of the units (with its sign) | operating point |
| tgate | ron_ohm, ron_vin_v | en at VDD, enb at 0, 1 mV across the gate centred on each input voltage from 0 to VDD in 10 mV steps, the greatest resistance and where it lies | DC sweep |
| pair | vos_mv | the interdigitated pair on a 20 uA tail, drains held at 2/3 VDD, gates at VDD/2; the Vid at which both drain currents are equal, swept over ±100 mV in 50 uV steps | DC sweep |
| atten | step_error_db, bw_mhz, step_error_db_0 to _3, bw_mhz_0 to _3 | one AC run a step from 1 kHz to 100 GHz at 100 points a decade; the gain is the differential gain at 1 kHz, and the step error is 20 log10(gain 2^step), so it is read against 0, -6.02, -12.04 and -18.06 dB; the bandwidth is the frequency where the gain first falls to 1/sqrt(2) of that gain; step_error_db is the step error of largest magnitude, with its sign, and bw_mhz the least bandwidth; a step whose corner is missing or lies within two decades of 1 kHz prints neither worst figure and fails the run | AC sweep |
| atten_decide | wrong, loser_peak, winner_peak | the attenuator's outputs into the comparator's inputs, 10 fF on each comparator output, the clock of the vicm bench; at each step, decisions at +1 mV and -1 mV referred to the comparator (±1 mV 2^step at the attenuator's input), each after a full decision of the other sign at 50 mV referred; the input difference and the code change as the clock's falling edge ends; wrong counts the 8 decisions whose loser passes 0.2 VDD or whose winner stays under 0.8 VDD | 10 ps |

The largest time step is the deck parameter `tstep`. For each transient bench it is the coarsest of 5, 10, 20 and 50 ps at which every figure stays within 1% of a 2 ps run (0.05 mV for a trip point, and the same count of wrong decisions), at tt on the netlists that sign-off simulates. These are Magic's extraction on SKY130 and the own reduced extraction on SG13G2. The noise bench holds its noise samples for 20 ps, so its time step can't be coarser. Its ladder runs 20 decisions at Vid = 0 with one seed at 5, 10 and 20 ps against a 1 ps run, because at 2 ps ngspice stops with a time step too small at the first clock edge on SKY130. The count of high decisions must stay within one, and the variance of the reset samples on p within 1%. The atten bench is an AC sweep, so its ladder is the number of points a decade, from 100 down to 5 against 200. Only its bandwidth can move, because the step error is read at the sweep's first point.

`python -m surpa.measure.timestep --kit KIT` runs the ladder of every bench, and `make checks` runs each bench at its own step against its reference on both kits (`tests/test_timestep.py`). Three benches are held by their whole deck and by a cheaper case that sets their figure, and `make checks` runs only the cheaper case:

- icmr at its lowest passing Vicm (0.45 VDD on SKY130, 0.35 VDD on SG13G2), whose delay must stay within 1% and whose decisions must not change, because the next lower point never decides
- atten at step 1, which has the least bandwidth
- atten_decide at decision 3 with the code held at step 2 from the start, which gives the whole deck's highest loser peak

The table gives the figure furthest from the reference run at each step, over every case of the bench.

| Bench | Kit | Figure | 5 ps | 10 ps | 20 ps | 50 ps | Coarsest within bound |
| --- | --- | --- | --- | --- | --- | --- | --- |
| delay | SKY130 | loser_peak | 0.08% | 0.33% | 1.003% | 6.5% | 10 ps |
| delay | SG13G2 | loser_peak | 0.10% | 0.39% | 1.87% | 8.0% | 10 ps |
| energy | SKY130 | edp_fj_ns, pdp_fj | 0.10% | 0.32% | 0.43% | 3.1% | 20 ps |
| energy | SG13G2 | edp_fj_ns, pdp_fj | 0.11% | 0.42% | 0.83% | 4.4% | 20 ps |
| vicm | SKY130 | loser_peak | 0.08% | 0.33% | 2.6% | 10.8% | 10 ps |
| vicm | SG13G2 | loser_peak | 0.09% | 0.41% | 3.1% | 11.4% | 10 ps |
| offset | SKY130 | vos_mv | 0 | 0 | 0.018 mV | 0.018 mV | 50 ps |
| offset | SG13G2 | vos_mv | 0 | 0 | 0.018 mV | 0.028 mV | 50 ps |
| icmr | SKY130 | fom_fj_ns | 0.10% | 0.32% | 0.43% | 3.1% | 20 ps |
| icmr | SG13G2 | fom_fj_ns | 0.11% | 0.42% | 0.83% | 4.4% | 20 ps |
| kickback | SKY130 | kick_mv | 0.07% | 0.41% | 1.61% | 1.32% | 10 ps |
| kickback | SG13G2 | kick_mv | 0.10% | 0.54% | 1.61% | 1.18% | 10 ps |
| atten_decide | SKY130 | loser_peak | 0.09% | 0.26% | 1.23% | 6.45% | 10 ps |
| atten_decide | SG13G2 | loser_peak | 0.08% | 0.41% | 1.61% | 7.0% | 10 ps |
| noise | SKY130 | reset variance | 0.02% | 0.02% | 0.01% | not run | 20 ps |
| noise | SG13G2 | reset variance | 0.09% | 0.13% | 0.11% | not run | 20 ps |

Every count of wrong decisions stayed the same at every step, the icmr bench read the same ICMR (0.99 V on SKY130, 0.78 V on SG13G2), and the noise case gave 7 (SKY130) and 8 (SG13G2) high decisions of 20 at every step. The atten bench's least bandwidth moved as follows against 200 points a decade, and 1000 points moved it by less than 0.001% on both kits.

| Kit | 100 | 50 | 20 | 10 | 5 | Coarsest within bound |
| --- | --- | --- | --- | --- | --- | --- |
| SKY130 | 0.003% | 0.008% | 0.04% | 0.31% | 1.36% | 10 points a decade |
| SG13G2 | 0.002% | 0.011% | 0.07% | 0.32% | 0.97% | 5 points a decade |

Every bench holds at its own step on both kits: 10 ps for the transient benches, 20 ps for noise and 100 points a decade for atten. The offset trip points hold at every step. Energy and icmr would hold at 20 ps, but there the SG13G2 EDP, PDP and FOM sit 0.83% from the 2 ps run, too close to the bound. The atten sweep would hold at 10 points a decade on both kits, a tenth of its points. At 5 points the SG13G2 bandwidth sits 0.97% off, at the bound. The ladder runs at tt alone, and the noise ladder runs one point of 20 decisions, not the bench's sweep of 9 points of 200.

These are the runs of `python -m surpa.measure.timestep --kit KIT --extracted DIR --bench BENCH ...`, and of `--bench atten --ladder 1000` for the reference of the atten sweep, with the `surpa/measure/timestep.py` that commit 194174d holds, on the benches and netlists of commit 3cb102e (31131e3 for the delay, energy, vicm and offset rows, which differs only in the SG13G2 attenuator). DIR held copies of the SG13G2 netlists that `make layout` wrote at that commit, and of `signoff extract signoff/strongarm_sky130.toml strongarm strongarm_rc attenuator`. The SG13G2 atten and atten_decide rows are from the same command on the attenuator of commit 69bac4a, whose switch nMOS has 6.8 um a finger.

An ideal clock source takes back on its falling edge what it gave on the rising edge, so the energy bench counts the charge the source delivers while the clock is high, as a driver's pull-up would. After every delay and energy run, `python3 -m surpa.measure.waveform` recomputes the figures in numpy from the run's raw file. Two stretch rows record those figures, and two goals hold them within 1% of the `.meas` figures.

The atten bench exits non-zero without printing `step_error_db` or `bw_mhz` when any step is unread, so `signoff` fails both rows rather than judge three steps. The decision bench changes the input difference right after the clock has fallen, not a quarter period later as the vicm bench does, because the attenuator's source resistance on the comparator's input needs most of the reset phase to settle at ss_cold on SG13G2.

`tests/test_atten_bench.py` runs both benches on a stand-in attenuator of ideal resistors and switch resistances written in the test. Each step's gain and its -3 dB frequency 1/(2 pi R_th C) come from a hand calculation of the ladder's Thevenin source in the test, and the printed figures must lie within 1% of them. The file also covers a step error just past ±0.1 dB, a bandwidth just under 100 MHz, the worst error and the least bandwidth at either end of the steps, and a step that never falls by 3 dB within the sweep or whose output is open, both of which must fail. The decision bench runs the schematic comparator at tt on SKY130 behind the stand-in and must give no wrong decision, and 8 with the stand-in's outputs swapped.

## Views

Each kit has its small views of the comparator in `views/<kit>/`, written from the design and from the measured tables, and each names its generator and command in its first line. `make views` writes the xschem symbols and the LEF from the fresh build and the Verilog model from the last `make signoff`, and `make datasheet` writes the datasheets from that same run. Run `make signoff` first, and commit the views whenever the design changes, because the tests and `signoff`'s rebuilt check compare the committed views with fresh ones.

| View | File | Generator | Checked by |
| --- | --- | --- | --- |
| xschem symbol | `views/<kit>/<cell>.sym`, for the comparator and every primitive | `surpa/views/symbol.py` | `tests/test_symbol.py`, which netlists each symbol with xschem |
| LEF abstract | `views/<kit>/strongarm.lef` | `surpa/views/lef.py` | `signoff`'s lef and rebuilt checks, `tests/test_lef.py`, and `tests/test_openroad_macro.py`, which places the block in an OpenROAD floorplan |
| Verilog model | `views/<kit>/strongarm.v` | `surpa/views/verilog.py` | `tests/test_verilog_model.py`, an Icarus Verilog testbench against the delay table |
| datasheet | `doc/datasheet_strongarm_<kit>.md`, with plots in `doc/datasheet/` | `surpa/views/datasheet.py` | `tests/test_datasheet.py` |

### Xschem symbols

Each kit has an xschem symbol of the comparator and of every primitive's reference cell in `views/<kit>/<cell>.sym`. The symbols are generated from the built netlists, so their pins follow the order of the `.subckt` line in `build/<kit>/spice/<cell>.spice`. Each symbol is a plain box of `type=subcircuit` with its inputs on the left, its outputs on the right and its supplies at the top and bottom. Placed instances are named `x1`, `x2` and so on.

To use the symbols, put the kit's folder on xschem's library path and start xschem with the kit's own xschemrc. The kit's xschemrc appends `XSCHEM_USER_LIBRARY_PATH` to the path:

```
export XSCHEM_USER_LIBRARY_PATH=$PWD/views/sky130
xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
```

For SG13G2, use `views/sg13g2` and `$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc`, and set `PDK=ihp-sg13g2`, because that xschemrc takes the kit's folder from `$PDK`. You then place a symbol by its file name, for example `strongarm.sym`.

A symbol has no schematic behind it. Its netlist line only names the subcircuit, so your testbench must include the built netlist, for example with `.include build/sky130/spice/strongarm.spice` in a code block. Each symbol writes a comment naming that file in place of a subcircuit definition. Xschem then prints `no matching .subckt found in spice_sym_def. Ignore`, which is expected. Without that comment xschem would write an empty `.subckt` of the cell, and ngspice would use it instead of the built one without a warning.

| Cell | Left | Right | Top | Bottom |
| --- | --- | --- | --- | --- |
| strongarm | inp, inn, clk (in) | outp, outn (out) | vdd | vss |
| interdigitated_pair, common_centroid_pair | ga, gb (in) | da, db (out) | | s (inout), b |
| cross_coupled_pair | da (inout) | db (inout) | | s (inout), b |
| current_mirror | din (in) | dout (out) | | s (inout), b |
| transmission_gate | a (inout), en, enb (in) | b (inout) | vdd | vss |
| resistor_array | t0 to t8 (inout) | | | b |
| guard_ring | g (in) | d (out) | | ring, s (inout) |

Pins at the top and bottom are supplies unless marked otherwise. The directions come from the pin table in `surpa/views/symbol.py`, and the generator refuses a netlist whose ports differ from that table.

After `make layout`, you regenerate the symbols of one kit with:

```
.venv/bin/python -m surpa.views.symbol --kit sky130 --out views/sky130
```

The command reads `build/<kit>/spice` unless you give `--spice DIR`. It fails without writing anything when a netlist is missing or has no `.subckt` line of its cell, and it refuses any kit other than `sky130` and `sg13g2`.

`tests/test_symbol.py` places each committed symbol alone in a generated schematic with a pin label on every pin, netlists it with xschem in batch mode and holds the nets of the instance line against the ports of a freshly built netlist, in order. It also fails when a committed symbol differs from a freshly generated one, so you must commit the regenerated symbols whenever a cell's ports change. The test needs `xschem` on the path and `$PDK_ROOT`, and it fails when either is missing.

### LEF abstract

The comparator is handed to a digital flow as a hard macro, with its LEF abstract and its GDS. The abstract of each kit is committed as `views/<kit>/strongarm.lef` and is written from the layout by `surpa.views.lef`.

```
python -m surpa.views.lef --kit sky130 build/sky130/gds/strongarm.gds strongarm --out views/sky130/strongarm.lef
python -m surpa.views.lef --kit sg13g2 build/sg13g2/gds/strongarm.gds strongarm --out views/sg13g2/strongarm.lef
```

`make layout` writes the same file from the fresh GDS to `build/<kit>/lef/strongarm.lef`, and signoff's `rebuilt` check fails when it differs from the committed view. After a change to the layout, you run `make views` and commit the new LEF. Its first line names the command that writes the committed view.

The macro is `strongarm`, of CLASS BLOCK, and FOREIGN names the GDS cell of the same name. Its shapes keep the coordinates of the layout, and ORIGIN is set to the layout's lower-left corner, so the SIZE is the layout's bounding box (guard ring included) and a placement point is the block's lower-left corner. SYMMETRY X Y allows the mirror images, which are the same circuit. Quarter turns are not allowed, because they would turn every gate.

| Port | Direction | Use | SKY130 layer | SG13G2 layer |
| --- | --- | --- | --- | --- |
| inp, inn | INPUT | SIGNAL | met2 | Metal3 |
| clk | INPUT | SIGNAL | met3 | Metal4 |
| outp, outn | OUTPUT | SIGNAL | met1 | Metal2 |
| vdd | INOUT | POWER | met1 | Metal2 |
| vss | INOUT | GROUND | met1 | Metal2 |

Each PIN is the pin shape under the port's label in the top cell (datatype 16 on SKY130, 2 on SG13G2). All other metal, from li1 on SKY130 and Metal1 on SG13G2 upwards, and the vias between the metals are written as OBS. The pins lie inside the block, and no metal of the block lies over them on the layer above, so a router reaches each pin with a via from above. The generator fails, and writes nothing, when a port has no label, a label has no pin shape under it or names no port, or a pin shape carries no label or leaves its metal.

signoff's `lef` check compares the abstract with the layout (size, each pin on its own net's metal, all metal under a PIN or OBS), and `tests/test_lef.py` holds the SIZE to the GDS bounding box, each PIN to the metal of its label and the committed view to a fresh one.

#### Using the block in an OpenROAD floorplan

You read the kit's technology LEF and then the block's LEF. On SKY130 the technology LEF `sky130_fd_sc_hd__nom.tlef` defines the site unithd. On SG13G2 the site CoreSite is defined in `sg13g2_stdcell.lef`, so you read that file as well. The netlist instantiates the comparator by its macro name.

```verilog
module top (inp, inn, clk, outp, outn);
  input inp, inn, clk;
  output outp, outn;
  strongarm comparator (.inp(inp), .inn(inn), .clk(clk), .outp(outp), .outn(outn));
endmodule
```

```tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_lef views/sg13g2/strongarm.lef
read_verilog top.v
link_design top
initialize_floorplan -site CoreSite -die_area {0 0 70 70} -core_area {5 5 65 65}
place_macro -macro_name comparator -location {20 20} -orientation R0 -exact
```

`place_macro` puts the block's lower-left corner on the location and marks the instance LOCKED. Without `-exact` it needs the routing tracks (`make_tracks`) and moves the block so that as many of its pins as it can lie on them. The block has no Liberty view, so OpenROAD warns that the master has no liberty cell (ORD-2011) and times no path through it. The supply pins are left out of the netlist and joined to the supply nets afterwards.

```tcl
add_global_connection -net VDD -pin_pattern {^vdd$} -power
add_global_connection -net VSS -pin_pattern {^vss$} -ground
global_connect
```

The block's GDS, `build/<kit>/gds/strongarm.gds`, is merged into the chip's GDS when it is written out. In OpenROAD-flow-scripts you name the LEF in `ADDITIONAL_LEFS` and the GDS in `ADDITIONAL_GDS`, and you can give the `place_macro` line in the file that `MACRO_PLACEMENT_TCL` names.

`tests/test_openroad_macro.py` runs exactly this floorplan on both kits with `openroad -no_init -no_splash -exit tests/cases/openroad/place_macro.tcl`. It requires the instance to be placed, inside the core, with the LEF's size, and every pin where the LEF puts it. A missing LEF fails the test.

### Verilog model

The behavioural model `views/<kit>/strongarm.v` stands in for the comparator when you simulate SAR logic in Icarus Verilog. Its module `strongarm` has the subcircuit's ports in the subcircuit's order, so a netlist that instantiates the cell by position also fits the model. The inputs are `real` ports, which need `-g2012`. Icarus Verilog 12 and 13 both compile the model.

| Port | Verilog type | Direction | Description |
| --- | --- | --- | --- |
| inp, inn | real, in volts | in | differential input |
| clk | wire | in | high evaluates, low resets |
| outp, outn | reg | out | decision, outp high when inp - inn exceeds the offset |
| vdd, vss | wire | in | tie to 1'b1 and 1'b0 |

| Parameter | Meaning | SKY130 | SG13G2 |
| --- | --- | --- | --- |
| OFFSET_MV | input-referred offset in mV | -0.00329 | 0.06995 |
| DELAY_NS | delay at Vid = 1 mV in ns | 0.73243 | 0.60116 |

The defaults are written by the generator. OFFSET_MV is the built-in offset with no mismatch (the row `offset_systematic` at tt and Vicm = 0.5 VDD) of the extracted layout, as the offset bench's bisection reads it. DELAY_NS is the tt row at +1 mV of `doc/delay_table_<kit>.csv`.

#### Behaviour

On the rising edge of `clk` the model samples `inp - inn - OFFSET_MV * 1e-3`. After the delay it drives `outp` high and `outn` low when that difference is positive, and the other way round otherwise. An exact tie goes to `outn`. The delay is the tt delay of the table at the difference beyond the offset, interpolated linearly in log |Vid| between rows and held at the end rows outside them, so it runs from 0.90 ns at 0.1 mV to 0.44 ns at 100 mV on SKY130. The positive and negative rows are interpolated separately, because the SG13G2 table is not symmetric about zero.

While `clk` is low both outputs are 0. This is the circuit's reset state, in which the reset switches pull the latch nodes to vdd and the output inverters drive both outputs low. A clock that falls before the delay has passed cancels the decision, as in the circuit. An unknown clock, or `vdd` and `vss` at anything other than 1 and 0, makes both outputs unknown.

Note that the model resets at once. In the extracted circuit at tt, the winning output falls 0.35 ns (SKY130) and 0.32 ns (SG13G2) after the clock's falling edge, from 50% to 50% in the raw waveforms of `signoff sim signoff/strongarm_<kit>.toml delay --corner tt` at commit df17822. On SG13G2 the own extractor's reduced netlist at commit 31131e3 gives the same 0.32 ns. Logic that samples the outputs on the falling clock edge therefore sees the decision in the circuit but races with the reset in the model. To avoid this, capture the decision on the rising edge of `outp | outn`.

#### Using the model

Drive the inputs from `real` variables and tie the supplies.

```verilog
real vdac_p, vdac_n;
wire outp, outn;

strongarm comparator (
    .inp(vdac_p), .inn(vdac_n), .clk(clk),
    .outp(outp), .outn(outn), .vdd(1'b1), .vss(1'b0)
);
```

Compile and run it with your testbench.

```
iverilog -g2012 -o sar.vvp views/sky130/strongarm.v sar_tb.v
vvp -n sar.vvp
```

You can set OFFSET_MV to a Monte Carlo sample's offset, and the delay then follows the input beyond that offset. DELAY_NS scales the whole tt curve. With DELAY_NS at the ss_cold row at 1 mV (1.1481 ns on SKY130, 0.87713 ns on SG13G2) the scaled curve is exact at 1 mV only. Elsewhere it lies between 12% below and 17% above the ss_cold rows on SKY130, and between 4% below and 16% above them on SG13G2.

#### Regenerating the model

The generator reads the offset from a sign-off report and the delay from the committed table.

```
python -m surpa.views.verilog sky130 --report build/signoff/strongarm_sky130/report.json
```

The report must come from a run that included the spec check, and its `spec/values.csv` must lie beside it. A missing or garbled report, values file or table stops the generator with an error and writes nothing. The first line of the model names the command, and its header names the sign-off run. A report of signoff 1.6c names no commit, and the header says so. `--table` and `--out` override `doc/delay_table_<kit>.csv` and `views/<kit>/strongarm.v`.

`tests/test_verilog_model.py` compiles each committed model with `tests/verilog/strongarm_tb.v` and checks its decisions on either side of the offset, its reset state and its delay against the table within 1 ps. It also checks that the committed model is what the generator writes from the table. The test needs `iverilog` and `vvp` on PATH and fails without them.

### Datasheets

Each kit has a datasheet of the comparator, `doc/datasheet_strongarm_sky130.md` and `doc/datasheet_strongarm_sg13g2.md`, with its plots in `doc/datasheet/`. Each datasheet is written from one sign-off run of the comparator's configuration. It holds the port table, every row of the specification (binding and stretch) with its worst figure, the corner where that figure lies, its margin to the limit and its status, the area of the signed-off cell beside the hand baseline, and the delay margin at the slowest corner that the fault latch_nmos_long must use up before the delay row catches it. Five plots follow: delay against Vid, the offset histogram of the mismatch samples, the noise bench's sweep points with their erf fit, the icmr and vicm benches against the common mode, and the layout drawn by KLayout.

To write the datasheets, run `make signoff` first, then:

```
python -m surpa.views.datasheet --kit sky130 --report build/signoff/strongarm_sky130/report.json \
    --values build/signoff/strongarm_sky130/spec/values.csv --out doc/datasheet_strongarm_sky130.md \
    --commit COMMIT
```

Use the same command with `sg13g2` in place of `sky130`. The command reads `signoff/strongarm_<kit>.toml` and its limits, `doc/delay_table_<kit>.csv` (from `make characterise`) and `build/<kit>/gds/strongarm.gds`, and `--config`, `--delay-table` and `--gds` can name other files.

`report.json` records neither the commit nor the command of its run. You must therefore give the commit that the report was made from as `--commit`. The datasheet says that this commit was given to the generator. The command is taken to be the full `signoff run` of the configuration that the report names, and you can give another with `--command`. The command is refused without `--command` when the report's run left checks out (verdict PARTIAL). Each plot prints the command and commit of the run behind it. The delay plot prints the heading of its table instead, because that table comes from its own run. On SG13G2 the page and the plots state that the parasitics come from SURPA's own extractor.

The generator checks its inputs against the report, and it writes nothing when a check fails:

- Every row of the specification must either have values in `spec/values.csv` or be listed in the report as not measured, and each status that the generator computes must equal the one in the report. A row that was not measured is shown as not measured, never as zero.
- The 40 trip points of the offset row come from the sample runs under `spec/offset/`, and their mean and three standard deviations must equal the row's two values in `values.csv`.
- The noise points are read from the `command.log` of the noise bench, and a fresh erf fit of them must give back the sigma in `values.csv` within 0.1%.
- The icmr bench's log must hold the FOM of `values.csv`.
- The GDS must have the sha256 that the report records for it. You must not rebuild the layout between `make signoff` and the datasheet.

## Known misses

A test case that fails stays in the suite as an expected failure, and each is listed here with its reason.

| Test | Miss |
| --- | --- |
| `tests/test_resarray.py::test_kit_deck_checks_the_resistor_spacing` | The kit's KLayout deck has no poly.9 check, so only the kit module holds the 0.48 um spacing between resistor bodies on SKY130. |
| `tests/test_extract.py::test_own_netlist_holds_mirror_nets_within_5_af` | The own SG13G2 extraction puts 14 aF more on xp than on xq at the latches' double crossovers (`doc/extraction_sg13g2.md`). |

## CI time

The whole `.ci/run` was timed on a clean clone with an empty HOME, with `/usr/bin/time`, including the creation of the virtual environment and the installation of the Python packages. The budget is 60 minutes on two cores, and 40 minutes after each landing, so that the next block fits.

| Machine | Wall time | Commit |
| --- | --- | --- |
| 8 cores | 1 min 32 s | 6459f0e |
| 2 cores (`taskset -c 0,1`) | 2 min 17 s | 6459f0e |
| 8 cores | 3 min 3 s | 7039c1b |
| 2 cores (`taskset -c 0,1`) | 6 min 3 s | 7039c1b |
| 2 cores (`taskset -c 0,1`) | 45 min 2 s | f001b3c |
| 2 cores (`taskset -c 0,1`) | 60 min 10 s | 617838b |
| 2 cores (`taskset -c 0,1`) | 37 min 27 s | f3f4e52 |
| 2 cores (`taskset -c 0,1`), nothing else running | 33 min 44 s | 230eef6 |
| 2 cores (`taskset -c 0,1`), nothing else running | 74 min 2 s | e399712 |
| 2 cores (`taskset -c 0,1`), nothing else running | 79 min 35 s | 8f14412 |

At commit 7039c1b the time-step tests take the largest share on two cores (3 min 24 s), because their 2 ps reference runs include three trip-point bisections, two of them with wire resistance. Commits f42f9a8 and f001b3c add both SG13G2 configurations on the own extractor's netlists, the primitive libraries and the offset, noise, kickback and icmr benches. In its two-core run the SG13G2 comparator's spec group takes 25 min 45 s and its faults 7 min 54 s, against 3 min 1 s and 1 min 19 s on SKY130, because the own extractor's wire resistors make every SG13G2 bench several times slower than Magic's capacitance-only netlists. The offset bisection runs with KLU, which makes it 2 to 3 times faster on netlists with wire resistance and gives the same trip points. The noise benches take 54 s on SKY130 and 5 min 42 s on SG13G2 on eight cores (`signoff sim ... noise --corner tt` at commit f42f9a8).

Commit 617838b adds the attenuator, its benches and the views. In its two-core run the SG13G2 comparator's spec group took 32 min 43 s and the SKY130 one 6 min 42 s, and the whole run took 60 min 10 s, over the budget by 10 s. Other jobs ran on the other six cores during that run.

From commit 3cb102e the SG13G2 cells are signed off on the own extractor's reduced network, and the attenuator's decision row runs at tt, ss_cold and ff_hot again. In the two-core run at commit f3f4e52 the unit tests took 2 min 54 s, the `pytest -m extracted` step of `make checks` 10 min 5 s, the SKY130 comparator's spec group 6 min 49 s and its faults 1 min 26 s, and the SG13G2 comparator's spec group 10 min 0 s and its faults 3 min 37 s, with other jobs on the other six cores. The whole run took 37 min 27 s.

Commit e399712 changes only documents and one sentence of the datasheet generator against 230eef6, yet its two-core run took 74 min 2 s, with nothing else running. Each step took about twice as long as in the run at f3f4e52: the unit tests 5 min 11 s, the `pytest -m extracted` step 20 min 37 s, the SKY130 comparator's spec group 12 min 36 s and faults 2 min 36 s, and the SG13G2 comparator's spec group 20 min 32 s and faults 7 min 13 s. The code under test is the same, so the machine ran slower during that run. Commit 8f14412 adds the datasheets of that run and its time, and its two-core run took 79 min 35 s, with the unit tests at 6 min 43 s and the `pytest -m extracted` step at 20 min 53 s. Both runs are over the 60-minute budget, and `signoff/pending` lists the miss as surpa:ci_two_core_time until a two-core run on this machine again takes 40 minutes or less.
