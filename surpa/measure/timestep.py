"""Bench figures at a coarse step against a fine reference run."""

import argparse
import importlib.util
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from surpa import kit
from surpa.sim import ngspice

BENCHES = Path("benches")
NOISE_BENCH = Path(__file__).resolve().parents[2] / "benches" / "noise.py"


class TimeStepError(ValueError):
    """A run whose figures can't be compared."""


@dataclass(frozen=True)
class Ladder:
    """The bench setting that a run's cost follows, its reference value and the coarser values tried, finest first."""
    parameter: str
    reference: str
    steps: tuple


TRANSIENT = Ladder("tstep", "2p", ("5p", "10p", "20p", "50p"))

# The atten bench is an AC sweep, whose corner is interpolated between the points of a decade.
# The noise bench holds its noise samples for NOISE_STEP, so its time step can't be coarser. Its
# reference runs at 1 ps, because at 2 ps ngspice stops with a time step too small.
LADDERS = {
    "atten": Ladder("points", "200", ("100", "50", "20", "10", "5")),
    "noise": Ladder("step", "1p", ("5p", "10p", "20p")),
}

# how far each printed figure may move from the reference run: a share in percent, an
# absolute amount in the figure's unit, or not at all
TOLERANCES = {
    "delay": {"td_ns": ("percent", 1.0), "loser_peak": ("percent", 1.0)},
    "energy": {"e_fj": ("percent", 1.0), "edp_fj_ns": ("percent", 1.0), "pdp_fj": ("percent", 1.0),
               "td_mean_ns": ("percent", 1.0)},
    "vicm": {"wrong": ("equal", 0.0), "loser_peak": ("percent", 1.0), "winner_peak": ("percent", 1.0)},
    "offset": {"vos_mv": ("absolute", 0.05)},
    "icmr": {"icmr_v": ("equal", 0.0), "fom_fj_ns": ("percent", 1.0)},
    "icmr_point": {"wrong": ("equal", 0.0), "delay_ns": ("percent", 1.0)},
    "kickback": {"kick_mv": ("percent", 1.0)},
    # a tenth of the step error row's 0.1 dB
    "atten": {"step_error_db": ("absolute", 0.01), "bw_mhz": ("percent", 1.0)},
    "atten_decide": {"wrong": ("equal", 0.0), "loser_peak": ("percent", 1.0), "winner_peak": ("percent", 1.0)},
    # Both runs share one noise record, so only the step moves a decision. A trip point moved by
    # 0.05 mV, the offset bench's bound, turns about 4% of the decisions at Vid = 0 for a sigma of
    # 0.5 mV, which is one decision in the case's 20.
    "noise": {"high_count": ("absolute", 1.0), "reset_variance": ("percent", 1.0)},
}


@dataclass(frozen=True)
class Case:
    """One run of a bench: the cell on its Xdut line, the deck's parameters, further cells that the deck
    instantiates, edits of the deck's lines (pattern, replacement), the figures it prints (a key of
    TOLERANCES, by default the bench) and whether make checks runs it."""
    cell: str
    params: dict = field(default_factory=dict)
    cells: tuple = ()
    edits: tuple = ()
    figures: str = ""
    checks: bool = True


def icmr_point(fraction):
    """Edits that make the icmr deck run the single Vicm FRACTION of VDD, print its count of wrong
    decisions and its worst delay, and stop."""
    offset = round(abs(fraction - 0.5) / 0.05)
    if not 0 <= fraction <= 1 or abs(offset * 0.05 - abs(fraction - 0.5)) > 1e-9:
        raise TimeStepError(f"Vicm {fraction} VDD is no point of the icmr sweep")
    index = offset if fraction <= 0.5 else 10 + offset
    return ((r"^let index = 0$", f"let index = {index}"),
            (r'^(\s*)(echo "icmr point: .*)$', r"\1\2\n\1print wrong delay_ns\n\1quit"))


def attenuator_step(step):
    """Edits that make the atten deck run one STEP of the attenuator."""
    return ((r"^foreach step 0 1 2 3$", f"foreach step {step}"),)


