"""Area search for the StrongARM comparator."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from surpa import design, kit as kits
from surpa.blocks import strongarm
from surpa.measure import symmetry
from surpa.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
OUT = Path("build/optimise")


class SearchError(RuntimeError):
    """A search that can't start, or a trial whose figures can't be read."""


# search space per kit: widths and lengths in nm, drawn on a log scale in whole steps of the grid,
# and fingers as (least, most, step); a device whose bounds are equal keeps that value, and the
# inverters and the input pair's dummies are taken from the kit's design file
@dataclass(frozen=True)
class Bounds:
    w_nm: tuple
    l_nm: tuple
    fingers: tuple


@dataclass(frozen=True)
class Space:
    grid_nm: int
    devices: dict


# The generator centres every row on the axis, so a SKY130 width or length off the 10 nm grid
# puts its halves off the kit's 5 nm grid, and it refuses the layout. The input pair's crossovers
# and the tail's clock contact on the axis both take fingers in multiples of 4.
SPACES = {
    "sky130": Space(10, {
        "input": Bounds((420, 4000), (150, 1000), (4, 8, 4)),
        "tail": Bounds((420, 4000), (150, 150), (4, 8, 4)),
        "latch_n": Bounds((420, 2000), (150, 500), (2, 4, 2)),
        "latch_p": Bounds((420, 2000), (150, 500), (2, 4, 2)),
        "reset": Bounds((420, 1000), (150, 150), (1, 1, 1)),
    }),
    "sg13g2": Space(10, {
        "input": Bounds((300, 4000), (130, 1000), (4, 8, 4)),
        "tail": Bounds((300, 4000), (130, 130), (4, 8, 4)),
        "latch_n": Bounds((300, 2000), (130, 500), (2, 4, 2)),
        "latch_p": Bounds((300, 2000), (130, 500), (2, 4, 2)),
        "reset": Bounds((300, 1000), (130, 130), (1, 1, 1)),
    }),
}

# the search's own targets, tighter than the specification's limits
TARGETS = {
    "offset_mv": 32.0,
    "noise_mv": 1.05,
    "delay_ns": 1.2,
    "delay_low_ns": 1.5,
    "energy_fj": 220.0,
    "wrong": 0,
    "wrong_low": 0,
}
CONSTRAINTS = ("build", "offset_mv", "noise_mv", "delay_ns", "delay_low_ns", "energy_fj", "wrong", "wrong_low")

# Figures that a kit's search records but holds to no target. On SKY130 no trial in 100 (seed 1)
# and none of the benchmark's 180 met both the 0.9 VDD delay at ss_cold and the energy target:
# every trial that decided within 1.5 ns there took 309 fJ or more at tt, over the specification's
# 250 fJ as well. The energy row binds and the low-supply rows are stretch rows, so SKY130 holds
# the binding targets alone and prints the low-supply figures beside them.
HELD_APART = {"sky130": ("delay_low_ns", "wrong_low")}

# Estimated wiring in fF on the schematic, from python -m surpa.sizing.search wiring --kit KIT on the
# extraction of the design file's sizes (220 um2 on SKY130, 242 um2 on SG13G2). Each net's value is
# its capacitance in the extracted netlist less that in the schematic, measured by a 100 MHz AC
# run in reset at tt, less its coupling to the mirror net, which is placed between the two nets so
# that it counts twice when they swing apart. On SKY130 the difference also holds the junctions,
# because the schematic gives its devices no diffusion area; on SG13G2 the models compute that
# area themselves and the difference is wiring alone. The tail and the clock are wired as well,
# because the clock's wiring alone is about a tenth of the energy. Mirror nets take equal values
# (the SG13G2 extraction has 14 aF more on xp than on xq), so that the imbalance on p is the only
# one. The values are held for every trial, so they overestimate a smaller layout's wiring.
WIRING_FF = {
    "sky130": {
        "ground": {"p": 5.04, "q": 5.04, "xp": 5.67, "xq": 5.67, "outp": 1.46, "outn": 1.46, "tail": 11.45, "clk": 6.49},
        "coupling": {("p", "q"): 1.18, ("xp", "xq"): 2.57, ("outp", "outn"): 0.0},
    },
    "sg13g2": {
        "ground": {"p": 3.31, "q": 3.31, "xp": 4.94, "xq": 4.94, "outp": 1.05, "outn": 1.05, "tail": 4.57, "clk": 5.87},
        "coupling": {("p", "q"): 1.32, ("xp", "xq"): 2.92, ("outp", "outn"): 0.0},
    },
}
WIRED_NETS = ("p", "q", "xp", "xq", "outp", "outn", "tail", "clk")
IMBALANCE_FF = 0.03
LOW_SUPPLY = 0.9
VICM_FRACTIONS = (0.5, 0.8)

# area given to a trial whose layout could not be built; it is infeasible in any case
NO_AREA_UM2 = 1e6
NOT_REACHED = 2.0


def space(kit_name):
    """The search space of a kit; any other kit name is refused."""
    if kit_name not in SPACES:
        raise SearchError(f"no search space for kit '{kit_name}'; known: {', '.join(sorted(SPACES))}")
    return SPACES[kit_name]


def fixed_devices(kit_name, design_dir=ROOT / "designs"):
    """The devices that the search keeps from the kit's design file."""
    space(kit_name)
    _, cells = design.load(design_dir / f"strongarm_{kit_name}.toml")
    return cells["strongarm"]


