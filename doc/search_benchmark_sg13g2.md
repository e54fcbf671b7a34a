# Area search benchmark on SG13G2

The search's TPE sampler is compared here with Optuna's random sampler, each with 50 trials for each seed. Both samplers run the same trial (layout area, offset and noise estimates, and ngspice on the schematic with the estimated wiring) and are held to the same targets, and neither study starts from the design file's sizes. The ratio is TPE's least feasible area over the random sampler's, so a ratio under 1 favours TPE. Where a sampler found no feasible trial, its least violation is the sum of the positive constraints of its nearest trial, on the scale that TPE ranks infeasible trials by.

| Seed | TPE least area (um2) | TPE feasible | Random least area (um2) | Random feasible | Ratio | TPE least violation | Random least violation |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 293.0 | 22 | 325.7 | 3 | 0.900 | 0.000 | 0.000 |
| 2 | 309.6 | 26 | 375.7 | 2 | 0.824 | 0.000 | 0.000 |
| 3 | 289.4 | 22 | 292.2 | 4 | 0.990 | 0.000 | 0.000 |

The geometric mean of the ratios over 3 seeds is 0.902.

The benchmark took 18 minutes on 2 workers. It was run at commit 2cc1385 with the following command:

```
python -m surpa.sizing.search benchmark --kit sg13g2 --trials 50 --seeds 1,2,3 --workers 2
```
