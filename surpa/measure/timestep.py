"""Bench figures at a coarse time step against a 2 ps run."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa.sim import ngspice

REFERENCE_STEP = "2p"
LADDER = ("5p", "10p", "20p", "50p")

# how far each printed figure may move from the reference run: a share in percent, an
# absolute amount in the figure's unit, or not at all
TOLERANCES = {
    "delay": {"td_ns": ("percent", 1.0), "loser_peak": ("percent", 1.0)},
    "energy": {"e_fj": ("percent", 1.0), "edp_fj_ns": ("percent", 1.0), "pdp_fj": ("percent", 1.0),
               "td_mean_ns": ("percent", 1.0)},
    "vicm": {"wrong": ("equal", 0.0), "loser_peak": ("percent", 1.0), "winner_peak": ("percent", 1.0)},
    "trip": {"vos_mv": ("absolute", 0.05)},
}

# the runs of each bench, on the comparator's C or RC netlist at tt
CASES = {
    "delay": [("strongarm", {"vid": 0.001}), ("strongarm", {"vid": -0.001})],
    "energy": [("strongarm", {})],
    "vicm": [("strongarm", {"vicm_frac": fraction}) for fraction in (0.5, 0.6, 0.7, 0.8)],
    "trip": [("strongarm", {"vicm_frac": 0.8}), ("strongarm_rc", {"vicm_frac": 0.5}), ("strongarm_rc", {"vicm_frac": 0.8})],
}


class TimeStepError(ValueError):
    """A run whose figures can't be compared."""


@dataclass
class Deviation:
    figure: str
    reference: float
    coarse: float
    kind: str
    limit: float

    @property
    def amount(self):
        if self.kind == "percent":
            if self.reference == 0:
                raise TimeStepError(f"{self.figure} is 0 in the reference run, so no share can be taken")
            return abs(self.coarse / self.reference - 1) * 100
        return abs(self.coarse - self.reference)

    @property
    def within(self):
        return self.amount <= self.limit

    def __str__(self):
        unit = "%" if self.kind == "percent" else ""
        return (f"{self.figure}: {self.reference:.6g} at {REFERENCE_STEP}, {self.coarse:.6g} coarse, "
                f"off by {self.amount:.3g}{unit} ({'within' if self.within else 'outside'} {self.limit:g}{unit})")


def compare(bench, reference_output, coarse_output):
    """Deviations of every figure of BENCH between the two runs' outputs."""
    if bench not in TOLERANCES:
        raise TimeStepError(f"no tolerances for bench {bench}")
    deviations = []
    for figure, (kind, limit) in TOLERANCES[bench].items():
        try:
            reference = ngspice.figure(reference_output, figure)
            coarse = ngspice.figure(coarse_output, figure)
        except ngspice.SimulationError as error:
            raise TimeStepError(f"{bench}: {error}") from None
        deviations.append(Deviation(figure, reference, coarse, kind, limit))
    return deviations


def coarsest_step(steps, holds):
    """The coarsest step of a ladder, finest first, up to which every step holds; None if the first fails."""
    if len(steps) != len(holds) or not steps:
        raise TimeStepError(f"{len(steps)} steps against {len(holds)} results")
    coarsest = None
    for step, held in zip(steps, holds):
        if not held:
            break
        coarsest = step
    return coarsest


def deck_step(bench_path):
    """The largest time step that a bench deck sets for itself."""
    found = re.findall(r"^\.param\b.*\btstep=(\S+)", Path(bench_path).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TimeStepError(f"{bench_path} sets tstep on {len(found)} .param lines, not one")
    return found[0]


def run_cases(steps, extracted, work, benches=tuple(CASES), workers=None):
    """Run every case of BENCHES at each step, in parallel; returns {(bench, case index, step): output}.

    STEPS is a list for every bench, or a dict of lists by bench.
    """
    jobs = {}
    for bench in benches:
        for index, (cell, params) in enumerate(CASES[bench]):
            netlist = Path(extracted) / f"{cell}.spice"
            for step in (steps[bench] if isinstance(steps, dict) else steps):
                deck = ngspice.bench_deck(Path("benches") / f"{bench}.sp", cell, netlist, "sky130", dict(params, tstep=step))
                jobs[(bench, index, step)] = (deck, Path(work) / f"{bench}_{index}_{step}")
    print(f"running {len(jobs)} bench runs in {work}", flush=True)
    outputs = ngspice.run_all(jobs, workers)
    failed = [f"{key}: {output}" for key, output in outputs.items() if isinstance(output, Exception)]
    if failed:
        raise TimeStepError("; ".join(failed))
    return outputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.timestep", description=__doc__)
    parser.add_argument("--ladder", default=",".join(LADDER), help="coarse steps to try, comma-separated")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/timestep"))
    parser.add_argument("--bench", action="append", choices=sorted(CASES), help="default: every bench")
    arguments = parser.parse_args(argv)
    steps = arguments.ladder.split(",")
    benches = arguments.bench or list(CASES)

    try:
        outputs = run_cases([REFERENCE_STEP] + steps, arguments.extracted, arguments.work, benches)
        for bench in benches:
            holds = []
            for step in steps:
                deviations = []
                for index in range(len(CASES[bench])):
                    for deviation in compare(bench, outputs[(bench, index, REFERENCE_STEP)], outputs[(bench, index, step)]):
                        print(f"{bench} case {index} at {step}: {deviation}")
                        deviations.append(deviation)
                holds.append(all(deviation.within for deviation in deviations))
            coarsest = coarsest_step(steps, holds) or "none"
            print(f"{bench}: coarsest step within tolerance {coarsest}; the deck sets {deck_step(Path('benches') / f'{bench}.sp')}")
    except (TimeStepError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
