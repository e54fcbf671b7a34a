"""Area search for the attenuator."""

import argparse
import json
import shlex
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import optuna

from surpa import design, kit as kits
from surpa.blocks import attenuator
from surpa.sim import ngspice
from surpa.sizing.search import (NO_AREA_UM2, NOT_REACHED, SearchError, _below_one, _number, closest, default_storage,
                                 failed, make_sampler, ranking)

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "atten.sp"
OUT = Path("build/optimise")


# search space per kit in nm, drawn on a log scale in whole steps of GRID_NM, and the gates' fingers
@dataclass(frozen=True)
class Space:
    resistor_w_nm: tuple
    resistor_l_nm: tuple
    gate_w_nm: tuple
    fingers: tuple


GRID_NM = 10

# Magic flags every SKY130 unit shorter than 0.55 um under poly.1a, so the least length is 0.55 um
# rather than the kit's 0.35 um. Where the kit models each resistor width on its own, the search
# draws among those widths within the bounds. The gates take 2 fingers or more, because the layout
# finds no free gate position for every Metal3 trunk of a one-finger gate.
SPACES = {
    "sky130": Space((350, 5730), (550, 3000), (420, 20000), (2, 8)),
    "sg13g2": Space((500, 6000), (500, 3000), (300, 20000), (2, 8)),
}

# targets at every corner, with margin for the bandwidth that extraction costs
STEP_ERROR_DB = 0.08
BANDWIDTH_MHZ = 115.0
CONSTRAINTS = ("build", "step_error_db", "bw_mhz")
CORNERS = ("tt", "ss_cold", "ff_hot")


def space(kit_name):
    """The search space of a kit; any other kit name is refused."""
    if kit_name not in SPACES:
        raise SearchError(f"no search space for kit '{kit_name}'; known: {', '.join(sorted(SPACES))}")
    return SPACES[kit_name]


def hand_sizes(kit_name, design_dir=ROOT / "designs"):
    space(kit_name)
    _, cells = design.load(design_dir / f"strongarm_{kit_name}.toml")
    if design.ATTENUATOR not in cells:
        raise SearchError(f"designs/strongarm_{kit_name}.toml has no [attenuator] table")
    return cells[design.ATTENUATOR]


def corners(kit_name, limits_dir=ROOT / "signoff"):
    """{corner: (process, vdd, temp)} of CORNERS, read from the kit's specification."""
    path = limits_dir / f"strongarm_{kit_name}.limits.toml"
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("corner", [])}
        return {name: (rows[name]["process"], rows[name]["vdd"], rows[name]["temp"]) for name in CORNERS}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SearchError(f"cannot read the corners {', '.join(CORNERS)} from {path}: {error!r}") from error


