# SG13G2 extraction

SG13G2 sign-off simulates the netlists of SURPA's own extractor (`python -m surpa.extract GDS CELL SCHEMATIC OUT`), which `make layout` writes to `build/sg13g2/extracted/` and both SG13G2 configurations read through `extracted =`. Magic's RC extraction is handed. With no mismatch at tt, the comparator and its mirror image read +0.090 and -0.074 mV at Vicm 0.5 VDD and +0.521 and -0.441 mV at 0.8 VDD on SG13G2, and +0.392 and -0.670 mV at 0.8 VDD on SKY130. These are the trip points of `python -m surpa.measure.rc_offset` on Magic's RC netlists of `strongarm_rc` and `strongarm_mirror` at commit 31131e3, as `make checks` runs it on SKY130, and with `--kit sg13g2` on the netlists of `signoff extract -D own_extraction= signoff/strongarm_sg13g2.toml strongarm_rc strongarm_mirror`.

## Method

Devices and nets come from a KLayout `LayoutToNetlist` with the derivations and connections of the kit's LVS deck, and KLayout's netlist comparer pairs them with the schematic, so every device keeps the schematic's name, model and parameters and every net its name. A test runs the kit's own LVS deck on the comparator and requires the same devices.

Every value comes from the kit's layer stack, the ITF file `libs.tech/parasitics/itf/sg13g2_typ.itf`, which the extractor reads at each run. A missing file, a missing layer, an unparsed line or a value that is no number stops the extractor with a message.

| Part | How it is extracted |
| --- | --- |
| wire resistance | metals and gate poly cut into pieces of at most 1 um, the sheet resistance between the pieces' centres; each gate one node, a third of its width from each end |
| via and contact resistance | one resistor a cut, from the ITF's resistance per via scaled by the cut's area, so arrays come out in parallel |
| capacitance to substrate | area and fringe capacitance of each conductor to whatever lies nearest below it, from the conductors' heights and thicknesses and the dielectrics' permittivities, to the p-well's net (vss) |
| lateral coupling | to neighbours on the same layer within 2 um |
| rppd bodies | left to the kit's model, which holds their capacitance; the unit carries `postsim=1`, so its heads and contacts are the netlist's |
| reduction | every node but the ports, the device terminals, the nodes with more than eight resistor connections and the branch points of wide regions removed by the star-mesh transform, each removed node's capacitance shared among the kept nodes around it (`surpa/extract/reduce.py`) |

The substrate is taken at the bottom of the diffusion, the top of the ITF's trench layer. That gives Metal1 33.6 aF/um2 to the substrate, inside the range of 31 to 43 aF/um2 that the SG13G2 process specification gives for Metal1 to substrate, where the ITF's zero would give 28.7 aF/um2. The fringe and coupling shape factors were fitted to a two-dimensional field solution of the same stack (`python -m surpa.extract.calibrate`).

## Checks against hand values

| Case | Extracted | Hand calculation | Bound |
| --- | --- | --- | --- |
| Metal1 line 1 um by 50 um over substrate, total | 5.889 fF | 6.134 fF (plate 1.680 fF, fringe 4.454 fF) | 20% |
| two Metal2 lines 0.3 um wide, 0.21 um apart, coupling | 6.654 fF | 5.806 fF | 20% |
| the same lines, each to the substrate | 2.131 fF | 2.154 fF | 20% |
| Metal1 line 0.5 um by 100 um | 21.78 ohm | 22.0 ohm | 2% |
| chain of 10 Via1 cuts with their straps | 91.35 ohm | 91.8 ohm | 2% |

The figures are what `pytest -s tests/test_extract.py` prints at commit 31131e3. Doubling a sheet resistance moves the line's resistance by 98% in the same run, which its test catches.

## The comparator

| Figure | Own extractor | Magic, capacitance only |
| --- | --- | --- |
| total capacitance | 32.52 fF (1362 capacitors, 605 after the reduction) | 43.90 fF (54 capacitors) |
| p against q | 0.60 aF | 0.16 aF |
| xp against xq | 14.05 aF | 0.71 aF |

The own total is the sum of the capacitors of `build/sg13g2/extracted/strongarm.spice`, as `make layout` prints it, and Magic's that of `signoff extract -D own_extraction= signoff/strongarm_sg13g2.toml strongarm`, both at commit 31131e3. The mirror-net figures come from `python -m surpa.measure.symmetry` on the two netlists at the same commit, with the pieces of each net folded into it. The reduction keeps each pair of nets' capacitance, so the own figures are those of the whole network as well.

The own extraction puts 14 aF more on xp than on xq. The difference sits at the nMOS and pMOS latches' double crossovers on Metal3, where the pieces of xp and of xq lie over different layers. The crossovers give both nets equal metal, but they are no mirror images of each other, and the own extractor counts what lies below each piece where Magic's fixed values don't. The 5 aF symmetry test therefore stays on Magic's netlist in `make checks` (`signoff extract -D own_extraction=`), and the own netlist's figure is a listed miss in `tests/test_extract.py`.

The extractor has no handedness. The comparator's flat copy and its mirror image about the axis extract to equal element values (834 elements over 54 net pairs after the reduction), and their trip points with no mismatch at tt agree exactly: +0.099 mV at Vicm 0.5 VDD and +0.365 mV at 0.8 VDD on both. `pytest -s tests/test_extract.py` prints these figures at commit 31131e3, and the trip points come from its case marked `extracted`, which `make checks` runs. The whole networks read the same trip points at commit df17822, before the reduction. Because both images read the same, the built-in offset is the drawing as the extractor sees it. The second figure lies outside the ±0.3 mV of the stretch row offset_systematic.

## The resistor array

`signoff` requires an own netlist to hold at least half of Magic's capacitance. The resistor array's own netlist holds 3.36 fF against Magic's 7.06 fF, because Magic counts the capacitance over the rppd bodies as wiring, which the kit's rppd model already holds. The totals are the line that `make layout` prints for the own netlist and the sum of the capacitors of `signoff extract -D own_extraction= signoff/primitives_sg13g2.toml resistor_array`, at commit 31131e3. `signoff` therefore refuses the array's own netlist, and `signoff/pending` lists the refusal and the array's row as 'tool:' rows. In their place `make checks` runs the row resarray_ratio on the own netlist at every corner of the specification (`python -m surpa.measure.standin`).