def decision_step(step):
    """Edits that hold the atten_decide deck at STEP from the start and judge its decision 3 alone, +1 mV
    after -50 mV, which gives the whole deck's highest loser peak on both kits."""
    return ((r"^Vs0 s0 0 .*$", f"Vs0 s0 0 {{vdd*{step % 2}}}"),
            (r"^Vs1 s1 0 .*$", f"Vs1 s1 0 {{vdd*{step // 2}}}"),
            (r"^\.tran \{tstep\} \{17\.5\*period\} 0 \{tstep\}$", ".tran {tstep} {3*period} 0 {tstep}"),
            (r"^foreach k 3 5 7 9 11 13 15 17$", "foreach k 3"))


# The runs of each bench on each kit at tt. The trip points are bisected to 0.01 mV, because the
# bench's own 0.1 mV would move them by up to 0.05 mV between two steps. Where a whole deck is too
# slow for make checks, make checks runs only the case that sets its figure: the lowest Vicm that
# passes (the next lower point never decides), the attenuator step with the least bandwidth, and
# the decision at step 2 that gives the highest loser peak.
FINE = 1e-5
CASES = {
    "sky130": {
        "delay": [Case("strongarm", {"vid": 0.001}), Case("strongarm", {"vid": -0.001})],
        "energy": [Case("strongarm")],
        "vicm": [Case("strongarm", {"vicm_frac": fraction}) for fraction in (0.5, 0.6, 0.7, 0.8)],
        "offset": [Case("strongarm", {"vicm_frac": 0.8, "resolution": FINE}),
                   Case("strongarm_rc", {"vicm_frac": 0.5, "resolution": FINE}),
                   Case("strongarm_rc", {"vicm_frac": 0.8, "resolution": FINE})],
        "icmr": [Case("strongarm", checks=False),
                 Case("strongarm", edits=icmr_point(0.45), figures="icmr_point"),
                 Case("strongarm", edits=icmr_point(0.4), figures="icmr_point", checks=False)],
        "kickback": [Case("strongarm")],
        "atten": [Case("attenuator", checks=False), Case("attenuator", edits=attenuator_step(1))],
        "atten_decide": [Case("attenuator", cells=("strongarm",), checks=False),
                         Case("attenuator", cells=("strongarm",), edits=decision_step(2))],
        "noise": [Case("strongarm", {"vid": 0.0, "decisions": 20, "seed": 101})],
    },
    "sg13g2": {
        "delay": [Case("strongarm", {"vid": 0.001}), Case("strongarm", {"vid": -0.001})],
        "energy": [Case("strongarm")],
        "vicm": [Case("strongarm", {"vicm_frac": fraction}) for fraction in (0.5, 0.6, 0.7, 0.8)],
        "offset": [Case("strongarm", {"vicm_frac": fraction, "resolution": FINE}) for fraction in (0.5, 0.8)],
        "icmr": [Case("strongarm", checks=False),
                 Case("strongarm", edits=icmr_point(0.35), figures="icmr_point"),
                 Case("strongarm", edits=icmr_point(0.3), figures="icmr_point", checks=False)],
        "kickback": [Case("strongarm")],
        "atten": [Case("attenuator", checks=False), Case("attenuator", edits=attenuator_step(1))],
        "atten_decide": [Case("attenuator", cells=("strongarm",), checks=False),
                         Case("attenuator", cells=("strongarm",), edits=decision_step(2))],
        "noise": [Case("strongarm", {"vid": 0.0, "decisions": 20, "seed": 101})],
    },
}

# where each kit's sign-off netlists lie after make layout and make checks, and where the runs go
EXTRACTED = {"sky130": Path("build/extracted"), "sg13g2": Path("build/sg13g2/extracted")}
WORK = {"sky130": Path("build/timestep"), "sg13g2": Path("build/timestep/sg13g2")}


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
        return (f"{self.figure}: {self.reference:.6g} at the reference, {self.coarse:.6g} coarse, "
                f"off by {self.amount:.3g}{unit} ({'within' if self.within else 'outside'} {self.limit:g}{unit})")


