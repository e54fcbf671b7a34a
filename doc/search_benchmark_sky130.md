# Area search benchmark on SKY130

The search's TPE sampler is compared here with Optuna's random sampler, each with 30 trials for each seed. Both samplers run the same trial (layout area, offset and noise estimates, and ngspice on the schematic with the estimated wiring) and are held to the same targets, and neither study starts from the design file's sizes. The ratio is TPE's least feasible area over the random sampler's, so a ratio under 1 favours TPE. Where a sampler found no feasible trial, its least violation is the sum of the positive constraints of its nearest trial, on the scale that TPE ranks infeasible trials by. As in the search on this kit, the delay and the decisions at 0.9 VDD are recorded but held to no target.

| Seed | TPE least area (um2) | TPE feasible | Random least area (um2) | Random feasible | Ratio | TPE least violation | Random least violation |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | none | 0 | none | 0 | undefined | 0.210 | 0.410 |
| 2 | none | 0 | none | 0 | undefined | 0.210 | 0.156 |
| 3 | none | 0 | none | 0 | undefined | 0.191 | 0.233 |

No seed gave both samplers a feasible trial, so no ratio of areas is defined.

The benchmark took 52 minutes on 2 workers. It was started on the working tree after commit 2cc1385, whose search code was then committed as 6cf1085, with the following command:

```
python -m surpa.sizing.search benchmark --kit sky130 --trials 30 --seeds 1,2,3 --workers 2
```