def draw(trial, kit_name, hand):
    """Sizes for one trial; the gates' length and the inverters are the design file's."""
    kit_space = space(kit_name)
    modelled = getattr(kits.load(kit_name), "RES_MODELS", None)
    least, most = kit_space.resistor_w_nm
    if modelled:
        width = trial.suggest_categorical("resistor_w_nm", [width for width in sorted(modelled) if least <= width <= most])
    else:
        width = GRID_NM * trial.suggest_int(f"resistor_w_{GRID_NM}nm", least // GRID_NM, most // GRID_NM, log=True)
    length, wn, wp = (GRID_NM * trial.suggest_int(f"{name}_{GRID_NM}nm", bounds[0] // GRID_NM, bounds[1] // GRID_NM,
                                                  log=True)
                      for name, bounds in (("resistor_l", kit_space.resistor_l_nm), ("gate_wn", kit_space.gate_w_nm),
                                           ("gate_wp", kit_space.gate_w_nm)))
    fingers = trial.suggest_int("gate_fingers", *kit_space.fingers)
    return design.Attenuator(design.Resistor(width / 1000, length / 1000),
                             design.Gate(wn / 1000, wp / 1000, hand.gate.l_um, fingers), hand.inverter_n, hand.inverter_p)


# figures of one trial

def read_bench(output):
    """{step_error_db, bw_mhz} that one run of the bench printed, each the worst over the four steps."""
    figures = {name: ngspice.figure(output, name) for name in ("step_error_db", "bw_mhz")}
    if figures["bw_mhz"] <= 0:
        raise ngspice.SimulationError(f"ngspice printed bw_mhz = {figures['bw_mhz']}, which is no bandwidth")
    return figures


def worst(figures):
    """The step error of largest magnitude and the least bandwidth over every corner of CORNERS."""
    missing = [name for name in CORNERS if name not in figures]
    if missing:
        raise SearchError(f"no bench figures at {', '.join(missing)}")
    return {"step_error_db": max((figures[name]["step_error_db"] for name in CORNERS), key=abs),
            "bw_mhz": min(figures[name]["bw_mhz"] for name in CORNERS)}


def judge(summary, build_error=None):
    """Constraint values, each at most zero where its target is met, and the misses in words.

    A miss counts as its relative excess x taken as x / (1 + x), as the comparator's search does,
    a figure that was not reached counts 2, and a layout that could not be built 1 more.
    """
    constraints, misses = [1.0 if build_error else 0.0], [f"layout: {build_error}"] if build_error else []
    for name in CONSTRAINTS[1:]:
        value = summary.get(name)
        if value is None:
            constraints.append(NOT_REACHED)
            continue
        if name == "step_error_db":
            excess = abs(value) / STEP_ERROR_DB - 1
            text = f"step_error_db {value:.4g} past ±{STEP_ERROR_DB:g}"
        else:
            excess = BANDWIDTH_MHZ / value - 1
            text = f"bw_mhz {value:.4g} under {BANDWIDTH_MHZ:g}"
        if excess > 0:
            misses.append(text)
        constraints.append(_below_one(excess) if excess > 0 else excess)
    return tuple(constraints), misses


@dataclass
class Result:
    number: int
    sizes: design.Attenuator
    area_um2: float = None
    build_error: str = None
    figures: dict = field(default_factory=dict)
    error: str = None

    def summary(self):
        summary = {} if self.area_um2 is None else {"area_um2": self.area_um2}
        if not self.error and self.figures:
            summary |= worst(self.figures)
        return summary

    @property
    def feasible(self):
        return not self.error and not self.build_error and not judge(self.summary())[1] and "bw_mhz" in self.summary()


def evaluate(kit_name, entries, workers):
    """Results of trials given as (number, sizes, folder), with every bench run shared among WORKERS processes."""
    kit = kits.load(kit_name)
    settings = corners(kit_name)
    results, jobs = {}, {}
    for number, sizes, folder in entries:
        result = results[number] = Result(number, sizes)
        try:
            result.area_um2 = attenuator.layout(kit, sizes).area_um2
        except Exception as error:  # every build error makes the trial infeasible, with its message
            result.build_error = f"{type(error).__name__}: {error}"
            continue

        # one run at each corner on the schematic
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "attenuator.spice"
        netlist.write_text(attenuator.netlist(kit, sizes))
        for name, (process, vdd, temp) in settings.items():
            deck = ngspice.bench_deck(BENCH, "attenuator", netlist, kit_name, {"vdd": vdd}, temp=temp, process=process)
            jobs[(number, name)] = (deck, folder / name)

    # read every corner's figures, and record each run that failed
    for (number, name), output in (ngspice.run_all(jobs, workers) if jobs else {}).items():
        result = results[number]
        try:
            if isinstance(output, Exception):
                raise output
            result.figures[name] = read_bench(output)
        except ngspice.SimulationError as error:
            result.error = "; ".join(filter(None, (result.error, f"{name}: {error}")))
    return list(results.values())


def describe(result):
    """One line on a trial for the progress log."""
    parts = [f"trial {result.number}",
             f"no layout ({result.build_error})" if result.build_error else f"{result.area_um2:.1f} um2"]
    for name, figures in result.figures.items():
        parts.append(f"{name} {figures['step_error_db']:.3g} dB {figures['bw_mhz']:.1f} MHz")
    if result.error:
        parts.append(f"FAILED: {result.error}")
    else:
        misses = judge(result.summary(), result.build_error)[1]
        parts.append("feasible" if result.feasible else f"infeasible ({'; '.join(misses)})")
    return ", ".join(parts)


# the study

def search(kit_name, trials, seed=1, workers=2, storage=None, study_name=None, folder=None, log=print):
    """Run the study until it holds TRIALS trials; returns the study."""
    hand = hand_sizes(kit_name)
    corners(kit_name)
    folder = Path(folder or OUT / f"attenuator_{kit_name}")
    storage = storage or default_storage(kit_name, folder)
    study_name = study_name or f"attenuator_{kit_name}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(storage=optuna.storages.RDBStorage(storage), study_name=study_name,
                                direction="minimize", sampler=make_sampler("tpe", seed), load_if_exists=True)
    log(f"{kit_name}: study {study_name} in {storage}, {len(study.trials)} of {trials} trials there, "
        f"seed {seed}, {workers} workers")

    # ask one batch per pass, so that a seed and a worker count give the same trials
    while (held := len(study.trials)) < trials:
        batch = [study.ask() for _ in range(min(workers, trials - held))]
        entries = [(trial.number, draw(trial, kit_name, hand), folder / f"trial_{trial.number}") for trial in batch]
        for trial, result in zip(batch, evaluate(kit_name, entries, workers)):
            _tell(study, trial, result)
            log(describe(result))
    return study


