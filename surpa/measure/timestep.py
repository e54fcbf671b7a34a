"""Bench figures at a coarse time step against a 2 ps run."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa import kit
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
    "offset": {"vos_mv": ("absolute", 0.05)},
}

# the runs of each bench on each kit, at tt on the comparator's extracted netlists; make checks
# extracts only the C netlist on SG13G2, so its trip point is bisected on that one at 0.5 and 0.8 VDD.
# The trip points are bisected to 0.01 mV, because the bench's own 0.1 mV would move them by up
# to 0.05 mV between two time steps.
FINE = 1e-5
CASES = {
    "sky130": {
        "delay": [("strongarm", {"vid": 0.001}), ("strongarm", {"vid": -0.001})],
        "energy": [("strongarm", {})],
        "vicm": [("strongarm", {"vicm_frac": fraction}) for fraction in (0.5, 0.6, 0.7, 0.8)],
        "offset": [("strongarm", {"vicm_frac": 0.8, "resolution": FINE}),
                   ("strongarm_rc", {"vicm_frac": 0.5, "resolution": FINE}),
                   ("strongarm_rc", {"vicm_frac": 0.8, "resolution": FINE})],
    },
    "sg13g2": {
        "delay": [("strongarm", {"vid": 0.001}), ("strongarm", {"vid": -0.001})],
        "energy": [("strongarm", {})],
        "vicm": [("strongarm", {"vicm_frac": fraction}) for fraction in (0.5, 0.6, 0.7, 0.8)],
        "offset": [("strongarm", {"vicm_frac": fraction, "resolution": FINE}) for fraction in (0.5, 0.8)],
    },
}

# where make checks leaves each kit's extracted netlists, and where the runs go
EXTRACTED = {"sky130": Path("build/extracted"), "sg13g2": Path("build/extracted/sg13g2")}
WORK = {"sky130": Path("build/timestep"), "sg13g2": Path("build/timestep/sg13g2")}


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


def cases(kit_name):
    """The runs of every bench on KIT_NAME; raise for a kit without any."""
    if kit_name not in CASES:
        raise TimeStepError(f"no bench runs known for kit '{kit_name}'")
    return CASES[kit_name]


def jobs(steps, extracted, work, benches=None, kit_name="sky130"):
    """Run decks of every case of BENCHES on KIT_NAME at each step; returns {(bench, case index, step): (deck, folder)}.

    STEPS is a list for every bench, or a dict of lists by bench. BENCHES defaults to every bench.
    """
    kit_cases = cases(kit_name)
    supply = kit.load(kit_name).VDD
    decks = {}
    for bench in benches or kit_cases:
        for index, (cell, params) in enumerate(kit_cases[bench]):
            netlist = Path(extracted) / f"{cell}.spice"
            for step in (steps[bench] if isinstance(steps, dict) else steps):
                deck = ngspice.bench_deck(Path("benches") / f"{bench}.sp", cell, netlist, kit_name,
                                          dict(params, vdd=supply, tstep=step))
                decks[(bench, index, step)] = (deck, Path(work) / f"{bench}_{index}_{step}")
    return decks


def run_cases(steps, extracted, work, benches=None, workers=None, kit_name="sky130"):
    """Run the decks of jobs() in parallel, one thread each; returns {(bench, case index, step): output}."""
    decks = jobs(steps, extracted, work, benches, kit_name)
    print(f"running {len(decks)} bench runs on {kit_name} in {work}", flush=True)
    outputs = ngspice.run_all(decks, workers)
    failed = [f"{key}: {output}" for key, output in outputs.items() if isinstance(output, Exception)]
    if failed:
        raise TimeStepError("; ".join(failed))
    return outputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.timestep", description=__doc__)
    parser.add_argument("--kit", default="sky130", choices=sorted(CASES))
    parser.add_argument("--ladder", default=",".join(LADDER), help="coarse steps to try, comma-separated")
    parser.add_argument("--extracted", type=Path, help="default: build/extracted, or build/extracted/sg13g2")
    parser.add_argument("--work", type=Path, help="default: build/timestep, or build/timestep/sg13g2")
    parser.add_argument("--bench", action="append", choices=sorted(CASES["sky130"]), help="default: every bench")
    parser.add_argument("--workers", type=int, help="parallel runs; default: one a core")
    arguments = parser.parse_args(argv)
    steps = arguments.ladder.split(",")
    benches = arguments.bench or list(CASES[arguments.kit])
    extracted = arguments.extracted or EXTRACTED[arguments.kit]
    work = arguments.work or WORK[arguments.kit]

    try:
        outputs = run_cases([REFERENCE_STEP] + steps, extracted, work, benches, arguments.workers, arguments.kit)
        for bench in benches:
            holds = []
            for step in steps:
                deviations = []
                for index in range(len(CASES[arguments.kit][bench])):
                    for deviation in compare(bench, outputs[(bench, index, REFERENCE_STEP)], outputs[(bench, index, step)]):
                        print(f"{arguments.kit} {bench} case {index} at {step}: {deviation}")
                        deviations.append(deviation)
                holds.append(all(deviation.within for deviation in deviations))
            coarsest = coarsest_step(steps, holds) or "none"
            print(f"{arguments.kit} {bench}: coarsest step within tolerance {coarsest}; "
                  f"the deck sets {deck_step(Path('benches') / f'{bench}.sp')}")
    except (TimeStepError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
