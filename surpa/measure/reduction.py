"""Reduced against whole own extraction, one cheap run of each kind of figure."""

import argparse
import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from surpa import kit as kits
from surpa.extract import netlist as writer
from surpa.extract.extractor import COUPLING_UM, SEGMENT_UM, ExtractionError, extract, reduced
from surpa.measure import rc_offset, standin
from surpa.measure.timestep import decision_step
from surpa.sim import ngspice
from surpa.sim.raw import RawFileError

ROOT = Path(__file__).resolve().parents[2]
KIT = "sg13g2"
BUILD = Path("build") / KIT
NOISE_BENCH = ROOT / "benches" / "noise.py"

# how far a reduced figure may lie from the whole network's
RELATIVE = 0.005
TRIP_MV = 0.02

# the bisection stops at a quarter of TRIP_MV, so that two trip points read to it differ by
# less than half the bound when the networks agree
TRIP_RESOLUTION = 5e-6
VID = (0.001, -0.001)
VICM_FRACTIONS = (0.5, 0.8)

# both networks see the same sweep, so a coarser one than the bench's serves the comparison
ATTEN_POINTS = 20


class ReductionCheckError(RuntimeError):
    """A run that failed or printed no figure."""


@dataclass
class Comparison:
    name: str
    unit: str
    whole: float
    reduced: float
    relative: float = None
    absolute: float = None

    @property
    def difference(self):
        if self.whole is None or self.reduced is None:
            return None
        return self.reduced - self.whole

    @property
    def passed(self):
        if self.difference is None:
            return False
        if self.relative is not None:
            return abs(self.difference) <= self.relative * abs(self.whole)
        return abs(self.difference) <= self.absolute

    def line(self):
        if self.difference is None:
            shown = [f"{value:.6g}" if value is not None else "no value" for value in (self.whole, self.reduced)]
            return f"FAIL {self.name}: whole {shown[0]}, reduced {shown[1]}, not compared"
        bound = f"{self.relative:.1%}" if self.relative is not None else f"{self.absolute:g} {self.unit}"
        share = f" ({self.difference / self.whole:+.3%})" if self.whole else ""
        return (f"{'pass' if self.passed else 'FAIL'} {self.name}: whole {self.whole:.6g} {self.unit}, reduced "
                f"{self.reduced:.6g} {self.unit}, {self.difference:+.4g} {self.unit}{share} (bound {bound})")


def load_noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", NOISE_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_netlists(work, cells, build=BUILD):
    """The whole and the reduced own extraction of each cell: {cell: (whole path, reduced path)}."""
    paths = {}
    for cell in cells:
        gds, schematic = build / "gds" / f"{cell}.gds", build / "spice" / f"{cell}.spice"
        try:
            whole = extract(gds, cell, schematic, reduce=False)
        except ExtractionError as error:
            raise ReductionCheckError(f"{cell}: {error}") from None
        small = reduced(whole)
        paths[cell] = (writer.write(whole, work / "whole" / f"{cell}.spice", SEGMENT_UM, COUPLING_UM),
                       writer.write(small, work / "reduced" / f"{cell}.spice", SEGMENT_UM, COUPLING_UM))
        print(f"{cell}: {len(whole.resistors)} resistors and {len(whole.capacitors)} capacitors, reduced to "
              f"{len(small.resistors)} and {len(small.capacitors)}", flush=True)
    return paths


def edited(deck, edits):
    """DECK with each (pattern, replacement) applied to exactly one line."""
    try:
        return ngspice.edited(deck, edits)
    except ngspice.SimulationError as error:
        raise ReductionCheckError(str(error)) from None


def run(jobs, workers):
    """{key: output} of {key: (deck, folder)}; raise on the first run that failed."""
    outputs = ngspice.run_all(jobs, workers)
    for key, output in outputs.items():
        if isinstance(output, Exception):
            raise ReductionCheckError(f"{key}: {output}")
    return outputs


def figure(outputs, key, name):
    try:
        return ngspice.figure(outputs[key], name)
    except ngspice.SimulationError as error:
        raise ReductionCheckError(f"{key}: {error}") from None


