# Crossing corners

The specification's corners hold every transistor corner at nominal supply with the passives that go with it (high resistance and capacitance at ss, low at ff). A block can also meet the other combinations in silicon, so each block's shortest bench is run once at the crossings outside CI. The crossing corners are the `[[corner]]` tables of `signoff/crossing_corners_<kit>.toml`. `signoff/crossing_<kit>.toml` adds them to the comparator's configuration and `signoff/crossing_primitives_<kit>.toml` to the primitives', and the runs are `signoff sim` on the extracted netlists.

| Corner | Process | Temperature | Supply | Passives |
| --- | --- | --- | --- | --- |
| ss_low_passives | ss | 27 °C | nominal | low (SKY130), bcs (SG13G2) |
| ff_high_passives | ff | 27 °C | nominal | high (SKY130), wcs (SG13G2) |
| ff_hot_low_supply | ff | 125 °C | 0.9 VDD | low (SKY130), bcs (SG13G2) |

Slow and cold at nominal supply is the specification's own corner ss_cold, and the comparator's stretch rows at 0.9 VDD already run at ss_cold, ss_hot and ff_hot.

## Comparator

The shortest bench is `delay`, at ±1 mV. Each entry gives the slower sign at nominal supply and at 0.9 VDD, against 1.5 ns. At ff_hot_low_supply the corner itself is at 0.9 VDD, so both figures are the same run.

| Kit | Corner | Delay | Delay at 0.9 VDD | Verdict |
| --- | --- | --- | --- | --- |
| SKY130 | ss_low_passives | 0.972 ns | 1.689 ns | 0.9 VDD delay missed |
| SKY130 | ff_high_passives | 0.576 ns | 0.866 ns | met |
| SKY130 | ff_hot_low_supply | 0.744 ns | 0.744 ns | met |
| SG13G2 | ss_low_passives | 0.827 ns | 1.224 ns | met |
| SG13G2 | ff_high_passives | 0.462 ns | 0.584 ns | met |
| SG13G2 | ff_hot_low_supply | 0.598 ns | 0.598 ns | met |

The SKY130 comparator misses the 0.9 VDD delay at ss_low_passives as it does at ss_cold, where it does not decide at all. That stretch row is already listed in `signoff/pending` as out of reach within the energy row, and this crossing adds its figure there.

## Primitives

Each primitive's bench is its shortest. The mirror and resistor-array rows have limits of ±2% and ±0.5%, and the transmission gate's on-resistance and the pair's offset sigma over 40 mismatch samples have none.

| Kit | Corner | Mirror ratio error | Resistor unit error | Gate on-resistance | Pair offset sigma |
| --- | --- | --- | --- | --- | --- |
| SKY130 | ss_low_passives | 1.3e-11% | -9.9e-7% | 25.0 kOhm at 0.95 V | 8.24 mV |
| SKY130 | ff_high_passives | -2.1e-11% | -7.1e-7% | 6.78 kOhm at 0.98 V | 8.22 mV |
| SKY130 | ff_hot_low_supply | -2.1e-11% | -8.9e-7% | 6.08 kOhm at 0.85 V | 8.21 mV |
| SG13G2 | ss_low_passives | -0.030% | -1.0e-5% | 11.9 kOhm at 0.60 V | 6.11 mV |
| SG13G2 | ff_high_passives | -0.031% | -1.2e-5% | 2.84 kOhm at 0.61 V | 6.12 mV |
| SG13G2 | ff_hot_low_supply | -0.024% | -1.0e-5% | 3.08 kOhm at 0.53 V | 6.12 mV |

Every primitive row with a limit is met at every crossing.

## Attenuator

The shortest bench is `atten`. Each entry gives the worst step error and the least bandwidth over the four steps, against ±0.1 dB and 100 MHz.

| Kit | Corner | Step error | Bandwidth | Verdict |
| --- | --- | --- | --- | --- |
| SKY130 | ss_low_passives | -0.0069 dB | 87.6 MHz | bandwidth missed |
| SKY130 | ff_high_passives | -0.0054 dB | 136.7 MHz | met |
| SKY130 | ff_hot_low_supply | -0.0067 dB | 125.7 MHz | met |
| SG13G2 | ss_low_passives | +0.0022 dB | 147.6 MHz | met |
| SG13G2 | ff_high_passives | +0.0020 dB | 271.5 MHz | met |
| SG13G2 | ff_hot_low_supply | +0.0022 dB | 258.4 MHz | met |

On SKY130 the bandwidth at ss_low_passives misses for the same reason as at the specification's ss corners: at VDD/2 both devices of each transmission gate run near threshold with the hand sizes. Low passives shorten only the ladder's part of the source resistance. The miss is listed in `signoff/pending` with the SKY130 bandwidth row. The SG13G2 rows are of the design file's sizes, trial 170 of the attenuator's search with the switch nMOS widened.

## Runs

The figures come from these runs at commit 31131e3, one command a bench and corner. The delay command runs the 0.9 VDD row as well.

```
signoff sim signoff/crossing_KIT.toml delay --corner CORNER
signoff sim signoff/crossing_KIT.toml atten --corner CORNER
signoff sim signoff/crossing_primitives_KIT.toml BENCH --corner CORNER
```

where BENCH is mirror, resarray, tgate and pair. Every SG13G2 cell runs on the own extractor's reduced netlist, as in sign-off. The one exception is the SG13G2 resistor unit column. At commit 31131e3 `signoff` refuses the resistor array's own netlist (see `doc/extraction_sg13g2.md`), and `python -m surpa.measure.standin` stops on a configuration that includes a list of files. That column therefore comes from the same runs at commit df17822, where the array ran on Magic's RC extraction. Every other figure but the SG13G2 attenuator's reads the same at both commits.