def ladder(bench):
    """The ladder that BENCH is held to."""
    return LADDERS.get(bench, TRANSIENT)


def compare(figures, reference_output, coarse_output):
    """Deviations of every figure in TOLERANCES[FIGURES] between the two runs' outputs."""
    if figures not in TOLERANCES:
        raise TimeStepError(f"no tolerances for bench {figures}")
    deviations = []
    for figure, (kind, limit) in TOLERANCES[figures].items():
        try:
            reference = ngspice.figure(reference_output, figure)
            coarse = ngspice.figure(coarse_output, figure)
        except ngspice.SimulationError as error:
            raise TimeStepError(f"{figures}: {error}") from None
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


def deck_step(bench_path, parameter="tstep"):
    """The value of PARAMETER, by default the largest time step, that a bench deck sets for itself."""
    found = re.findall(rf"^\.param\b.*\b{parameter}=(\S+)", Path(bench_path).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TimeStepError(f"{bench_path} sets {parameter} on {len(found)} .param lines, not one")
    return found[0]


def bench_step(bench, folder=BENCHES):
    """The step that BENCH sets for itself: its deck's ladder parameter, or the noise bench's NOISE_STEP."""
    if bench == "noise":
        return f"{noise_bench().NOISE_STEP * 1e12:g}p"
    return deck_step(Path(folder) / f"{bench}.sp", ladder(bench).parameter)


def seconds(step):
    """A time such as '20p' in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pn]?)", step.strip().lower())
    if not match:
        raise TimeStepError(f"unreadable time step '{step}'")
    return float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]


def cases(kit_name, checks_only=False):
    """{bench: [(index, case)]} on KIT_NAME, only those that make checks runs where CHECKS_ONLY is set;
    raise for a kit without any."""
    if kit_name not in CASES:
        raise TimeStepError(f"no bench runs known for kit '{kit_name}'")
    return {bench: [(index, case) for index, case in enumerate(bench_cases) if case.checks or not checks_only]
            for bench, bench_cases in CASES[kit_name].items()}


def edited(text, edits):
    """TEXT with each (pattern, replacement) applied; raise unless every pattern matches exactly one line."""
    try:
        return ngspice.edited(text, edits)
    except ngspice.SimulationError as error:
        raise TimeStepError(str(error)) from None


def case_deck(bench, case, extracted, kit_name, params):
    """The run deck of CASE, with the netlists of its further cells included after its own."""
    netlist = Path(extracted) / f"{case.cell}.spice"
    deck = ngspice.bench_deck(BENCHES / f"{bench}.sp", case.cell, netlist, kit_name, params)
    for cell in case.cells:
        other = Path(extracted) / f"{cell}.spice"
        if not other.is_file():
            raise ngspice.SimulationError(f"{other} does not exist")
        own = f".include {netlist.resolve()}\n"
        deck = deck.replace(own, own + f".include {other.resolve()}\n", 1)
    return edited(deck, case.edits)


# noise bench

def noise_bench():
    """benches/noise.py as a module."""
    if not NOISE_BENCH.is_file():
        raise TimeStepError(f"{NOISE_BENCH} does not exist")
    specification = importlib.util.spec_from_file_location("noise_bench", NOISE_BENCH)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def noise_sources(bench, header, netlist, cell, vdd, work, temp=27):
    """The ports, transistors and noise sources of CELL at the bench's bias, set as benches/noise.py sets them."""
    kt = bench.BOLTZMANN * (temp + bench.KELVIN)
    ports, transistors = bench.read_cell(netlist.read_text(), cell)
    switches = bench.reset_switches(transistors)

    # reset conductances and the hold voltage of xp and xq
    biased = bench.simulate(bench.bias_deck(header, netlist, cell, vdd, transistors), work / "bias")
    conductance = {node: ngspice.figure(biased, f"reset_g_{node}") for node in bench.RESET_NETS}
    vth_p = float(np.mean([abs(bench.operating_value(biased, device, "vth")) for device in bench.latch_pmos(transistors)]))
    plot = bench.read_raw(work / "bias" / "bias.raw")
    *_, hold_v = bench.pre_amplification(plot.time, plot.vector("v(clk)"), plot.vector("v(xdut.xp)"),
                                         plot.vector("v(xdut.xq)"), vdd, vth_p)

    # gm at the held bias
    held = bench.simulate(bench.hold_deck(header, netlist, cell, vdd, transistors, ports, hold_v), work / "hold")
    shares = {node: list(switches.values()).count(node) for node in bench.RESET_NETS}
    sources = {}
    for device in transistors:
        if device.name in switches:
            node = switches[device.name]
            density, phase = 4 * kt * max(conductance[node], 0.0) / shares[node], "low"
        else:
            density, phase = 4 * kt * device.gamma * max(bench.operating_value(held, device, "gm"), 0.0), "high"
        sources[device.name] = (bench.noise_amplitude(density, bench.NOISE_STEP), phase)
    return ports, transistors, sources


def noise_decks(case, steps, extracted, work, kit_name):
    """The noise bench's sweep deck of CASE at each time step, with the noise held for NOISE_STEP and seeded
    alike in every run."""
    bench = noise_bench()
    for step in steps:
        if seconds(step) > bench.NOISE_STEP * (1 + 1e-9):
            raise TimeStepError(f"the noise bench can't step by {step}, coarser than its noise samples "
                                f"({bench.NOISE_STEP:g} s)")
    netlist = (Path(extracted) / f"{case.cell}.spice").resolve()
    if not netlist.is_file():
        raise ngspice.SimulationError(f"{netlist} does not exist")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(ngspice.model_header(kit_name))
    vdd = kit.load(kit_name).VDD
    try:
        ports, transistors, sources = noise_sources(bench, header, netlist, case.cell, vdd, work)
    except (bench.NoiseBenchError, bench.RawFileError) as error:
        raise TimeStepError(f"noise bench bias: {error}") from None
    text = bench.sweep_deck(header, netlist, case.cell, vdd, transistors, ports, case.params["vid"], case.params["seed"],
                            sources, bench.NOISE_STEP, case.params["decisions"])
    return {step: edited(text, [(r"^tran (\S+) (\S+) 0 (\S+)$", rf"tran {step} \2 0 {step}")]) for step in steps}


def noise_figures(output, folder, case, vdd):
    """OUTPUT with the count of high decisions and the variance of the reset samples on p from the run in FOLDER."""
    bench = noise_bench()
    try:
        bench.check_output(output, folder)
        count, samples = bench.read_point(Path(folder) / "point.raw", vdd, bench.NOISE_STEP, case.params["decisions"])
    except bench.NoiseBenchError as error:
        raise TimeStepError(f"noise: {error}") from None
    return output + f"high_count = {count}\nreset_variance = {np.var(samples):.6g}\n"


# runs

def jobs(steps, extracted, work, benches=None, kit_name="sky130", checks_only=False):
    """Run decks of the cases of BENCHES on KIT_NAME at each step; returns {(bench, case index, step): (deck, folder)}.

    STEPS is a list for every bench, or a dict of lists by bench. BENCHES defaults to every bench, and
    CHECKS_ONLY leaves out the cases that make checks does not run. The noise bench's bias is run here,
    because its sources follow from it.
    """
    kit_cases = cases(kit_name, checks_only)
    supply = kit.load(kit_name).VDD
    decks = {}
    for bench in benches or kit_cases:
        bench_steps = steps[bench] if isinstance(steps, dict) else steps
        for index, case in kit_cases[bench]:
            if bench == "noise":
                texts = noise_decks(case, bench_steps, extracted, Path(work) / f"noise_{index}_bias", kit_name)
            else:
                texts = {step: case_deck(bench, case, extracted, kit_name,
                                         dict(case.params, vdd=supply, **{ladder(bench).parameter: step}))
                         for step in bench_steps}
            for step, text in texts.items():
                decks[(bench, index, step)] = (text, Path(work) / f"{bench}_{index}_{step}")
    return decks


def run_decks(decks, kit_name, workers=None):
    """Run the decks of jobs() in parallel, one thread each; returns {(bench, case index, step): output or the
    exception of a run that failed or can't be read}."""
    outputs = ngspice.run_all(decks, workers)

    # read the noise runs' decisions and reset samples
    supply = kit.load(kit_name).VDD
    for (bench, index, step), output in outputs.items():
        if bench == "noise" and not isinstance(output, Exception):
            try:
                outputs[(bench, index, step)] = noise_figures(output, decks[(bench, index, step)][1],
                                                              CASES[kit_name][bench][index], supply)
            except TimeStepError as error:
                outputs[(bench, index, step)] = error
    return outputs


def run_cases(steps, extracted, work, benches=None, workers=None, kit_name="sky130", checks_only=False):
    """Run the decks of jobs() in parallel; returns {(bench, case index, step): output}, or raises if any run failed."""
    decks = jobs(steps, extracted, work, benches, kit_name, checks_only)
    print(f"running {len(decks)} bench runs on {kit_name} in {work}", flush=True)
    outputs = run_decks(decks, kit_name, workers)
    failed = [f"{key}: {output}" for key, output in outputs.items() if isinstance(output, Exception)]
    if failed:
        raise TimeStepError("; ".join(failed))
    return outputs


def deviations(kit_name, bench, index, outputs, reference, step):
    """Deviations of case INDEX of BENCH at STEP from its REFERENCE run in OUTPUTS."""
    case = CASES[kit_name][bench][index]
    return compare(case.figures or bench, outputs[(bench, index, reference)], outputs[(bench, index, step)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.timestep", description=__doc__)
    parser.add_argument("--kit", default="sky130", choices=sorted(CASES))
    parser.add_argument("--ladder", help="coarse steps to try, comma-separated; default: the bench's own ladder")
    parser.add_argument("--extracted", type=Path, help="default: build/extracted, or build/sg13g2/extracted")
    parser.add_argument("--work", type=Path, help="default: build/timestep, or build/timestep/sg13g2")
    parser.add_argument("--bench", action="append", choices=sorted(CASES["sky130"]), help="default: every bench")
    parser.add_argument("--checks-only", action="store_true", help="only the cases that make checks runs")
    parser.add_argument("--workers", type=int, help="parallel runs; default: one a core")
    arguments = parser.parse_args(argv)
    benches = arguments.bench or list(CASES[arguments.kit])
    ladders = {bench: arguments.ladder.split(",") if arguments.ladder else list(ladder(bench).steps) for bench in benches}
    extracted = arguments.extracted or EXTRACTED[arguments.kit]
    work = arguments.work or WORK[arguments.kit]

    try:
        started = time.monotonic()
        outputs = run_cases({bench: [ladder(bench).reference] + steps for bench, steps in ladders.items()},
                            extracted, work, benches, arguments.workers, arguments.kit, arguments.checks_only)
        print(f"{len(outputs)} runs took {time.monotonic() - started:.1f} s")
        kit_cases = cases(arguments.kit, arguments.checks_only)
        for bench in benches:
            reference, steps = ladder(bench).reference, ladders[bench]
            holds = []
            for step in steps:
                found = []
                for index, _ in kit_cases[bench]:
                    for deviation in deviations(arguments.kit, bench, index, outputs, reference, step):
                        print(f"{arguments.kit} {bench} case {index} at {step} against {reference}: {deviation}")
                        found.append(deviation)
                holds.append(all(deviation.within for deviation in found))
            coarsest = coarsest_step(steps, holds) or "none"
            print(f"{arguments.kit} {bench}: coarsest {ladder(bench).parameter} within tolerance {coarsest}; "
                  f"the bench sets {bench_step(bench)}")
    except (TimeStepError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