def comparator_runs(netlists, work, vdd, workers):
    """Delay at both signs of VID and the trip point with no mismatch at each Vicm."""
    jobs = {}
    for version, netlist in zip(("whole", "reduced"), netlists):
        for vid in VID:
            deck = ngspice.bench_deck(ROOT / "benches" / "delay.sp", "strongarm", netlist, KIT, {"vdd": vdd, "vid": vid})
            jobs[(version, "delay", vid)] = (deck, work / version / f"delay_{vid * 1e3:+g}mv")
        for fraction in VICM_FRACTIONS:
            deck = ngspice.bench_deck(ROOT / rc_offset.BENCH, "strongarm", netlist, KIT,
                                      {"vdd": vdd, "vicm_frac": fraction, "resolution": TRIP_RESOLUTION})
            jobs[(version, "trip", fraction)] = (deck, work / version / f"trip_{fraction:g}")
    outputs = run(jobs, workers)

    found = []
    for vid in VID:
        whole, small = (figure(outputs, (version, "delay", vid), "td_ns") for version in ("whole", "reduced"))
        found.append(Comparison(f"delay at {vid * 1e3:+g} mV", "ns", whole, small, relative=RELATIVE))
    for fraction in VICM_FRACTIONS:
        try:
            whole, small = (rc_offset.trip_point(outputs[(version, "trip", fraction)]) for version in ("whole", "reduced"))
        except rc_offset.RcOffsetError as error:
            raise ReductionCheckError(f"trip point at {fraction:g} VDD: {error}") from None
        found.append(Comparison(f"trip point at {fraction:g} VDD", "mV", whole, small, absolute=TRIP_MV))
    return found


def attenuator_runs(netlists, work, vdd, workers):
    """Every step on the reduced network, then the step with the least bandwidth on both."""
    bench = ROOT / "benches" / "atten.sp"
    params = {"vdd": vdd, "points": ATTEN_POINTS}
    deck = ngspice.bench_deck(bench, "attenuator", netlists[1], KIT, params)
    first = run({"steps": (deck, work / "reduced" / "atten_steps")}, workers)
    bandwidth = {step: figure(first, "steps", f"bw_mhz_{step}") for step in range(4)}
    slowest = min(bandwidth, key=lambda step: (bandwidth[step], step))
    print(f"least bandwidth at step {slowest}: " + ", ".join(f"{value:.4g}" for value in bandwidth.values()) + " MHz",
          flush=True)

    jobs = {}
    for version, netlist in zip(("whole", "reduced"), netlists):
        deck = edited(ngspice.bench_deck(bench, "attenuator", netlist, KIT, params),
                      [(r"^foreach step 0 1 2 3$", f"foreach step {slowest}")])
        jobs[version] = (deck, work / version / f"atten_step{slowest}")
    outputs = run(jobs, workers)
    whole, small = (figure(outputs, version, f"bw_mhz_{slowest}") for version in ("whole", "reduced"))
    found = [Comparison(f"attenuator bandwidth at step {slowest}", "MHz", whole, small, relative=RELATIVE)]

    # the gain as a ratio, because the step error in dB sits near zero
    whole, small = (10 ** (figure(outputs, version, f"step_error_db_{slowest}") / 20) for version in ("whole", "reduced"))
    found.append(Comparison(f"attenuator gain over its ideal at step {slowest}", "", whole, small, relative=RELATIVE))
    return found


def noise_runs(netlists, work, vdd, temp=27):
    """The kit's input-referred .noise density in the check band, both networks held at the whole one's bias."""
    bench = load_noise_bench()
    try:
        return _noise_runs(bench, netlists, work, vdd, temp)
    except bench.NoiseBenchError as error:
        raise ReductionCheckError(f"noise: {error}") from None


def _noise_runs(bench, netlists, work, vdd, temp):
    header = work / "header.spice"
    header.write_text(ngspice.model_header(KIT, temp, "tt"))
    ports, transistors = bench.read_cell(netlists[0].read_text(), "strongarm")

    # the hold voltage of xp and xq from the whole network's pre-amplification
    folder = work / "whole" / "noise_bias"
    output = bench.simulate(bench.bias_deck(header, netlists[0], "strongarm", vdd, transistors), folder)
    vth_p = sum(abs(bench.operating_value(output, device, "vth")) for device in bench.latch_pmos(transistors))
    vth_p /= len(bench.latch_pmos(transistors))
    try:
        plot = bench.read_raw(folder / "bias.raw")
    except RawFileError as error:
        raise ReductionCheckError(str(error)) from None
    *_, hold_v = bench.pre_amplification(plot.time, plot.vector("v(clk)"), plot.vector("v(xdut.xp)"),
                                         plot.vector("v(xdut.xq)"), vdd, vth_p)
    print(f"xp and xq held at {hold_v:.4f} V", flush=True)

    densities = []
    for version, netlist in zip(("whole", "reduced"), netlists):
        folder = work / version / "noise_hold"
        output = bench.simulate(bench.hold_deck(header, netlist, "strongarm", vdd, transistors, ports, hold_v), folder)
        gm = {device.name: bench.operating_value(output, device, "gm") for device in transistors}
        densities.append(bench.noise_densities(folder / "noise.raw", transistors, gm)[0] * 1e18)
    return [Comparison("input-referred noise density", "nV^2/Hz", *densities, relative=RELATIVE)]


