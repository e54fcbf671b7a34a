"""Mismatch fit and comparator offset estimate."""

import argparse
import math
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from surpa import kit as kits
from surpa.design import STRONGARM_DEVICES
from surpa.sim import ngspice
from surpa.sim.raw import RawFileError, read_raw

ROOT = Path(__file__).parents[2]
KINDS = ("n", "p")

# finger widths and lengths of the grid, in um; a device outside them is refused
GRIDS = {
    "sky130": {"w_um": (0.42, 1.0, 2.0, 4.0), "l_um": (0.15, 0.3, 0.5, 1.0)},
    "sg13g2": {"w_um": (0.3, 1.0, 2.0, 4.0), "l_um": (0.13, 0.3, 0.5, 1.0)},
}

# samples a grid point, and a deck's share of them. Each deck holds one width at every length,
# because ngspice's set-up time grows with the square of the instance count (about 12 s for 800
# SKY130 instances and 64 s for 1600, besides the 4 s that loading the models takes).
SAMPLES = 800
DECK_SAMPLES = 100
SEED_BASE = {"n": 1000, "p": 2000}

# gate sweep around the bias, in V; a device whose bias current lies outside it fails the run
SWEEP_SPAN_V = 0.3
SWEEP_STEP_V = 0.005

# the fit fails when any grid point is further than this from its measured sigma
FIT_LIMIT = 0.1

# lag-one correlation of neighbouring instances above this many standard errors means shared draws
CORRELATION_LIMIT = 4.0

# An area term with corrections in W and L, which the SKY130 nMOS model applies to its coefficient,
# and in quadrature a term of length alone, which the SG13G2 models' absolute length mismatch
# gives short devices of any width.
MODEL = ("sigma_mv = sqrt((a_mv_um / sqrt(w_um l_um) (1 + w0_um / w_um) (1 + l0_um / l_um) (1 + area0_um2 / (w_um l_um)))^2"
         " + (short_mv_um2 / l_um^2)^2)")
PARAMETERS = ("a_mv_um", "w0_um", "l0_um", "area0_um2", "short_mv_um2")

# the tolerance of the grid's bounds, against rounding in the callers' sizes
BOUND_TOLERANCE = 1e-9


class MismatchError(ValueError):
    """A mismatch run, fit or fit file that can't be used."""


@dataclass(frozen=True)
class KindFit:
    device: str
    a_mv_um: float
    w0_um: float
    l0_um: float
    area0_um2: float
    short_mv_um2: float
    w_um: tuple
    l_um: tuple
    sigma_mv: tuple
    worst_error: float

    def sigma_mv_at(self, w_um, l_um):
        """Sigma of one finger's gate voltage at equal current, in mV, from the fitted model."""
        return model_sigma_mv((self.a_mv_um, self.w0_um, self.l0_um, self.area0_um2, self.short_mv_um2), w_um, l_um)


@dataclass(frozen=True)
class MismatchFit:
    kit_name: str
    vds_v: float
    vgs_v: float
    kinds: dict


def model_sigma_mv(parameters, w_um, l_um):
    a_mv_um, w0_um, l0_um, area0_um2, short_mv_um2 = parameters
    w_um, l_um = np.asarray(w_um), np.asarray(l_um)
    area = w_um * l_um
    pelgrom = a_mv_um / np.sqrt(area) * (1 + w0_um / w_um) * (1 + l0_um / l_um) * (1 + area0_um2 / area)
    return np.hypot(pelgrom, short_mv_um2 / l_um ** 2)


# grid decks

def device_name(kit_name, kind):
    kit = kits.load(kit_name)
    return {"n": kit.NFET, "p": kit.PFET}[_kind(kind)]