def draw(trial, kit_name, fixed):
    """Sizes for one trial, drawn by the study's sampler on the kit's grid."""
    kit_space = space(kit_name)
    devices = {}
    grid = kit_space.grid_nm
    for device, bounds in kit_space.devices.items():
        w_nm = grid * _suggest(trial, f"{device}_w_{grid}nm", [size // grid for size in bounds.w_nm], 1, True)
        l_nm = grid * _suggest(trial, f"{device}_l_{grid}nm", [size // grid for size in bounds.l_nm], 1, True)
        fingers = _suggest(trial, f"{device}_fingers", bounds.fingers[:2], bounds.fingers[2])
        devices[device] = design.Device(w_nm / 1000, l_nm / 1000, fingers, fixed[device].dummies)
    for device in ("inverter_n", "inverter_p"):
        devices[device] = fixed[device]
    return devices


def parameters_of(kit_name, devices):
    """The study's parameters that give DEVICES, or None where they lie off the kit's space."""
    kit_space = space(kit_name)
    grid = kit_space.grid_nm
    parameters = {}
    for device, bounds in kit_space.devices.items():
        entry = devices[device]
        for name, value, (least, most), step in ((f"{device}_w_{grid}nm", round(entry.w_um * 1000), bounds.w_nm, grid),
                                                 (f"{device}_l_{grid}nm", round(entry.l_um * 1000), bounds.l_nm, grid),
                                                 (f"{device}_fingers", entry.fingers, bounds.fingers[:2], bounds.fingers[2])):
            if not least <= value <= most or (value - least) % step:
                return None
            if least != most:
                parameters[name] = value // grid if name.endswith("nm") else value
    return parameters


def _suggest(trial, name, bounds, step, log=False):
    least, most = bounds
    if least == most:
        return least
    return trial.suggest_int(name, least, most, step=step, log=log)


# wiring and netlists

def wired_netlist(kit_name, devices, imbalance_ff=0.0):
    """The schematic netlist of the comparator with the estimated wiring, and IMBALANCE_FF more on p."""
    kit = kits.load(kit_name)
    wiring = WIRING_FF[kit_name]
    lines = ["* estimated wiring"]
    lines += [f"Cwire_{net} {net} vss {wiring['ground'][net]:.3f}f" for net in WIRED_NETS]
    lines += [f"Cwire_{first}_{second} {first} {second} {value:.3f}f"
              for (first, second), value in wiring["coupling"].items() if value > 0]
    if imbalance_ff:
        lines.append(f"Cimbalance p vss {imbalance_ff:.3f}f")
    text = strongarm.netlist(kit, devices, "strongarm")
    end = ".ends strongarm"
    if text.count(end) != 1:
        raise SearchError("the comparator's netlist has no single '.ends strongarm' line")
    return text.replace(end, "\n".join(lines) + "\n" + end)


def measure_wiring(kit_name, extracted, folder, design_dir=ROOT / "designs"):
    """Per net of WIRED_NETS: (capacitance added by extraction in fF, coupling to its mirror net in fF)."""
    kit = kits.load(kit_name)
    devices = fixed_devices(kit_name, design_dir)
    texts = {"schematic": strongarm.netlist(kit, devices), "extracted": Path(extracted).read_text()}
    inner = [net for net in WIRED_NETS if net != "clk"]
    totals = {}
    for name, text in texts.items():
        totals[name] = _node_capacitance_ff(kit_name, kit.VDD, text, Path(folder) / name, inner)
        totals[name] |= _node_capacitance_ff(kit_name, kit.VDD, text, Path(folder) / f"{name}_clk", ["clk"], False)
    coupling = _coupling_af(extracted)
    mirrors = {net: pair for pair in WIRING_FF[kit_name]["coupling"] for net in pair}
    added = {}
    for net in WIRED_NETS:
        between = float(coupling.get(frozenset(mirrors[net]), 0)) / 1000 if net in mirrors else 0.0
        added[net] = (totals["extracted"][net] - totals["schematic"][net], between)
    return added


def _node_capacitance_ff(kit_name, vdd, netlist_text, folder, nets, clock_source=True, frequency=1e8):
    # flatten the subcircuit so that a current source can drive each inner net; the clock is
    # held low by its source, or through 1 Gohm where it is measured itself
    body = [line for line in netlist_text.splitlines() if not line.lower().startswith((".subckt", ".ends"))]
    clock = "Vclk clk 0 0" if clock_source else "Rclk clk 0 1g"
    lines = ["* node capacitance of the comparator in reset", ngspice.model_header(kit_name).rstrip(), *body,
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", clock, f"Vinp inp 0 {vdd / 2}", f"Vinn inn 0 {vdd / 2}"]
    lines += [f"Iwire_{net} 0 {net} dc 0 ac 0" for net in nets]
    lines += [".control", "set num_threads=1"]
    for net in nets:
        lines += [f"alter iwire_{other} acmag={int(other == net)}" for other in nets]
        lines += [f"ac lin 1 {frequency} {frequency}",
                  f"let cap = imag(1 / v({net})) / (2 * pi * {frequency}) * 1e15",
                  f"echo cap_{net} = $&cap"]
    lines += ["quit", ".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", folder)
    return {net: ngspice.figure(output, f"cap_{net}") for net in nets}


def _coupling_af(netlist):
    """Capacitance in aF between each pair of nets, the pieces of a net folded into it."""
    totals = {}
    for _, line in symmetry.logical_lines(Path(netlist).read_text()):
        fields = line.split()
        if not fields[0].lower().startswith("c") or len(fields) != 4:
            continue
        first, second = (node.lower().split("__")[0] for node in fields[1:3])
        if first != second:
            key = frozenset((first, second))
            totals[key] = totals.get(key, 0) + symmetry.parse_capacitance_af(fields[3])
    return totals


# figures of one trial

@dataclass
class Result:
    number: int
    devices: dict
    area_um2: float = None
    build_error: str = None
    offset_mv: float = None
    noise_mv: float = None
    runs: dict = field(default_factory=dict)
    error: str = None
    seconds: float = 0.0
    held: tuple = ()

    def summary(self):
        """The figures held to the targets; a figure that was not reached is missing."""
        figures = {"area_um2": self.area_um2, "offset_mv": self.offset_mv, "noise_mv": self.noise_mv}
        delays = {name: [self.runs.get(f"{name}_{sign}") for sign in ("p1", "m1")] for name in ("delay", "delay_low")}
        for name, values in delays.items():
            if all(value is not None for value in values):
                figures[f"{name}_ns"] = worst_delay(values)
        for name, supply in (("wrong", ""), ("wrong_low", "low_")):
            wrong = [self.runs.get(f"wrong_{supply}{fraction}") for fraction in VICM_FRACTIONS]
            if all(value is not None for value in wrong):
                figures[name] = sum(wrong)
        if "energy" in self.runs:
            figures["energy_fj"] = self.runs["energy"]
        return {name: value for name, value in figures.items() if value is not None}

    def judged(self):
        """(constraints, misses): one value per CONSTRAINTS, at most zero where met, and the misses in words."""
        return judge(self.summary(), self.build_error, self.held)

    @property
    def feasible(self):
        if self.error:
            return False
        summary = self.summary()
        return not self.judged()[1] and all(name in summary for name in TARGETS)


def worst_delay(values):
    """The slowest of the delays; an undecided run counts as infinite."""
    if not values:
        raise SearchError("no delay to pick the worst of")
    return max(values)


def judge(summary, build_error=None, held=()):
    """Constraint values, each at most zero where its target is met, and the misses in words.
    A figure named in HELD is recorded but its constraint is zero and it is no miss.

    TPE ranks infeasible trials by the sum of their constraints, so a trial that stopped early
    must rank behind one that got further. A miss counts as its relative excess x, or a quarter
    for each wrong decision, taken as x / (1 + x) to stay under 1. An undecided delay counts
    1 more, graded in the same way by the nominal delay where that was decided, and a figure
    that was not reached counts 2.
    """
    constraints, misses = [1.0 if build_error else 0.0], [f"layout: {build_error}"] if build_error else []
    for name in CONSTRAINTS[1:]:
        target = TARGETS[name]
        value = summary.get(name)
        if name in held:
            constraints.append(0.0)
            continue
        if value is None:
            constraints.append(NOT_REACHED)
            continue
        if value > target:
            misses.append(f"{name} {value:.4g} over {target:g}")
        if name in ("wrong", "wrong_low"):
            constraints.append(_below_one(value / 4))
        elif math.isinf(value):
            nominal = summary.get("delay_ns", math.inf) if name == "delay_low_ns" else math.inf
            constraints.append(1.0 + _below_one(nominal / TARGETS["delay_ns"]))
        elif value > target:
            constraints.append(_below_one(value / target - 1))
        else:
            constraints.append(value / target - 1)
    return tuple(constraints), misses


def _below_one(excess):
    return 1.0 if math.isinf(excess) else excess / (1 + excess)


def read_delay(output):
    """td_ns from a delay run, or infinity where the winner never crossed 50% in its half period."""
    if re.search(r"^td_ns\s*=\s*failed\s*$", output, re.MULTILINE | re.IGNORECASE) and \
            re.search(r"measure\s+twin\s+when.*out of interval", output, re.IGNORECASE):
        return math.inf
    return ngspice.figure(output, "td_ns")


def read_wrong(output):
    """The count of wrong decisions from a vicm run."""
    value = ngspice.figure(output, "wrong")
    if value < 0 or value != int(value):
        raise ngspice.SimulationError(f"ngspice printed wrong = {value}, which is no count")
    return int(value)


def read_energy(output):
    value = ngspice.figure(output, "e_fj")
    if value <= 0:
        raise ngspice.SimulationError(f"ngspice printed e_fj = {value}, which is no energy")
    return value


# the runs of one trial, in two stages: the delays first, and the decisions and energy only where
# every delay is met
def _stages(kit_name):
    vdd = kits.load(kit_name).VDD
    low = round(LOW_SUPPLY * vdd, 4)
    cold = {"temp": -40, "process": "ss"}
    delays = [(f"delay{supply}_{sign}", "delay", False, {"vdd": level, "vid": vid}, cold, read_delay)
              for supply, level in (("", vdd), ("_low", low)) for sign, vid in (("p1", 1e-3), ("m1", -1e-3))]
    decisions = [(f"wrong_{supply}{fraction}", "vicm", True, {"vdd": level, "vid": 1e-3, "vicm_frac": fraction}, cold, read_wrong)
                 for supply, level in (("", vdd), ("low_", low)) for fraction in VICM_FRACTIONS]
    energy = [("energy", "energy", False, {"vdd": vdd, "vid": 1e-3}, {"temp": 27, "process": "tt"}, read_energy)]
    return [delays, decisions + energy]


def estimate(kit_name, devices):
    """(offset 3 sigma in mV, noise sigma in mV) from the delay model and the mismatch fit."""
    from surpa.sizing import mismatch, model

    # Leave the wiring out of the model, because with it the model's noise reads 0.40 and 0.29 mV
    # at the design files' sizes against the noise bench's 0.46 and 0.49 mV after extraction, and
    # without it 0.68 and 0.39 mV. Less capacitance also lowers the gain that the latch's offset
    # is divided by, so both estimates err on the high side.
    figures = model.estimate(kit_name, devices, corner="tt", vid_v=1e-3)
    offset = mismatch.offset_estimate_mv(kit_name, devices, figures.preamp_gain)
    for name, value in (("offset", offset), ("noise", figures.noise_sigma_mv)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SearchError(f"the {name} estimate is {value!r}, which is no positive number")
    return float(offset), float(figures.noise_sigma_mv)


def evaluate(kit_name, entries, workers):
    """Results of trials given as (number, devices, folder), with the ngspice runs of all of them
    shared among WORKERS processes."""
    kit = kits.load(kit_name)
    start = time.monotonic()
    results = []
    for number, devices, folder in entries:
        result = Result(number, devices, held=HELD_APART.get(kit_name, ()))
        results.append(result)
        try:
            result.area_um2 = strongarm.layout(kit, devices).area_um2
        except Exception as error:  # every build error makes the trial infeasible, with its message
            result.build_error = f"{type(error).__name__}: {error}"
            continue
        try:
            result.offset_mv, result.noise_mv = estimate(kit_name, devices)
        except Exception as error:
            result.error = f"estimate: {type(error).__name__}: {error}"

    # simulate what the estimates leave feasible
    pending = {result.number: (result, Path(folder)) for result, (_, _, folder) in zip(results, entries)
               if not result.build_error and not result.error and not result.judged()[1]}
    for stage in _stages(kit_name):
        jobs, readers = {}, {}
        for number, (result, folder) in pending.items():
            folder.mkdir(parents=True, exist_ok=True)
            netlists = {}
            for imbalance in (False, True):
                path = folder / f"strongarm{'_imbalance' * imbalance}.spice"
                path.write_text(wired_netlist(kit_name, result.devices, IMBALANCE_FF if imbalance else 0.0))
                netlists[imbalance] = path
            for name, bench, imbalance, params, corner, reader in stage:
                deck = ngspice.bench_deck(BENCHES / f"{bench}.sp", "strongarm", netlists[imbalance], kit_name,
                                          params, **corner)
                jobs[(number, name)] = (deck, folder / name)
                readers[(number, name)] = reader
        outputs = ngspice.run_all(jobs, workers) if jobs else {}
        for (number, name), output in outputs.items():
            result = pending[number][0]
            try:
                if isinstance(output, Exception):
                    raise output
                result.runs[name] = readers[(number, name)](output)
            except ngspice.SimulationError as error:
                message = f"{name}: {error}"
                result.error = f"{result.error}; {message}" if result.error else message
        pending = {number: entry for number, entry in pending.items()
                   if not entry[0].error and not entry[0].judged()[1]}

    seconds = (time.monotonic() - start) / max(1, len(results))
    for result in results:
        result.seconds = seconds
    return results


def describe(result):
    """One line on a trial for the progress log."""
    summary = result.summary()
    parts = [f"trial {result.number}"]
    if result.build_error:
        parts.append(f"no layout ({result.build_error})")
    else:
        parts.append(f"{summary['area_um2']:.1f} um2")
    for name, unit in (("offset_mv", "mV offset"), ("noise_mv", "mV noise"), ("delay_ns", "ns"),
                       ("delay_low_ns", "ns at 0.9 VDD"), ("energy_fj", "fJ"), ("wrong", "wrong"),
                       ("wrong_low", "wrong at 0.9 VDD")):
        if name in summary:
            parts.append(f"{summary[name]:.4g} {unit}")
    if result.error:
        parts.append(f"FAILED: {result.error}")
    else:
        misses = result.judged()[1]
        parts.append("feasible" if result.feasible else "infeasible" + (f" ({'; '.join(misses)})" if misses else ""))
    return ", ".join(parts)


# the study

def make_sampler(name, seed):
    if name == "tpe":
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SearchError(f"no sampler '{name}'; known: tpe random")


def default_storage(kit_name, folder=None):
    folder = Path(folder or OUT / kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{folder.resolve() / 'study.db'}"


def search(kit_name, trials, seed=1, workers=2, storage=None, study_name=None, sampler="tpe", folder=None,
           restart=False, from_design=True, log=print):
    """Run the study until it holds TRIALS trials; returns the study. A new study's first trial is
    the design file's own sizes where FROM_DESIGN is set."""
    space(kit_name)
    folder = Path(folder or OUT / kit_name)
    storage = storage or default_storage(kit_name, folder)
    study_name = study_name or f"strongarm_{kit_name}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if restart and study_name in optuna.study.get_all_study_names(storage):
        optuna.delete_study(study_name=study_name, storage=storage)
    study = optuna.create_study(storage=optuna.storages.RDBStorage(storage), study_name=study_name,
                                direction="minimize", sampler=make_sampler(sampler, seed), load_if_exists=True)
    fixed = fixed_devices(kit_name)
    log(f"{kit_name}: study {study_name} in {storage}, {len(study.trials)} of {trials} trials there, "
        f"{sampler} sampler, seed {seed}, {workers} workers")

    # Start from the design file's sizes, because without a feasible point among its first trials
    # TPE settles on the finger counts that it happened to draw there.
    if from_design and not study.trials:
        start = parameters_of(kit_name, fixed)
        if start is None:
            log(f"{kit_name}: the design file's sizes lie off the search space; the study starts without them")
        else:
            study.enqueue_trial(start)

    # ask one batch per pass, drawn in order, so that a seed and a worker count give the same trials
    # an enqueued trial waits until it is asked for, so it is not counted as held
    drawn = tuple(state for state in optuna.trial.TrialState if state != optuna.trial.TrialState.WAITING)
    while (held := len(study.get_trials(deepcopy=False, states=drawn))) < trials:
        batch = []
        for _ in range(min(workers, trials - held)):
            trial = study.ask()
            batch.append((trial, draw(trial, kit_name, fixed)))
        entries = [(trial.number, devices, folder / f"trial_{trial.number}") for trial, devices in batch]
        for (trial, _), result in zip(batch, evaluate(kit_name, entries, workers)):
            _tell(study, trial, result)
            log(describe(result))
    return study


def _tell(study, trial, result):
    constraints, misses = result.judged()
    trial.set_user_attr("sizes", {name: vars(device) for name, device in result.devices.items()})
    trial.set_user_attr("figures", {name: value for name, value in result.summary().items() if math.isfinite(value)})
    trial.set_user_attr("runs", {name: value if math.isfinite(value) else "no decision"
                                 for name, value in result.runs.items()})
    # Set each constraint on the trial, which TPE reads; Optuna 5 deprecates constraints_func for it.
    for name, value in zip(CONSTRAINTS, constraints):
        trial.set_constraint(name, value)
    trial.set_user_attr("misses", misses)
    trial.set_user_attr("feasible", result.feasible)
    trial.set_user_attr("seconds", round(result.seconds, 2))
    if result.build_error:
        trial.set_user_attr("build_error", result.build_error)
    if result.error:
        trial.set_user_attr("error", result.error)
        print(f"trial {result.number} FAILED: {result.error}", file=sys.stderr)
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
        return
    study.tell(trial, result.area_um2 if result.area_um2 is not None else NO_AREA_UM2)


def ranking(study):
    """The feasible finished trials, least area first."""
    done = [trial for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
            if trial.user_attrs.get("feasible")]
    return sorted(done, key=lambda trial: (trial.user_attrs["figures"]["area_um2"], trial.number))


def failed(study):
    return study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.FAIL,))


def closest(study, count=5):
    """The infeasible finished trials that miss their targets least, by the sum of their constraints."""
    done = [trial for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
            if not trial.user_attrs.get("feasible") and trial.constraints]
    return sorted(done, key=lambda trial: (sum(value for value in trial.constraints.values() if value > 0),
                                           trial.number))[:count]


# design files and the ranking

def _number(value):
    return str(value) if isinstance(value, int) else repr(round(float(value), 4))


def device_lines(devices):
    lines = []
    for name in design.STRONGARM_DEVICES:
        device = devices[name]
        fields = [f"w_um = {_number(device.w_um)}", f"l_um = {_number(device.l_um)}", f"fingers = {int(device.fingers)}"]
        if device.dummies:
            fields.append(f"dummies = {int(device.dummies)}")
        lines.append(f"{name} = {{ {', '.join(fields)} }}")
    return lines


def design_table(devices):
    """The TOML text of a [strongarm] table in the form of the design files."""
    return "\n".join(["[strongarm]", *device_lines(devices)]) + "\n"


def devices_of(sizes):
    return {name: design.Device(**values) for name, values in sizes.items()}


def write_ranking(study, path, command, kit_name):
    ranked = ranking(study)
    every = study.get_trials(deepcopy=False)
    lines = [f"# {command}", f'kit = "{kit_name}"', f'study = "{study.study_name}"', f"trials = {len(every)}",
             f"feasible = {len(ranked)}", f"failed = {len(failed(study))}", ""]
    for rank, trial in enumerate(ranked, start=1):
        lines += ["[[trial]]", f"rank = {rank}", f"number = {trial.number}"]
        lines += [f"{name} = {_number(value)}" for name, value in trial.user_attrs["figures"].items()]
        lines += ["", "[trial.strongarm]", *device_lines(devices_of(trial.user_attrs["sizes"])), ""]
    for trial in closest(study):
        lines += ["[[closest]]", f"number = {trial.number}", f"misses = {json.dumps(trial.user_attrs['misses'])}"]
        lines += [f"{name} = {_number(value)}" for name, value in trial.user_attrs["figures"].items()]
        lines += ["", "[closest.strongarm]", *device_lines(devices_of(trial.user_attrs["sizes"])), ""]
    for trial in failed(study):
        lines += ["[[failed]]", f"number = {trial.number}", f"error = {json.dumps(trial.user_attrs.get('error', ''))}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return ranked


def read_ranking(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"cannot read the ranking {path}: {error}") from error
    return data


# confirmation on a copy of the project

BINDING_ROWS = ("delay", "offset", "noise", "energy", "decision", "area")


def commit():
    """HEAD's short hash, and whether tracked files differ from it; read it before a long run."""
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    return result.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def with_sizes(design_text, devices):
    """A design file's text with its [strongarm] table replaced by DEVICES."""
    match = re.search(r"^\[strongarm\]\n(?:[^\[#\s].*\n?)*", design_text, re.MULTILINE)
    if match is None:
        raise SearchError("the design file has no [strongarm] table")
    return design_text[:match.start()] + design_table(devices) + design_text[match.end():]


def binding_rows(report_path, limits_path):
    """{row: (value, limit text, status, text)} for each binding row of a sign-off report."""
    try:
        report = json.loads(Path(report_path).read_text())
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, ValueError) as error:
        raise SearchError(f"cannot read {report_path} or {limits_path}: {error}") from error
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    bounds = {row["name"]: row for row in limits.get("spec", [])}
    rows = {}
    for name in BINDING_ROWS:
        item = items.get(name)
        bound = bounds.get(name, {})
        limit = " and ".join(f"{word} {bound[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in bound) + (f" {bound['unit']}" if "unit" in bound else "")
        if item is None:
            rows[name] = (None, limit, "missing", "the report has no such row")
            continue
        rows[name] = (report.get("figures", {}).get(f"spec.{name}"), limit, item["status"], item["text"])
    return rows


def _call(command, folder, log_path, log=print):
    log(f"  in {folder}: {' '.join(command)}")
    environment = dict(os.environ, PATH=f"{Path(folder).resolve() / '.venv/bin'}:{os.environ['PATH']}",
                       OMP_NUM_THREADS="1")
    with open(log_path, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT, text=True)
    return result.returncode, Path(log_path).read_text()


def confirm_trial(kit_name, trial, folder, jobs=2, cores="2-7", log=print):
    """Lay out, extract and sign off one ranked trial on a copy of the project; returns a record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = devices_of(trial["strongarm"])
    pin = ["taskset", "-c", cores]
    record = {"trial": trial["number"], "devices": devices, "folder": folder, "commands": [], "rows": {}, "rc": None,
              "passed": False, "problems": [], "estimates": trial}

    # copy the project without its builds, and set the trial's sizes
    subprocess.run(["rsync", "-a", "--delete", "--exclude", "/build/", "--exclude", "/.venv", f"{ROOT}/", f"{folder}/"],
                   check=True)
    venv = folder / ".venv"
    if not venv.is_symlink():
        venv.symlink_to(ROOT / ".venv")
    design_path = folder / "designs" / f"strongarm_{kit_name}.toml"
    design_path.write_text(with_sizes(design_path.read_text(), devices))

    steps = [("make_layout", pin + ["make", "layout"]),
             ("signoff", pin + ["signoff", "run", f"signoff/strongarm_{kit_name}.toml", "--only", "spec", "-j", str(jobs)])]
    if kit_name == "sky130":
        # extract into a folder of its own, because signoff empties its --out folder first
        steps += [("extract_rc", pin + ["signoff", "extract", "signoff/strongarm_sky130.toml", "strongarm_rc",
                                        "strongarm_mirror", "-j", str(jobs), "--out", "build/signoff/extract_rc"]),
                  ("rc_offset", pin + [".venv/bin/python", "-m", "surpa.measure.rc_offset",
                                       "build/extracted/strongarm_rc.spice", "build/extracted/strongarm_mirror.spice",
                                       "--work", "build/rc_offset"])]
    for name, command in steps:
        record["commands"].append(" ".join(command))
        code, output = _call(command, folder, folder / f"confirm_{name}.log", log)
        if name == "make_layout" and code:
            record["problems"].append(f"make layout exited with {code}; see {folder / 'confirm_make_layout.log'}")
            return record
        if name == "signoff":
            report = folder / "build" / "signoff" / f"strongarm_{kit_name}" / "report.json"
            try:
                record["rows"] = binding_rows(report, folder / "signoff" / f"strongarm_{kit_name}.limits.toml")
                figures = json.loads(report.read_text()).get("figures", {})
                record["stretch"] = {name.removeprefix("spec."): value for name, value in figures.items()
                                     if name.startswith("spec.") and name.removeprefix("spec.") not in BINDING_ROWS}
            except (SearchError, OSError, ValueError) as error:
                record["problems"].append(str(error))
            record["verdict"] = output.strip().splitlines()[-1] if output.strip() else "no output"
        if name == "extract_rc" and code:
            record["problems"].append(f"signoff extract exited with {code}")
        if name == "rc_offset":
            lines = [line for line in output.splitlines() if line.strip()]
            record["rc"] = (code == 0 and "rc offset: pass" in lines, lines)
    record["problems"] += problems_of(kit_name, record["rows"], record["rc"], record.get("stretch"))
    record["passed"] = not record["problems"]
    return record


# stretch rows that the search holds as targets, at 0.9 VDD and ss_cold, and their bounds
LOW_SUPPLY_ROWS = {"delay_low_supply": ("delay_low_ns", TARGETS["delay_low_ns"]),
                   "decision_low_supply": ("wrong_low", TARGETS["wrong_low"])}


def problems_of(kit_name, rows, rc, stretch=None):
    """What keeps a trial from being confirmed: a binding row that is missing or did not pass, a
    low-supply stretch row over the search's target or missing where the kit holds it, and on SKY130
    an RC offset check that did not pass."""
    problems = [f"{row}: no row in the report" for row in BINDING_ROWS if row not in rows]
    for row, (name, bound) in LOW_SUPPLY_ROWS.items():
        value = (stretch or {}).get(row)
        if name in HELD_APART.get(kit_name, ()):
            continue
        if value is None:
            problems.append(f"{row}: no figure in the report")
        elif value > bound:
            problems.append(f"{row}: {value:.4g} over the search's target of {bound:g}")
    problems += [f"{row}: {status}, {text}" for row, (_, _, status, text) in rows.items() if status != "pass"]
    if kit_name == "sky130" and not (rc and rc[0]):
        problems.append("the RC offset check did not pass" if rc else "the RC offset check did not run")
    return problems


# the search's figure beside each binding row, where it has one
ESTIMATES = {"delay": "delay_ns", "offset": "offset_mv", "noise": "noise_mv", "energy": "energy_fj", "decision": "wrong",
             "area": "area_um2"}


def confirmation_text(kit_name, records, command, search_command, ranking_data, revision=None, design_devices=None):
    chosen = next((record for record in records if record["passed"]), None)
    design_devices = design_devices or fixed_devices(kit_name)
    lines = [f"# Confirmation of the area search on {kit_name.upper() if kit_name == 'sky130' else 'SG13G2'}", ""]
    if not records:
        lines += [f"The search found no feasible trial in {ranking_data.get('trials')} trials, so nothing was "
                  "confirmed and the sizes in the design file stay as they are. These trials missed their targets least:", "",
                  "| Trial | Area (um2) | Misses |", "| --- | --- | --- |"]
        lines += [f"| {trial['number']} | {trial['area_um2']:.1f} | {'; '.join(trial['misses'])} |"
                  for trial in ranking_data.get("closest", [])]
        lines.append("")
    elif chosen:
        lines += [f"Trial {chosen['trial']} of the ranking is confirmed. Its layout was built, extracted and run on "
                  "every binding row of the specification with `signoff` in a copy of the project"
                  + (", and the own RC offset check was run on its layout and mirror image." if kit_name == "sky130" else "."),
                  f"These sizes are the [strongarm] table of designs/strongarm_{kit_name}.toml."
                  if design_table(chosen["devices"]) == design_table(design_devices)
                  else "The sizes below are not yet in the design file.", ""]
    else:
        lines += ["No trial of the ranking was confirmed. The sizes in the design file stay as they are.", ""]
    for record in records:
        lines += [f"## Trial {record['trial']}: {'confirmed' if record['passed'] else 'not confirmed'}", "",
                  "| Device | W per finger (um) | L (um) | Fingers | Dummies |", "| --- | --- | --- | --- | --- |"]
        for name in design.STRONGARM_DEVICES:
            device = record["devices"][name]
            lines.append(f"| {name} | {device.w_um:g} | {device.l_um:g} | {device.fingers} | {device.dummies} |")
        lines += ["", "The search's figures are its estimates at its own corners; the figures after extraction are the "
                  "worst over the specification's corners and samples.", "",
                  "| Row | Search | After extraction | Limit | Status |", "| --- | --- | --- | --- | --- |"]
        for row, (value, limit, status, text) in record["rows"].items():
            shown = "none" if value is None else f"{value:.4g}"
            estimate = record["estimates"].get(ESTIMATES[row])
            lines.append(f"| {row} | {'' if estimate is None else f'{estimate:.4g}'} | {shown} | {limit} | {status} |")
        if record.get("stretch"):
            lines += ["", "The stretch rows, which gate nothing, read as follows (worst over their corners).", "",
                      "| Stretch row | Figure |", "| --- | --- |"]
            lines += [f"| {name} | {value:.4g} |" for name, value in record["stretch"].items()]
        if record["rc"] is not None:
            lines += ["", "The RC offset check printed:", "", "```", *record["rc"][1], "```"]
        if record["problems"]:
            lines += ["", "It was not confirmed because of the following:", ""]
            lines += [f"- {problem}" for problem in record["problems"]]
        lines += ["", "The design file's table for these sizes is:", "", "```toml", design_table(record["devices"]).rstrip(), "```",
                  "", f"The runs are in `{record['folder']}`, which ran:", "", "```", *record["commands"], "```", ""]
    lines += ["## Commands", "", "```", search_command, command, "```", "",
              f"Commit {revision or commit()} was read from the project when the confirmation started.", ""]
    return "\n".join(lines)


def confirm(kit_name, tries=3, jobs=2, cores="2-7", folder=None, log=print):
    folder = Path(folder or OUT / kit_name)
    data = read_ranking(folder / "ranking.toml")
    if data.get("kit") != kit_name:
        raise SearchError(f"{folder / 'ranking.toml'} holds kit {data.get('kit')!r}, not {kit_name}")
    trials = data.get("trial", [])
    if not trials:
        log(f"{kit_name}: {folder / 'ranking.toml'} holds no feasible trial, so there is nothing to confirm")
    records = []
    for trial in trials[:tries]:
        log(f"{kit_name}: confirming trial {trial['number']} ({trial['area_um2']} um2)")
        record = confirm_trial(kit_name, trial, folder / f"confirm_{trial['number']}", jobs, cores, log)
        records.append(record)
        for problem in record["problems"]:
            log(f"  {problem}")
        if record["passed"]:
            log(f"  confirmed; the design file's table would be:\n{design_table(record['devices'])}")
            break
    search_command = Path(folder / "ranking.toml").read_text().splitlines()[0].lstrip("# ")
    return records, search_command, data


# benchmark of TPE against random sampling

def benchmark(kit_name, trials, seeds, workers=2, log=print):
    """{(sampler, seed): (best feasible area or None, feasible count, failed count, least violation)}."""
    folder = OUT / kit_name / "benchmark"
    storage = default_storage(kit_name, folder)
    outcome = {}
    for seed in seeds:
        for sampler in ("tpe", "random"):
            name = f"benchmark_{kit_name}_{sampler}_seed{seed}_trials{trials}"
            study = search(kit_name, trials, seed, workers, storage, name, sampler, folder / f"{sampler}_seed{seed}",
                           restart=True, from_design=False, log=log)
            ranked = ranking(study)
            best = ranked[0].user_attrs["figures"]["area_um2"] if ranked else None
            nearest = closest(study, 1)
            least = sum(value for value in nearest[0].constraints.values() if value > 0) if nearest else 0.0
            outcome[(sampler, seed)] = (best, len(ranked), len(failed(study)), 0.0 if ranked else least)
            log(f"{sampler}, seed {seed}: best {best} um2, {len(ranked)} feasible of {trials}")
    return outcome


def benchmark_text(kit_name, trials, seeds, outcome, command, minutes, workers=2, revision=None):
    kit_title = "SKY130" if kit_name == "sky130" else "SG13G2"
    lines = [f"# Area search benchmark on {kit_title}", "",
             f"The search's TPE sampler is compared here with Optuna's random sampler, each with {trials} trials "
             "for each seed. Both samplers run the same trial (layout area, offset and noise estimates, and ngspice "
             "on the schematic with the estimated wiring) and are held to the same targets, and neither study starts "
             "from the design file's sizes. The ratio is TPE's least feasible area over the random sampler's, so a "
             "ratio under 1 favours TPE. Where a sampler found no feasible trial, its least violation is the sum of "
             "the positive constraints of its nearest trial, on the scale that TPE ranks infeasible trials by."
             + (" As in the search on this kit, the delay and the decisions at 0.9 VDD are recorded but held to no target."
                if HELD_APART.get(kit_name) else ""), "",
             "| Seed | TPE least area (um2) | TPE feasible | Random least area (um2) | Random feasible | Ratio "
             "| TPE least violation | Random least violation |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    ratios = []
    for seed in seeds:
        tpe, random = outcome[("tpe", seed)], outcome[("random", seed)]
        ratio = tpe[0] / random[0] if tpe[0] and random[0] else None
        if ratio:
            ratios.append(ratio)
        shown = [f"{value:.1f}" if value else "none" for value in (tpe[0], random[0])]
        lines.append(f"| {seed} | {shown[0]} | {tpe[1]} | {shown[1]} | {random[1]} | "
                     f"{f'{ratio:.3f}' if ratio else 'undefined'} | {tpe[3]:.3f} | {random[3]:.3f} |")
    if ratios:
        mean = math.exp(sum(math.log(ratio) for ratio in ratios) / len(ratios))
        lines += ["", f"The geometric mean of the ratios over {_count(len(ratios), 'seed')} is {mean:.3f}."]
    else:
        lines += ["", "No seed gave both samplers a feasible trial, so no ratio of areas is defined."]
    failures = sum(value[2] for value in outcome.values())
    if failures:
        lines += ["", f"{_count(failures, 'trial')} failed and counted as neither feasible nor infeasible."]
    lines += ["", f"The benchmark took {minutes:.0f} minutes on {workers} workers. It was started at commit {revision or commit()} with "
              "the following command:", "", "```", command, "```", ""]
    return "\n".join(lines)


def _count(number, noun):
    return f"{number} {noun}" + "s" * (number != 1)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.sizing.search", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the study and write the ranking")
    run_parser.add_argument("--kit", required=True)
    run_parser.add_argument("--trials", type=int, default=80,
                            help="trials the study holds when the run stops; 80 take about 20 minutes on SKY130")
    run_parser.add_argument("--seed", type=int, default=1, help="give each machine that shares a study its own seed")
    run_parser.add_argument("--workers", type=int, default=2, help="ngspice processes at a time")
    run_parser.add_argument("--storage", help="an Optuna RDB URL, such as postgresql://user@host/db; "
                                              "default sqlite in build/optimise/KIT/study.db")
    run_parser.add_argument("--study-name")
    run_parser.add_argument("--restart", action="store_true", help="delete the study's trials first")
    confirm_parser = commands.add_parser("confirm", help="sign off the best trials on copies of the project")
    confirm_parser.add_argument("--kit", required=True)
    confirm_parser.add_argument("--tries", type=int, default=3)
    confirm_parser.add_argument("--jobs", type=int, default=2)
    confirm_parser.add_argument("--cores", default="2-7", help="the cores given to taskset")
    bench_parser = commands.add_parser("benchmark", help="TPE against random sampling")
    bench_parser.add_argument("--kit", required=True)
    bench_parser.add_argument("--trials", type=int, default=30)
    bench_parser.add_argument("--seeds", default="1,2,3")
    bench_parser.add_argument("--workers", type=int, default=2)
    wiring_parser = commands.add_parser("wiring", help="capacitance that extraction adds on the wired nets")
    wiring_parser.add_argument("--kit", required=True)
    wiring_parser.add_argument("--extracted", type=Path)
    arguments = parser.parse_args(argv)
    command = "python -m surpa.sizing.search " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    try:
        space(arguments.kit)
        if arguments.command == "run":
            start = time.monotonic()
            study = search(arguments.kit, arguments.trials, arguments.seed, arguments.workers, arguments.storage,
                           arguments.study_name, restart=arguments.restart)
            minutes = (time.monotonic() - start) / 60
            path = OUT / arguments.kit / "ranking.toml"
            ranked = write_ranking(study, path, command, arguments.kit)
            print(f"{len(study.trials)} trials, {len(ranked)} feasible, {len(failed(study))} failed; "
                  f"this run took {minutes:.1f} min; wrote {path}")
            if ranked:
                best = ranked[0]
                print(f"least area: trial {best.number}, {best.user_attrs['figures']['area_um2']:.1f} um2")
            for trial in closest(study, 3) if not ranked else []:
                print(f"closest: trial {trial.number}, {trial.user_attrs['figures']['area_um2']:.1f} um2, "
                      f"{'; '.join(trial.user_attrs['misses'])}")
            return 1 if failed(study) else 0
        if arguments.command == "confirm":
            revision = commit()
            records, search_command, data = confirm(arguments.kit, arguments.tries, arguments.jobs, arguments.cores)
            path = Path("designs") / f"strongarm_{arguments.kit}.confirm.md"
            path.write_text(confirmation_text(arguments.kit, records, command, search_command, data, revision))
            print(f"wrote {path}")
            chosen = next((record for record in records if record["passed"]), None)
            if chosen is None:
                print("no trial was confirmed", file=sys.stderr)
                return 1
            print(f"chosen: trial {chosen['trial']}\n{design_table(chosen['devices'])}")
            return 0
        if arguments.command == "benchmark":
            seeds = [int(seed) for seed in arguments.seeds.split(",")]
            revision = commit()
            start = time.monotonic()
            outcome = benchmark(arguments.kit, arguments.trials, seeds, arguments.workers)
            path = Path("doc") / f"search_benchmark_{arguments.kit}.md"
            minutes = (time.monotonic() - start) / 60
            path.write_text(benchmark_text(arguments.kit, arguments.trials, seeds, outcome, command, minutes,
                                           arguments.workers, revision))
            print(f"wrote {path}")
            return 0
        if arguments.command == "wiring":
            extracted = arguments.extracted or Path(
                {"sky130": "build/extracted/strongarm.spice", "sg13g2": "build/sg13g2/extracted/strongarm.spice"}[arguments.kit])
            added = measure_wiring(arguments.kit, extracted, OUT / arguments.kit / "wiring")
            for net, (difference, coupling) in added.items():
                print(f"{net}: {difference:.2f} fF added, {coupling:.2f} fF to its mirror net, "
                      f"{difference - coupling:.2f} fF to ground")
            return 0
    except (SearchError, design.DesignError, kits.UnknownKit, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