def measure(work, workers=None, build=BUILD):
    """Every comparison, in the order of the runs."""
    # the noise decks include the header and netlists by these paths from their own folders
    work = Path(work).resolve()
    paths = write_netlists(work, ("strongarm", "attenuator"), build)
    vdd = kits.load(KIT).VDD
    found = comparator_runs(paths["strongarm"], work, vdd, workers)
    found += attenuator_runs(paths["attenuator"], work, vdd, workers)
    found += noise_runs(paths["strongarm"], work, vdd)
    return found


# the configurations whose every bench the full comparison runs, and the cells of each
CONFIGS = {"strongarm_sg13g2": ("strongarm", "strongarm_hand", "strongarm_rc", "strongarm_mirror", "attenuator"),
           "primitives_sg13g2": ("interdigitated_pair", "common_centroid_pair", "cross_coupled_pair", "current_mirror",
                                 "transmission_gate", "resistor_array", "guard_ring")}

# a figure in these units may also move by this much, for figures that sit near zero
FLOORS = {"mV": TRIP_MV, "dB": 20 * math.log10(1 + RELATIVE), "%": 0.01}


def read_values(path):
    """{(row, where): (value, unit)} of a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReductionCheckError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        try:
            found[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
        except (KeyError, TypeError, ValueError):
            raise ReductionCheckError(f"{path}: a line that can't be read: {row}") from None
    if not found:
        raise ReductionCheckError(f"{path} holds no values")
    return found


def compare_values(whole, small):
    """A Comparison of each row and corner that either run gives; one that a run lacks fails."""
    found = []
    for key in sorted(set(whole) | set(small)):
        first, unit = whole.get(key, (None, None))
        second, other_unit = small.get(key, (None, None))
        unit = unit or other_unit
        bound = max(RELATIVE * abs(first), FLOORS.get(unit, 0.0)) if first is not None else None
        found.append(Comparison(f"{key[0]} at {key[1]}", unit, first, second, absolute=bound))
    return found


def unrun(log):
    """The lines of a signoff sim log that name a run with no value: a bench and corner followed by
    a message, where a run that worked prints its figures as name=value."""
    found = []
    for line in log.splitlines():
        match = re.match(r"^(\S+) (\S+): (.*)$", line)
        if match and match.group(1) != "row" and not re.match(r"[\w.]+=\S", match.group(3)):
            found.append(line.strip())
    return found


def full(work, jobs, reuse=False):
    """Every bench of both SG13G2 configurations through signoff sim, on the whole and the reduced networks.

    With REUSE, a configuration and network whose values and log the folder already holds is read
    and not run again.
    """
    found, missing = [], []
    for config, cells in CONFIGS.items():
        write_netlists(work, cells)
        path = ROOT / "signoff" / f"{config}.toml"
        with open(path, "rb") as handle:
            benches = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
        values = {}
        for version in ("whole", "reduced"):
            out = work / "full" / config / version
            command = ["signoff", "sim", "-D", f"own_extraction={work / version}/{{cell}}.spice", "-j", str(jobs),
                       "--out", str(out), str(path.relative_to(ROOT)), *benches]
            log = work / "full" / f"{config}_{version}.log"
            if reuse and log.is_file() and (out / "spec" / "values.csv").is_file():
                print(f"reading {out}", flush=True)
            else:
                print(" ".join(command), flush=True)
                done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
                log.write_text(done.stdout + done.stderr)
            values[version] = read_values(out / "spec" / "values.csv")
            missing += [f"{version} network, {line}" for line in unrun(log.read_text())]
        found += compare_values(values["whole"], values["reduced"])
    try:
        found += decision_runs(work, jobs)
    except standin.StandInError as error:
        raise ReductionCheckError(f"atten_decide: {error}") from None
    return found, missing


# the decision row's cheap case of the time-step tests, at the row's corners, for the whole network,
# on which the full deck takes over signoff's 30 minutes a run
DECISION_STEP = 2


def decision_runs(work, jobs):
    """wrong, loser_peak and winner_peak of the atten_decide deck's cheap case on both networks."""
    config = ROOT / "signoff" / "strongarm_sg13g2.toml"
    kit, corners, _, bench = standin.load(config, "atten_decision")
    runs = {}
    for version in ("whole", "reduced"):
        cells = work / version / "atten_decide_cells.spice"
        cells.write_text("".join((work / version / f"{cell}.spice").read_text() for cell in ("attenuator", "strongarm")))
        for corner in corners:
            deck = standin.deck_at(bench, "attenuator", cells, kit, corner, decision_step(DECISION_STEP))
            runs[(version, corner["name"])] = (deck, work / "full" / "atten_decide" / version / corner["name"])
    outputs = run(runs, jobs)
    found = []
    for corner in corners:
        for name, tolerance in (("wrong", None), ("loser_peak", RELATIVE), ("winner_peak", RELATIVE)):
            whole, small = (figure(outputs, (version, corner["name"]), name) for version in ("whole", "reduced"))
            label = f"atten_decide {name}, step {DECISION_STEP} decision 3 alone, at {corner['name']}"
            found.append(Comparison(label, "V" if tolerance else "", whole, small,
                                    absolute=tolerance * abs(whole) if tolerance else 0.0))
    return found