def _tell(study, trial, result):
    constraints, misses = judge(result.summary(), result.build_error)
    trial.set_user_attr("sizes", asdict(result.sizes))
    trial.set_user_attr("figures", result.summary())
    trial.set_user_attr("corners", result.figures)
    for name, value in zip(CONSTRAINTS, constraints):
        trial.set_constraint(name, value)
    trial.set_user_attr("misses", misses)
    trial.set_user_attr("feasible", result.feasible)
    if result.build_error:
        trial.set_user_attr("build_error", result.build_error)
    if result.error:
        trial.set_user_attr("error", result.error)
        print(f"trial {result.number} FAILED: {result.error}", file=sys.stderr)
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
        return
    study.tell(trial, result.area_um2 if result.area_um2 is not None else NO_AREA_UM2)


# the ranking and the design file's table

def table_lines(sizes):
    """The lines of an [attenuator] table in the form of the design files, from its dict of parts."""
    lines = []
    for part, keys in design.ATTENUATOR_PARTS.items():
        values = sizes[part]
        order = [key for key in ("w_um", "wn_um", "wp_um", "l_um", "fingers") if key in keys]
        lines.append(f"{part} = {{ {', '.join(f'{key} = {_number(values[key])}' for key in order)} }}")
    return lines


def write_ranking(study, path, command, kit_name):
    ranked = ranking(study)
    lines = [f"# {command}", f'kit = "{kit_name}"', f'study = "{study.study_name}"', f"trials = {len(study.trials)}",
             f"feasible = {len(ranked)}", f"failed = {len(failed(study))}", ""]
    for kind, trials in (("trial", ranked), ("closest", closest(study))):
        for rank, trial in enumerate(trials, start=1):
            lines += [f"[[{kind}]]", f"rank = {rank}" if kind == "trial" else f"misses = {json.dumps(trial.user_attrs['misses'])}",
                      f"number = {trial.number}"]
            lines += [f"{name} = {float(f'{value:.5g}')!r}" for name, value in trial.user_attrs["figures"].items()]
            lines += ["", f"[{kind}.attenuator]", *table_lines(trial.user_attrs["sizes"]), ""]
    for trial in failed(study):
        lines += ["[[failed]]", f"number = {trial.number}", f"error = {json.dumps(trial.user_attrs.get('error', ''))}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return ranked


def best_table(path):
    """The [attenuator] table of the ranking's least-area trial, in the form of the design files."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"cannot read the ranking {path}: {error}") from error
    if not data.get("trial"):
        raise SearchError(f"{path} holds no feasible trial")
    best = data["trial"][0]
    header = (f"# trial {best['number']} of {data['trials']}: {best['area_um2']:.1f} um2, step error "
              f"{best['step_error_db']:.2g} dB, {best['bw_mhz']:.1f} MHz on the schematic at the worst of "
              f"{', '.join(CORNERS)}")
    return "\n".join([header, "[attenuator]", *table_lines(best["attenuator"])]) + "\n"


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.sizing.atten_search", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the study and write the ranking")
    run_parser.add_argument("--kit", required=True)
    run_parser.add_argument("--trials", type=int, default=40, help="trials the study holds when the run stops")
    run_parser.add_argument("--seed", type=int, default=1)
    run_parser.add_argument("--workers", type=int, default=2, help="ngspice processes at a time")
    run_parser.add_argument("--storage", help="an Optuna RDB URL; default sqlite in build/optimise/attenuator_KIT/study.db")
    run_parser.add_argument("--study-name")
    best_parser = commands.add_parser("best", help="print the least-area feasible trial's [attenuator] table")
    best_parser.add_argument("--kit", required=True)
    arguments = parser.parse_args(argv)
    command = "python -m surpa.sizing.atten_search " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    path = OUT / f"attenuator_{arguments.kit}" / "ranking.toml"

    try:
        space(arguments.kit)
        if arguments.command == "best":
            print(best_table(path), end="")
            return 0
        start = time.monotonic()
        study = search(arguments.kit, arguments.trials, arguments.seed, arguments.workers, arguments.storage,
                       arguments.study_name)
        ranked = write_ranking(study, path, command, arguments.kit)
        print(f"{len(study.trials)} trials, {len(ranked)} feasible, {len(failed(study))} failed; "
              f"this run took {(time.monotonic() - start) / 60:.1f} min; wrote {path}")
        if ranked:
            figures = ranked[0].user_attrs["figures"]
            print(f"least area: trial {ranked[0].number}, {figures['area_um2']:.1f} um2, "
                  f"{figures['step_error_db']:.3g} dB, {figures['bw_mhz']:.1f} MHz")
        for trial in closest(study, 3) if not ranked else []:
            print(f"closest: trial {trial.number}, {'; '.join(trial.user_attrs['misses'])}")
        return 1 if failed(study) else 0
    except (SearchError, design.DesignError, kits.UnknownKit, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