def grid_deck(kit_name, kind, seed, samples, grid=None):
    """A deck that sweeps the gate of SAMPLES single-finger devices at every grid point.

    Every device sits between source and bulk at 0 V, with its own ammeter on the drain. The
    pMOS deck turns the gate and drain sources round, so that both kinds sweep positive values.
    Returns the deck and the ammeter names by grid point.
    """
    kit = kits.load(kit_name)
    grid = grid or GRIDS[kit_name]
    model = device_name(kit_name, kind)
    bias = kit.VDD / 2
    start, stop = bias - SWEEP_SPAN_V, bias + SWEEP_SPAN_V
    if start <= 0:
        raise MismatchError(f"the gate sweep of {kit_name} would start at {start:g} V")
    sources = ("g 0", "d 0") if kind == "n" else ("0 g", "0 d")

    # ngspice draws every agauss() of the mismatch sections once an instance as it expands the
    # netlist, from the generator that .option seed sets; without it each run draws afresh
    lines = [f"* Mismatch grid of {model}, seed {seed}", f".option seed={seed}",
             ngspice.model_header(kit_name, mismatch=True).rstrip("\n"),
             f"Vg {sources[0]} dc {bias:g}", f"Vd {sources[1]} dc {bias:g}"]
    ammeters = {}
    for w_index, w_um in enumerate(grid["w_um"]):
        for l_index, l_um in enumerate(grid["l_um"]):
            names = []
            for sample in range(samples):
                tag = f"{w_index}_{l_index}_{sample}"
                lines.append(f"XM{tag} d{tag} g 0 0 {model} w={w_um:g}{kit.MICRON} l={l_um:g}{kit.MICRON}")
                lines.append(f"Vm{tag} d d{tag} dc 0")
                names.append(f"vm{tag}")
            ammeters[(w_um, l_um)] = names

    # save the ammeters alone, a few to a line
    every = [name for names in ammeters.values() for name in names]
    saves = [f"save {' '.join(f'{name}#branch' for name in every[index:index + 40])}" for index in range(0, len(every), 40)]
    lines += [".control", "set num_threads=1"] + saves + [
        f"dc vg {start:.4f} {stop:.4f} {SWEEP_STEP_V:g}", "write grid.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", ammeters


def gate_voltages(plot, ammeters, bias_v):
    """Gate voltage of every device at the median current of its grid point at BIAS_V, in V."""
    sweep = plot.vectors[plot.scale_name]
    if sweep.ndim != 1 or len(sweep) < 3 or not np.all(np.diff(sweep) > 0):
        raise MismatchError(f"{plot.path}: the gate sweep is not increasing")
    centre = int(np.argmin(np.abs(sweep - bias_v)))
    if abs(sweep[centre] - bias_v) > SWEEP_STEP_V / 10:
        raise MismatchError(f"{plot.path}: the sweep has no point at the bias {bias_v:g} V")

    voltages = {}
    for point, names in ammeters.items():
        try:
            currents = np.abs(np.array([plot.vector(f"i({name})") for name in names]))
        except RawFileError as error:
            raise MismatchError(str(error)) from None
        if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
            raise MismatchError(f"{plot.path}: a device at {point} carries no current")
        logs = np.log(currents)
        if np.any(np.diff(logs, axis=1) <= 0):
            raise MismatchError(f"{plot.path}: a device at {point} does not conduct more as its gate rises")

        # interpolate each device to the median current, which it must reach inside the sweep
        target = np.log(np.median(currents[:, centre]))
        outside = (logs[:, 0] > target) | (logs[:, -1] < target)
        if np.any(outside):
            raise MismatchError(f"{plot.path}: {int(outside.sum())} devices at {point} miss the bias current inside the sweep")
        voltages[point] = np.array([np.interp(target, row, sweep) for row in logs])
    return voltages


def check_independent(values, label):
    """Refuse samples in which neighbouring instances share a draw."""
    values = np.asarray(values, dtype=float)
    if len(np.unique(values)) != len(values):
        raise MismatchError(f"{label}: two instances gave the same gate voltage, so they share a draw")
    correlation = np.corrcoef(values[:-1], values[1:])[0, 1]
    if abs(correlation) * math.sqrt(len(values)) > CORRELATION_LIMIT:
        raise MismatchError(f"{label}: neighbouring instances correlate by {correlation:.3f}")
    return correlation


def seeds(kind, grid):
    """{w_um: seeds of that width's decks}, every deck with a seed of its own."""
    return {w_um: tuple(SEED_BASE[_kind(kind)] + 10 * index + chunk + 1 for chunk in range(SAMPLES // DECK_SAMPLES))
            for index, w_um in enumerate(grid["w_um"])}


def measure(kit_name, kind, folder, samples=SAMPLES, deck_samples=DECK_SAMPLES, workers=2, grid=None):
    """Sigma of the gate voltage at equal current over the grid, in mV, as {(w_um, l_um): sigma}.

    The bias is |Vds| = VDD/2 and the current each deck's median at |Vgs| = VDD/2 for each size.
    """
    kit = kits.load(kit_name)
    grid = grid or GRIDS[kit_name]
    if samples % deck_samples:
        raise MismatchError(f"{samples} samples do not split into decks of {deck_samples}")
    folder = Path(folder)

    # run one deck for each width and seed
    jobs, ammeters = {}, {}
    for w_um, row_seeds in seeds(kind, grid).items():
        for seed in row_seeds[:samples // deck_samples]:
            deck, ammeters[seed] = grid_deck(kit_name, kind, seed, deck_samples, {"w_um": (w_um,), "l_um": grid["l_um"]})
            jobs[seed] = (deck, folder / f"{kind}_seed_{seed}")
    print(f"{kit_name} {kind}MOS: {len(jobs)} decks of {len(grid['l_um'])} lengths x {deck_samples} devices", flush=True)
    outputs = ngspice.run_all(jobs, workers)
    failed = [f"seed {seed}: {output}" for seed, output in outputs.items() if isinstance(output, Exception)]
    if failed:
        raise MismatchError("; ".join(failed))

    # gate voltage of every device about its deck's mean
    pooled = {}
    for seed in jobs:
        try:
            plot = read_raw(folder / f"{kind}_seed_{seed}" / "grid.raw")
        except RawFileError as error:
            raise MismatchError(str(error)) from None
        for point, values in gate_voltages(plot, ammeters[seed], kit.VDD / 2).items():
            check_independent(values, f"{kit_name} {kind}MOS {point} seed {seed}")
            pooled.setdefault(point, []).append(values - np.mean(values))
    return {point: float(np.std(np.concatenate(parts), ddof=len(parts)) * 1000) for point, parts in pooled.items()}


# fit

def fit(sigmas):
    """Fit the model to {(w_um, l_um): sigma_mv}; returns its parameters and worst relative error."""
    if len(sigmas) < len(PARAMETERS) + 1:
        raise MismatchError(f"{len(sigmas)} grid points can't fit {len(PARAMETERS)} parameters")
    points = np.array(list(sigmas), dtype=float)
    measured = np.array(list(sigmas.values()), dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0) or np.any(points <= 0):
        raise MismatchError("every grid point needs a positive size and sigma")
    w_um, l_um = points[:, 0], points[:, 1]

    # relative residuals; the corrections stay above -0.9 of the smallest size, so no factor turns negative
    def residuals(parameters):
        return np.log(model_sigma_mv(parameters, w_um, l_um) / measured)

    # start without and with a length term, and keep the better fit
    a_mv_um = float(np.median(measured * np.sqrt(w_um * l_um)))
    short_mv_um2 = float(np.min(measured) * l_um.min() ** 2)
    lower = (1e-9, -0.9 * w_um.min(), -0.9 * l_um.min(), -0.9 * (w_um * l_um).min(), 0.0)
    upper = (np.inf, 10.0, 10.0, 10.0, np.inf)
    results = [optimize.least_squares(residuals, (a_mv_um, 0.0, 0.0, 0.0, short), bounds=(lower, upper), x_scale="jac")
               for short in (0.0, short_mv_um2)]
    converged = [result for result in results if result.success]
    if not converged:
        raise MismatchError(f"the fit did not converge: {results[0].message}")
    result = min(converged, key=lambda result: result.cost)
    errors = model_sigma_mv(result.x, w_um, l_um) / measured - 1
    return tuple(float(value) for value in result.x), float(np.max(np.abs(errors)))


def check_fit(worst_error, label):
    if not worst_error <= FIT_LIMIT:
        raise MismatchError(f"{label}: the fit is {worst_error:.1%} off at its worst grid point, over the {FIT_LIMIT:.0%} limit")


# fit file

def fit_path(kit_name):
    kits.load(kit_name)
    return ROOT / "designs" / f"mismatch_{kit_name}.toml"


def commit():
    """The commit of the working tree, marked when tracked files have local changes."""
    # read without optional locks, so that git does not rewrite the index while others work in the tree
    git = ["git", "-C", str(ROOT), "--no-optional-locks"]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise MismatchError(f"git can't name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def fit_text(kit_name, command, run, results):
    """The fit file: RESULTS holds {kind: (sigmas, parameters, worst_error)}."""
    kit = kits.load(kit_name)
    grid = GRIDS[kit_name]
    lines = [f"# Generated by {command}", f"# Run at commit {run}",
             f"# Sigma of one finger's gate voltage at equal drain current, in mV, from {SAMPLES} mismatch samples",
             "# of each size at tt, 27 C; rows of sigma_mv run over w_um, columns over l_um.",
             "", f'kit = "{kit_name}"', f"vds_v = {kit.VDD / 2:g}", f"vgs_v = {kit.VDD / 2:g}", f"samples = {SAMPLES}",
             f"fit_limit = {FIT_LIMIT:g}", f'model = "{MODEL}"']
    for kind in KINDS:
        sigmas, parameters, worst_error = results[kind]
        lines += ["", f"[{kind}]", f'device = "{device_name(kit_name, kind)}"',
                  f"seeds = [{', '.join(str(seed) for row in seeds(kind, grid).values() for seed in row)}]"]
        lines += [f"{name} = {value:.6g}" for name, value in zip(PARAMETERS, parameters)]
        lines += [f"worst_error = {worst_error:.4f}", f"w_um = [{', '.join(f'{value:g}' for value in grid['w_um'])}]",
                  f"l_um = [{', '.join(f'{value:g}' for value in grid['l_um'])}]", "sigma_mv = ["]
        for w_um in grid["w_um"]:
            lines.append(f"    [{', '.join(f'{sigmas[(w_um, l_um)]:.3f}' for l_um in grid['l_um'])}],")
        lines.append("]")
    return "\n".join(lines) + "\n"


def load_fit(kit_name, path=None):
    """Read the fit of KIT_NAME from PATH, by default designs/mismatch_<kit>.toml."""
    path = Path(path) if path else fit_path(kit_name)
    kits.load(kit_name)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    if data.get("kit") != kit_name:
        raise MismatchError(f"{path}: holds the fit of kit {data.get('kit')!r}, not {kit_name!r}")
    if data.get("model") != MODEL:
        raise MismatchError(f"{path}: model {data.get('model')!r} is not {MODEL!r}")

    try:
        kinds = {kind: _kind_fit(data[kind]) for kind in KINDS}
        fitted = MismatchFit(kit_name, _number(data, "vds_v"), _number(data, "vgs_v"), kinds)
    except (KeyError, TypeError, ValueError) as error:
        raise MismatchError(f"{path}: incomplete or garbled fit: {error}") from None
    for kind, entry in kinds.items():
        check_fit(entry.worst_error, f"{path} [{kind}]")
    return fitted


def _number(table, key):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} = {value!r} is no finite number")
    return float(value)


def _kind_fit(table):
    numbers = {key: _number(table, key) for key in PARAMETERS + ("worst_error",)}
    w_um = tuple(float(value) for value in table["w_um"])
    l_um = tuple(float(value) for value in table["l_um"])
    sigma_mv = tuple(tuple(float(value) for value in row) for row in table["sigma_mv"])
    if len(w_um) < 2 or len(l_um) < 2 or list(w_um) != sorted(set(w_um)) or list(l_um) != sorted(set(l_um)):
        raise ValueError("w_um and l_um must each hold two or more increasing sizes")
    if len(sigma_mv) != len(w_um) or any(len(row) != len(l_um) for row in sigma_mv):
        raise ValueError(f"sigma_mv must be {len(w_um)} rows of {len(l_um)}")
    if numbers["a_mv_um"] <= 0 or min(w_um) <= 0 or min(l_um) <= 0:
        raise ValueError("a_mv_um and the grid's sizes must be positive")
    if numbers["short_mv_um2"] < 0:
        raise ValueError("short_mv_um2 must not be negative")
    return KindFit(str(table["device"]), *(numbers[name] for name in PARAMETERS), w_um, l_um, sigma_mv, numbers["worst_error"])


# estimates

def _kind(kind):
    if kind not in KINDS:
        raise MismatchError(f"device kind {kind!r} is neither 'n' nor 'p'")
    return kind


def device_sigma_mv(fit, kind, w_um, l_um, fingers):
    """Sigma of one device's threshold in mV, for FINGERS fingers of W_UM each.

    The threshold is read as the gate voltage at equal drain current at the fit's bias, so it holds
    the current-factor mismatch as well. Every finger draws its own mismatch, so the device's sigma
    is a finger's over sqrt(fingers). Sizes outside the fitted grid are refused, not extrapolated.
    """
    entry = fit.kinds[_kind(kind)]
    if isinstance(fingers, bool) or not isinstance(fingers, (int, float)) or int(fingers) != fingers or fingers < 1:
        raise MismatchError(f"a device needs a whole number of fingers, got {fingers!r}")
    for name, value, sizes in (("w_um", w_um, entry.w_um), ("l_um", l_um, entry.l_um)):
        if not (sizes[0] * (1 - BOUND_TOLERANCE) <= value <= sizes[-1] * (1 + BOUND_TOLERANCE)):
            raise MismatchError(f"{kind}MOS {name} = {value:g} lies outside the fitted grid, {sizes[0]:g} to {sizes[-1]:g}")
    return float(entry.sigma_mv_at(w_um, l_um)) / math.sqrt(fingers)


def offset_estimate_mv(kit_name, devices, preamp_gain, fit=None):
    """Input-referred offset of the comparator as 3 sigma, in mV; the mean is zero by symmetry."""
    fit = fit or load_fit(kit_name)
    if fit.kit_name != kit_name:
        raise MismatchError(f"the fit is of kit {fit.kit_name!r}, not {kit_name!r}")
    if set(devices) != set(STRONGARM_DEVICES):
        raise MismatchError(f"devices must be exactly {', '.join(STRONGARM_DEVICES)}; got {', '.join(sorted(devices))}")
    if isinstance(preamp_gain, bool) or not isinstance(preamp_gain, (int, float)) or not preamp_gain > 0 \
            or not math.isfinite(preamp_gain):
        raise MismatchError(f"the pre-amplification gain must be a positive number, got {preamp_gain!r}")

    def pair_mv(role, kind):
        device = devices[role]
        return math.sqrt(2) * device_sigma_mv(fit, kind, device.w_um, device.l_um, device.fingers)

    # The latch pairs act on the differential voltage of p, q, xp and xq after the input pair has
    # amplified Vid by the pre-amplification gain, so they count divided by it. So do both pairs of
    # reset switches (S1, S2 on p, q and S3, S4 on xp, xq), which release those nodes at the clock
    # edge. This counts the pMOS latch and the reset switches high: at the test's small points a
    # shifted gate moves the trip point by 1/14 to 1/36 of the shift for the pMOS latch and by
    # under 1/270 for a reset switch, against 1/5.4 and 1/7.5 from the gain. The tail is common to
    # both sides, and the inverters follow the decision.
    terms = [pair_mv("input", "n"), pair_mv("latch_n", "n") / preamp_gain, pair_mv("latch_p", "p") / preamp_gain,
             pair_mv("reset", "p") / preamp_gain, pair_mv("reset", "p") / preamp_gain]
    return 3 * math.sqrt(sum(term ** 2 for term in terms))


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.sizing.mismatch",
                                     description="Fit the mismatch of single devices over a W by L grid.")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--fit", action="store_true", help="run the Monte Carlo grid and write the fit file")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs; default 2")
    parser.add_argument("--work", type=Path, help="folder of the runs; default build/mismatch/KIT")
    parser.add_argument("--out", type=Path, help="the fit file; default designs/mismatch_KIT.toml")
    arguments = parser.parse_args(argv)
    if not arguments.fit:
        parser.error("nothing to do: give --fit")

    try:
        kits.load(arguments.kit)
        work = arguments.work or ROOT / "build" / "mismatch" / arguments.kit
        out = arguments.out or fit_path(arguments.kit)
        run = commit()
        command = shlex.join(["python", "-m", "surpa.sizing.mismatch"] + list(sys.argv[1:] if argv is None else argv))
        results = {}
        for kind in KINDS:
            sigmas = measure(arguments.kit, kind, work, workers=arguments.workers)
            parameters, worst_error = fit(sigmas)

            # print the grid beside the fit
            grid = GRIDS[arguments.kit]
            print(f"{arguments.kit} {kind}MOS sigma in mV, measured (fit); rows w_um, columns l_um {grid['l_um']}")
            for w_um in grid["w_um"]:
                cells = [f"{sigmas[(w_um, l_um)]:7.2f} ({model_sigma_mv(parameters, w_um, l_um):6.2f})" for l_um in grid["l_um"]]
                print(f"  w {w_um:4g}: " + "  ".join(cells))
            print(f"  " + ", ".join(f"{name} = {value:.4g}" for name, value in zip(PARAMETERS, parameters))
                  + f"; worst error {worst_error:.1%}", flush=True)
            check_fit(worst_error, f"{arguments.kit} {kind}MOS")
            results[kind] = (sigmas, parameters, worst_error)
        out.write_text(fit_text(arguments.kit, command, run, results))
        load_fit(arguments.kit, out)
    except (MismatchError, kits.UnknownKit, ngspice.SimulationError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