def record(comparisons, command, revision, missing=()):
    """The committed record of a full comparison."""
    lines = ["# Reduced against whole own extraction on SG13G2", "",
             f"This record is the output of `{command}` at commit {revision}. It runs every bench of "
             "signoff/strongarm_sg13g2.toml and signoff/primitives_sg13g2.toml with `signoff sim` at each row's "
             "corners and samples, once on the whole own extraction and once on the reduced one that sign-off "
             "simulates, and holds each value within 0.5% of the whole network's or within the unit's floor "
             f"({', '.join(f'{value:.4g} {unit}' for unit, value in FLOORS.items())}). The attenuator's decision "
             "deck is also run in the cheap case of the time-step tests, one decision at one step, at its row's "
             "corners with ngspice, because the whole deck takes longer than signoff's 30 minutes a run on the "
             "whole network.", "",
             "| Row and corner | Whole | Reduced | Difference | Bound | Status |", "| --- | --- | --- | --- | --- | --- |"]
    if "--reuse" in command.split():
        lines[2] += (" With --reuse, the runs that the work folder already held, from an earlier call of the same "
                     "command, were read and not run again.")
    for comparison in comparisons:
        if comparison.difference is None:
            shown = [f"{value:.6g}" if value is not None else "no value" for value in (comparison.whole, comparison.reduced)]
            lines.append(f"| {comparison.name} | {shown[0]} | {shown[1]} | | | not compared |")
            continue
        lines.append(f"| {comparison.name} | {comparison.whole:.6g} {comparison.unit} | {comparison.reduced:.6g} | "
                     f"{comparison.difference:+.3g} | {comparison.absolute:.3g} | "
                     f"{'pass' if comparison.passed else 'FAIL'} |")
    compared = [comparison for comparison in comparisons if comparison.difference is not None]
    failed = sum(not comparison.passed for comparison in compared)
    lines += ["", f"{len(compared) - failed} of {len(compared)} compared values within their bounds, and "
              f"{len(comparisons) - len(compared)} of {len(comparisons)} not compared because a run gave no value."]
    if missing:
        lines += ["", "The runs that gave no value, as `signoff sim` reported them:", ""]
        lines += [f"- {line}" for line in missing]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.reduction", description=__doc__)
    parser.add_argument("--work", type=Path, default=Path("build/reduction"), help="folder for the netlists and runs")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: one a core)")
    parser.add_argument("--full", type=Path, metavar="RECORD",
                        help="run every bench of both configurations through signoff sim and write the record here")
    parser.add_argument("--reuse", action="store_true", help="with --full, read the runs that the work folder holds")
    arguments = parser.parse_args(argv)
    try:
        if arguments.full:
            comparisons, missing = full(arguments.work.resolve(), arguments.jobs or len(os.sched_getaffinity(0)),
                                        arguments.reuse)
            revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                      text=True).stdout.strip() or "unknown"
            command = "python -m surpa.measure.reduction " + " ".join(argv if argv is not None else sys.argv[1:])
            arguments.full.write_text(record(comparisons, command, revision, missing))
        else:
            comparisons = measure(arguments.work, arguments.jobs)
    except (ReductionCheckError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for comparison in comparisons:
        print(comparison.line())
    failed = [comparison for comparison in comparisons if not comparison.passed]
    print(f"{len(comparisons) - len(failed)} of {len(comparisons)} figures of the reduced network within their bounds")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
