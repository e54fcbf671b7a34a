# Area search benchmark on SKY130

The search's TPE sampler is compared here with Optuna's random sampler, each with 30 trials for each seed. Both samplers run the same trial (layout area, offset and noise estimates, and ngspice on the schematic with the estimated wiring) and are held to the same targets, and neither study starts from the design file's sizes. The ratio is TPE's least feasible area over the random sampler's, so a ratio under 1 favours TPE. Where a sampler found no feasible trial, its least violation is the sum of the positive constraints of its nearest trial, on the scale that TPE ranks infeasible trials by.

| Seed | TPE least area (um2) | TPE feasible | Random least area (um2) | Random feasible | Ratio | TPE least violation | Random least violation |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | none | 0 | none | 0 | undefined | 0.991 | 0.410 |
| 2 | none | 0 | none | 0 | undefined | 1.087 | 1.160 |
| 3 | none | 0 | none | 0 | undefined | 0.331 | 0.452 |

No seed gave both samplers a feasible trial, so no ratio of areas is defined.

The benchmark took 31 minutes on 2 workers. It was run at commit 2cc1385 with the following command:

```
python -m surpa.sizing.search benchmark --kit sky130 --trials 30 --seeds 1,2,3 --workers 2
```
