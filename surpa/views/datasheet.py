"""Datasheet of the comparator from its sign-off run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402

from surpa import kit as kits  # noqa: E402
from surpa.measure import erf_fit  # noqa: E402

CELL = "strongarm"
HAND_CELL = "strongarm_hand"
DELAY_FAULT = "latch_nmos_long"
KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
LAYER_PROPERTIES = {
    "sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
    "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
}
# the icmr deck prints a delay of 1 s for a winner that never crosses
NO_DECISION_NS = 1e6
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DELAY_COLUMNS = ["kit", "corner", "vid_mv", "td_ns"]

PORTS = {
    "inp": ("in", "differential input, common mode 0.5 to 0.8 VDD"),
    "inn": ("in", "differential input, common mode 0.5 to 0.8 VDD"),
    "clk": ("in", "high evaluates, low resets"),
    "outp": ("out", "buffered decision, rises when inp > inn"),
    "outn": ("out", "buffered decision, rises when inn > inp"),
    "vdd": ("supply", "{vdd:g} V"),
    "vss": ("supply", "ground"),
}

# lines that signoff and the benches leave in their run folders
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<status>not measured|met|missed|measured)"
                          r"(?:: (?P<text>.*))?$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)")
SWEEP_LINE = re.compile(r"^sweeping (?P<points>\d+) points of (?P<decisions>\d+) decisions")
POINT_LINE = re.compile(r"^point (?P<index>\d+): vid (?P<vid>\S+) mV, (?P<high>\d+) of (?P<decisions>\d+) high$")
ICMR_LINE = re.compile(r"^icmr point: vicm (?P<vicm>\S+) V, wrong (?P<wrong>\d+), worst delay (?P<delay>\S+) ns$")


class DatasheetError(RuntimeError):
    """An input that is missing, garbled or at odds with the sign-off report."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Judged:
    name: str
    about: str
    stretch: bool
    limit: str
    unit: str
    worst: float | None
    where: str
    margin: float | None
    status: str
    reason: str = ""

    @property
    def label(self):
        return f"{self.status} (stretch)" if self.stretch else self.status


@dataclass(frozen=True)
class Run:
    commit: str
    command: str
    date: str | None
    commit_given: bool
    command_derived: bool

    @property
    def caption(self):
        return f"`{self.command}` at commit {self.commit}"

    @property
    def footer(self):
        return f"{self.command} at commit {self.commit}"


def number(text, where):
    """A finite float, or a DatasheetError that names where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def run_folder(where):
    """The folder name that signoff gives a run, from its values.csv place ('tt vicm_frac=0.5')."""
    return where.split(",")[0].strip().replace(" ", "_").replace("=", "_")


def settings(where):
    """The corner and the settings of a values.csv place, as ('ss_cold', {'vdd': '1.62'})."""
    words = where.split(",")[0].split()
    if not words:
        raise DatasheetError(f"a place with no corner: {where!r}")
    pairs = {}
    for word in words[1:]:
        if "=" not in word:
            raise DatasheetError(f"unreadable setting {word!r} in {where!r}")
        key, value = word.split("=", 1)
        pairs[key] = value
    return words[0], pairs


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# inputs

def read_report(path):
    """report.json, holding at least its name, figures and the spec check's items and notes."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no report at {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise DatasheetError(f"{path}: the report names no configuration")
    if not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: the report holds no figures")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"{path}: the report has no spec check with items and notes")
    return report


def read_values(path):
    """The rows of spec/values.csv; every line must hold a row name, a place and a finite value."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no values file at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}:1: expected the columns {','.join(VALUE_COLUMNS)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{line_number}: garbled line {','.join(fields)!r}")
        values.append(Value(fields[0], fields[1], number(fields[2], f"{path}:{line_number}"), fields[3], fields[4]))
    return values


def read_config(path):
    """The configuration and the [[spec]] rows of its included limits and its own, in that order."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no configuration at {path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    # includes are relative to the project's root, the folder above signoff/
    root = path.resolve().parent.parent
    includes = config.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        try:
            rows += tomllib.loads((root / include).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: include {include}: {error}") from None
    rows += config.get("spec", [])

    names = [row.get("name") for row in rows]
    if not rows or not all(isinstance(name, str) and name for name in names):
        raise DatasheetError(f"{path}: a [[spec]] row without a name, or no rows at all")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: two [[spec]] rows share a name")
    return config, rows


def library_path(config, key, cell):
    """A [library] path of a cell, with the configuration's $vars put in; empty when it has none."""
    text = config.get("library", {}).get(key, "")
    for name, value in config.get("vars", {}).items():
        text = text.replace(f"${name}", str(value))
    return text.format(cell=cell) if text else ""


def read_ports(netlist, cell=CELL):
    """The ports of CELL's .subckt line, in order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DatasheetError(f"the port table needs {netlist}: {error}") from None
    logical = re.sub(r"\n\+", " ", text)
    for line in logical.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise DatasheetError(f"{netlist}: .subckt {cell} has no ports")
            return ports
    raise DatasheetError(f"{netlist}: no .subckt {cell}")


def port_table(ports, vdd):
    """(port, direction, description) in subcircuit order; every port must have a direction."""
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing:
        raise DatasheetError(f"the subcircuit's ports {' '.join(ports)} do not match the direction table "
                             f"(no direction for {' '.join(unknown) or 'none'}, absent: {' '.join(missing) or 'none'})")
    return [(port, PORTS[port][0], PORTS[port][1].format(vdd=vdd)) for port in ports]


def run_of(report, commit=None, command=None):
    """The commit, command and date of the report's run."""
    reported = report.get("commit")
    if commit and not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"--commit {commit!r} is no commit hash")
    if reported and commit and not str(reported).startswith(commit) and not commit.startswith(str(reported)):
        raise DatasheetError(f"the report names commit {reported}, not {commit}")
    if not reported and not commit:
        raise DatasheetError("report.json names no commit: give --commit with the commit the report was made from")

    # a run of every group is a plain signoff run of the configuration of the report's name
    derived = False
    if report.get("command") and command and report["command"] != command:
        raise DatasheetError(f"the report names the command {report['command']!r}, not {command!r}")
    command = report.get("command") or command
    if not command:
        if report.get("verdict") not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
            raise DatasheetError("report.json names no command and its run left checks out: give --command")
        command = f"signoff run signoff/{report['name']}.toml" + (" --release" if report.get("release") else "")
        derived = True
    return Run(str(reported or commit), command, report.get("date"), not reported, derived)


# judging the rows

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "no limit"
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts)


def margin_of(row, value):
    """Distance from VALUE to the nearer limit of ROW, positive inside; None for a row with no limit."""
    sides = []
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if row.get("min") is not None:
        sides.append(value - row["min"])
    return min(sides) if sides else None


def judge(row, values):
    """The worst of a row's values, where it lies, its margin and its status."""
    base = dict(name=row["name"], about=row.get("about", ""), stretch=bool(row.get("stretch")),
                limit=limit_text(row), unit=row.get("unit", ""))
    if not values:
        return Judged(**base, worst=None, where="", margin=None, status="not measured")

    # the value nearest a limit, or the greatest where the row has none
    if margin_of(row, 0.0) is None:
        worst = max(values, key=lambda value: value.value)
        return Judged(**base, worst=worst.value, where=worst.where, margin=None, status="measured")
    worst = min(values, key=lambda value: margin_of(row, value.value))
    margin = margin_of(row, worst.value)
    status = "met" if margin >= 0 else "missed"
    return Judged(**base, worst=worst.value, where=worst.where, margin=margin, status=status)


def signoff_judgement(report, row):
    """(status, text) that the report gives a row, or None where it says nothing of it."""
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        for note in spec["notes"]:
            found = STRETCH_NOTE.match(str(note))
            if found and found.group("name") == row["name"]:
                return found.group("status"), found.group("text") or ""
        return None
    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") == row["name"]:
            status = {"pass": "met", "fail": "missed"}.get(item.get("status"), str(item.get("status")))
            return status, str(item.get("text", ""))
    return None


def specification(rows, values, report):
    """Every row judged from values.csv, and held to what the report says of it."""
    names = {row["name"] for row in rows}
    strays = sorted({value.row for value in values} - names)
    if strays:
        raise DatasheetError(f"values.csv holds rows that no [[spec]] names: {', '.join(strays)}")

    judged = []
    for row in rows:
        found = judge(row, [value for value in values if value.row == row["name"]])
        said = signoff_judgement(report, row)
        if said is None:
            where = "notes" if row.get("stretch") else "items"
            raise DatasheetError(f"row {row['name']}: the report's spec {where} say nothing of it")
        status, text = said
        if found.status == "not measured":
            if row.get("stretch") and status != "not measured" or not row.get("stretch") and status == "met":
                raise DatasheetError(f"row {row['name']}: no value in values.csv, but the report reads {status}")
            found = Judged(**{**found.__dict__, "reason": text or "the report gives no reason"})
        elif status != found.status:
            raise DatasheetError(f"row {row['name']}: the values give {found.status} ({found.worst:g} at "
                                 f"{found.where}), the report reads {status}")

        # the report's figure of a row with a limit is its worst value
        figure = report["figures"].get(f"spec.{row['name']}")
        agrees = figure is None or math.isclose(figure, found.worst or 0.0, rel_tol=1e-9, abs_tol=1e-12)
        if found.margin is not None and not agrees:
            raise DatasheetError(f"row {row['name']}: worst value {found.worst:g}, the report's figure {figure:g}")
        judged.append(found)
    return judged


# figures behind the plots

def offset_samples(spec_folder, row, values):
    """The per-sample trip points of the offset row, held to its mean +- 3 sigma in values.csv."""
    bench, figure = row["figure"].split(".", 1)
    row_values = [value for value in values if value.row == row["name"]]
    if not row_values:
        raise DatasheetError(f"row {row['name']} has no value, so its samples can't be found")
    if row.get("statistic") != "3sigma":
        raise DatasheetError(f"row {row['name']}: statistic {row.get('statistic')!r}, where the histogram needs 3sigma")
    prefix = run_folder(row_values[0].where)
    folders = sorted(Path(spec_folder, bench).glob(f"{prefix}_sample_*"))
    if len(folders) != row.get("samples"):
        raise DatasheetError(f"{len(folders)} sample runs {prefix}_sample_* under {Path(spec_folder, bench)}, "
                             f"not the row's {row.get('samples')}")

    samples = []
    for folder in folders:
        log = folder / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise DatasheetError(f"sample run without its log: {error}") from None
        found = [line for line in text.splitlines() if re.match(rf"^{figure}\s*=", line)]
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} lines of {figure}, not one")
        samples.append(number(FIGURE_LINE.match(found[0]).group("value"), str(log)))

    # the row's two values are the mean less and plus three sample standard deviations
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    expected = sorted(value.value for value in row_values)
    computed = [mean - 3 * sigma, mean + 3 * sigma]
    agree = all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9) for a, b in zip(expected, computed))
    if len(expected) != 2 or not agree:
        raise DatasheetError(f"the {len(samples)} samples give {computed[0]:.6g} and {computed[1]:.6g}, "
                             f"values.csv holds {', '.join(f'{value:.6g}' for value in expected)}")
    return samples


def noise_points(spec_folder, row, values):
    """(vid_mv, highs, decisions) of the noise bench's sweep, from the command log it leaves."""
    bench = row["figure"].split(".", 1)[0]
    row_values = [value for value in values if value.row == row["name"]]
    if len(row_values) != 1:
        raise DatasheetError(f"row {row['name']}: {len(row_values)} values, where the noise plot needs one")
    log = Path(spec_folder, bench, run_folder(row_values[0].where), "command.log")
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"the noise bench's sweep points are not there: {error}") from None

    sweeps = [SWEEP_LINE.match(line) for line in lines if SWEEP_LINE.match(line)]
    if len(sweeps) != 1:
        raise DatasheetError(f"{log}: {len(sweeps)} 'sweeping N points' lines, not one")
    points = []
    for line in (line for line in lines if line.startswith("point ")):
        points.append(POINT_LINE.match(line.strip()))
        if points[-1] is None:
            raise DatasheetError(f"{log}: unreadable point line {line!r}")
    count, decisions = int(sweeps[0].group("points")), int(sweeps[0].group("decisions"))
    indices = [int(point.group("index")) for point in points]
    if indices != list(range(count)):
        raise DatasheetError(f"{log}: points {indices}, where the sweep announces {count}")
    if any(int(point.group("decisions")) != decisions for point in points):
        raise DatasheetError(f"{log}: a point whose decisions are not the sweep's {decisions}")
    vid = [number(point.group("vid"), str(log)) for point in points]
    highs = [int(point.group("high")) for point in points]
    return vid, highs, [decisions] * count


def noise_fit(points, sigma_mv):
    """The erf fit of the points, which must give back the row's sigma."""
    try:
        found = erf_fit.fit(*points)
    except erf_fit.FitError as error:
        raise DatasheetError(f"the noise points do not fit: {error}") from None
    if not math.isclose(found.sigma_mv, sigma_mv, rel_tol=1e-3):
        raise DatasheetError(f"the noise points fit to sigma {found.sigma_mv:.6g} mV, "
                             f"values.csv holds {sigma_mv:.6g} mV")
    return found


def icmr_sweep(spec_folder, row, values):
    """The icmr bench's points and range, from the log of the run behind ROW (the FOM row)."""
    bench, figure = row["figure"].split(".", 1)
    row_values = [value for value in values if value.row == row["name"]]
    if len(row_values) != 1:
        raise DatasheetError(f"row {row['name']}: {len(row_values)} values, where the Vicm plot needs one run")
    log = Path(spec_folder, bench, run_folder(row_values[0].where), "run.log")
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"the icmr bench's points are not there: {error}") from None

    points = []
    for line in lines:
        if line.startswith("icmr point"):
            found = ICMR_LINE.match(line.strip())
            if not found:
                raise DatasheetError(f"{log}: unreadable line {line!r}")
            points.append((number(found.group("vicm"), str(log)), int(found.group("wrong")),
                           number(found.group("delay"), str(log))))
    if not points:
        raise DatasheetError(f"{log}: no icmr points")
    figures = {}
    for line in lines:
        found = FIGURE_LINE.match(line)
        if found and found.group("name") in ("icmr_low_v", "icmr_high_v", "icmr_v", figure):
            figures[found.group("name")] = number(found.group("value"), str(log))
    if figure not in figures or not math.isclose(figures[figure], row_values[0].value, rel_tol=1e-6):
        raise DatasheetError(f"{log}: {figure} = {figures.get(figure)}, values.csv holds {row_values[0].value:g}")
    if "icmr_low_v" not in figures or "icmr_high_v" not in figures:
        raise DatasheetError(f"{log}: no icmr_low_v and icmr_high_v")

    if len({point[0] for point in points}) != len(points):
        raise DatasheetError(f"{log}: two icmr points at one Vicm")
    return sorted(points), (figures["icmr_low_v"], figures["icmr_high_v"])


def read_delay_table(path, kit_name):
    """The heading and {corner: [(vid_mv, td_ns)]} of doc/delay_table_<kit>.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no delay table: {error}") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise DatasheetError(f"{path}:1: no heading that names the command and commit of the table")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != DELAY_COLUMNS:
        raise DatasheetError(f"{path}:2: expected the columns {','.join(DELAY_COLUMNS)}")
    table = {}
    for line_number, fields in enumerate(rows[1:], start=3):
        if len(fields) != len(DELAY_COLUMNS) or fields[0] != kit_name:
            raise DatasheetError(f"{path}:{line_number}: garbled line or another kit: {','.join(fields)!r}")
        where = f"{path}:{line_number}"
        table.setdefault(fields[1], []).append((number(fields[2], where), number(fields[3], where)))
    if not table:
        raise DatasheetError(f"{path}: no delays")
    return lines[0][len("# generated by "):], table


# plots

def footer(figure, text):
    """Print TEXT along the bottom edge; return the share of the height it takes."""
    width = int(figure.get_figwidth() * 20)
    wrapped = textwrap.fill(text, width)
    figure.text(0.01, 0.005, wrapped, fontsize=7, color="0.35", ha="left", va="bottom")
    return (wrapped.count("\n") + 1) * 0.12 / figure.get_figheight() + 0.01


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    mpimg.imread(path)
    print(f"wrote {path}", flush=True)


def plot_delay(table, heading, limit_ns, path):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner, points in table.items():
        for sign, marker in ((1, "o"), (-1, "s")):
            side = sorted((abs(vid), delay) for vid, delay in points if vid * sign > 0)
            if side:
                axes.plot(*zip(*side), marker=marker, markersize=4,
                          label=f"{corner}, Vid {'> 0' if sign > 0 else '< 0'}")
    if limit_ns is not None:
        axes.axhline(limit_ns, color="red", linestyle="--", linewidth=1, label=f"limit {limit_ns:g} ns")
    axes.set_xscale("log")
    axes.set_xlabel("|Vid| (mV)")
    axes.set_ylabel("delay (ns)")
    axes.set_title("Delay against input difference, extracted netlist")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, footer(figure, heading), 1, 1))
    save(figure, path)


def plot_offset(samples, row, note, path):
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.hist(samples, bins=12, color="tab:blue", alpha=0.75, edgecolor="black")
    axes.axvline(mean, color="black", linewidth=1, label=f"mean {mean:+.3g} mV")
    for side in (-1, 1):
        axes.axvline(mean + 3 * side * sigma, color="tab:orange", linestyle="--", linewidth=1,
                     label="mean +- 3 sigma" if side < 0 else None)
        bound = row.get("max") if side > 0 else row.get("min")
        if bound is not None:
            axes.axvline(bound, color="red", linewidth=1, label="limit" if side < 0 else None)
    axes.set_xlabel("trip point (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset over {len(samples)} mismatch samples, sigma {sigma:.3g} mV")
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    save(figure, path)


def plot_noise(points, found, note, path):
    vid, highs, decisions = (np.asarray(part, dtype=float) for part in points)
    fraction = highs / decisions
    error = np.sqrt(np.clip(fraction * (1 - fraction), 1 / decisions, None) / decisions)
    span = np.linspace(vid.min() - 0.1 * np.ptp(vid), vid.max() + 0.1 * np.ptp(vid), 300)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.errorbar(vid, fraction, yerr=error, fmt="o", markersize=4, capsize=2, label=f"{len(vid)} sweep points")
    axes.plot(span, stats.norm.cdf((span - found.mean_mv) / found.sigma_mv), color="tab:red",
              label=f"erf fit, sigma {found.sigma_mv:.4g} +- {found.sigma_error_mv:.2g} mV")
    axes.set_xlabel("Vid (mV)")
    axes.set_ylabel("P(outp high)")
    axes.set_title("Input-referred noise, erf fit of the decision counts")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    save(figure, path)


def plot_vicm(sweep, icmr_range, decisions, vdd, limit_ns, note, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))
    vicm = [point[0] for point in sweep]
    decided = [(point[0], point[2]) for point in sweep if point[1] == 0 and point[2] < NO_DECISION_NS]
    failed = [point[0] for point in sweep if point[1] > 0 or point[2] >= NO_DECISION_NS]
    if decided:
        left.plot(*zip(*decided), "o-", markersize=4, label="worst delay, every decision right")
    if failed:
        left.plot(failed, [limit_ns or 1.5] * len(failed), "x", color="red", markersize=8,
                  label="wrong decision or no decision")
    left.axvspan(*icmr_range, color="tab:green", alpha=0.12, label=f"ICMR {icmr_range[1] - icmr_range[0]:.3g} V")
    if limit_ns is not None:
        left.axhline(limit_ns, color="red", linestyle="--", linewidth=1)
    left.set_xlim(min(vicm + [0]) - 0.02 * vdd, max(vicm + [vdd]) + 0.02 * vdd)
    left.set_xlabel("Vicm (V)")
    left.set_ylabel("delay (ns)")
    left.set_title("icmr bench at ±1 mV")
    left.legend(fontsize=8)
    left.grid(True, alpha=0.3)

    for label, points in decisions.items():
        right.plot(*zip(*sorted(points)), "o-", markersize=4, label=label)
    top = max(count for points in decisions.values() for _, count in points)
    right.set_ylim(-0.5, max(top, 1) + 0.5)
    right.yaxis.set_major_locator(MaxNLocator(integer=True))
    right.set_xlabel("Vicm / VDD")
    right.set_ylabel("wrong decisions")
    right.set_title("vicm bench at ±1 mV")
    right.legend(fontsize=7, ncol=2)
    right.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    save(figure, path)


def render_layout(gds, layer_properties, size=900):
    """PNG bytes of the top cell, drawn by KLayout with the kit's layer properties."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    return bytes(view.get_pixels_with_options(size, size).to_png_data())


def plot_layout(gds, layer_properties, title, note, path):
    image = mpimg.imread(io.BytesIO(render_layout(gds, layer_properties)))
    figure, axes = plt.subplots(figsize=(6.5, 6.9))
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title(title)
    figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    save(figure, path)


# the page

def cell_text(text):
    return str(text).replace("|", "\\|")


def figure_text(value):
    return "not measured" if value is None else f"{value:.5g}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def extraction_text(kit_name, config, report):
    """Which extractor gave the netlist that the benches ran on, in a sentence's words and in a plot's."""
    own = library_path(config, "extracted", CELL)
    wiring = report["figures"].get(f"{CELL}.wiring_fF")
    wiring_text = f" ({wiring:.2f} fF of wiring)" if isinstance(wiring, (int, float)) else ""
    title = KIT_TITLES[kit_name]
    if own and own in report.get("inputs", {}):
        return (f"the netlist of SURPA's own extractor, with the resistance and capacitance of every wire{wiring_text}",
                f"{title} parasitics from SURPA's own extractor")
    if kit_name == "sg13g2":
        return f"Magic's extraction{wiring_text}", f"{title} parasitics from Magic"
    return (f"Magic's extraction with wiring capacitance only{wiring_text}",
            f"{title} parasitics from Magic, capacitance only")


def delay_fault_text(judged, limit_ns, report):
    """The delay margin at the slowest corner, and what the report says of the delay fault."""
    delay = next((row for row in judged if row.name == "delay"), None)
    if delay is None or delay.margin is None or limit_ns is None:
        raise DatasheetError("the delay row has no value or no limit, so the delay-fault margin can't be given")
    corner = delay.where.split()[0]
    text = (f"At the slowest corner ({corner}) the delay is {delay.worst:.5g} ns against the {limit_ns:g} ns limit, "
            f"a margin of {delay.margin:.4g} ns. The fault {DELAY_FAULT} makes both latch nMOS four times as long, "
            f"and the delay row catches it only where it uses up this margin. ")
    items = report.get("checks", {}).get("faults", {}).get("items", [])
    item = next((item for item in items if isinstance(item, dict) and item.get("name") == DELAY_FAULT), None)
    if item is None:
        return text + "The report holds no run of this fault."
    if item.get("status") == "pass":
        return text + f"In this run it was caught ({item.get('text', '')})."
    reason = item.get("pending") or item.get("text", "")
    return text + f"In this run it was not caught. Its entry in `signoff/pending` reads: {reason}"


def provenance_text(run, extraction):
    text = f"Every figure on this page comes from {run.caption}, on {extraction}."
    if run.date:
        text += f" The run is dated {run.date}."
    if run.commit_given and run.command_derived:
        text += (" report.json names neither the commit nor the command of its run. The commit is the one the report "
                 "was made from, given to the generator, and the command is the full run of the configuration that "
                 "the report names.")
    elif run.commit_given:
        text += (" report.json names no commit, so the commit is the one the report was made from, given to the "
                 "generator.")
    elif run.command_derived:
        text += (" report.json names no command, so the command is the full run of the configuration that the "
                 "report names.")
    return text


def page(kit_name, vdd, heading, run, extraction, ports, judged, areas, fault_text, plots):
    title = KIT_TITLES[kit_name]
    lines = [f"<!-- generated by {heading} -->", f"# StrongARM comparator on {title}", "",
             "The comparator is the StrongARM latch of the reference thesis (section 2.4.2) with an output inverter "
             f"on each side, so its outputs are full-swing logic levels. It runs from {vdd:g} V on {title}. "
             "While the clock is low the latch is reset, and a rising clock starts a decision.", "",
             provenance_text(run, extraction), "", "## Ports", "",
             markdown_table(["Port", "Direction", "Description"], ports), "", "## Specification", "",
             "Each row must hold at every corner that it names, on the extracted netlist, with each input driven "
             "directly by a voltage source and 10 fF on each output. The worst figure is the "
             "value nearest the limit (the greatest where the row has none), and the margin is its distance to the "
             "limit, positive inside it. Stretch rows gate nothing.", ""]
    rows = [[row.name, row.about, row.limit, figure_text(row.worst), row.unit, row.where or "",
             "" if row.margin is None else f"{row.margin:+.4g}", row.label] for row in judged]
    lines += [markdown_table(["Row", "Description", "Limit", "Worst", "Unit", "Where", "Margin", "Status"], rows), ""]
    unmeasured = [row for row in judged if row.status == "not measured"]
    if unmeasured:
        lines += ["These rows were not measured in this run:", ""]
        lines += [f"- {row.name}: {row.reason}" for row in unmeasured]
        lines += [""]
    lines += ["## Area", "",
              "The area is the layout's bounding box, including the outer guard ring. The hand baseline is built "
              "from the same design file and is printed for comparison, with no pass mark.", "",
              markdown_table(["Cell", "Sizing", "Area (um2)"], areas), "", "## Delay-fault margin", "", fault_text, "",
              "## Plots", ""]
    for title_text, name, caption in plots:
        lines += [f"### {title_text}", "", f"![{title_text}](datasheet/{name})", "", caption, ""]
    return "\n".join(lines).rstrip() + "\n"


def decision_counts(rows, values):
    """{label: [(vicm_frac, wrong)]} of every row of the vicm bench, one label a corner and supply."""
    counts = {}
    for row in rows:
        if row["figure"].split(".")[0] != "vicm":
            continue
        for value in (value for value in values if value.row == row["name"]):
            corner, pairs = settings(value.where)
            if "vicm_frac" not in pairs:
                raise DatasheetError(f"decision value without vicm_frac: {value.where!r}")
            label = corner + (f" at {pairs['vdd']} V" if "vdd" in pairs else "")
            counts.setdefault(label, []).append((number(pairs["vicm_frac"], value.where), value.value))
    if not counts:
        raise DatasheetError("values.csv holds no wrong-decision counts of the vicm bench")
    return counts


def checked_layout(gds, layout_key, report, kit_name):
    """The kit's layer properties, once the GDS is known to be the one the report's run read."""
    if not gds.is_file():
        raise DatasheetError(f"no layout at {gds}")
    if report.get("inputs", {}).get(layout_key) != sha256(gds):
        raise DatasheetError(f"{gds} is not the {layout_key} that the report's run read "
                             "(its sha256 differs or is not recorded)")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    layer_properties = Path(pdk_root, LAYER_PROPERTIES[kit_name])
    if not layer_properties.is_file():
        raise DatasheetError(f"no layer properties at {layer_properties}")
    return layer_properties


def write(arguments, invocation):
    """Read every input, hold it to the report, and write the plots and the page."""
    kit_name = arguments.kit
    try:
        vdd = kits.load(kit_name).VDD
    except kits.UnknownKit as error:
        raise DatasheetError(str(error)) from None
    report = read_report(arguments.report)
    run = run_of(report, arguments.commit, arguments.command)
    values = read_values(arguments.values)
    config, rows = read_config(arguments.config or f"signoff/strongarm_{kit_name}.toml")
    spec_folder = Path(arguments.values).parent
    plots_folder = Path(arguments.plots) if arguments.plots else Path(arguments.out).parent / "datasheet"
    print(f"datasheet of {report['name']} from {run.footer}", flush=True)

    # ports, rows and areas
    ports = port_table(read_ports(Path(arguments.report).parent / "netlists" / f"{CELL}.spice"), vdd)
    judged = specification(rows, values, report)
    print(f"{len(judged)} rows judged, {sum(row.status == 'not measured' for row in judged)} not measured", flush=True)
    areas = []
    for cell, sizing in ((CELL, "signed off"), (HAND_CELL, "hand baseline")):
        area = report["figures"].get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)):
            raise DatasheetError(f"the report holds no area of {cell}")
        areas.append([cell, sizing, f"{area:.2f}"])
    extraction, parasitics = extraction_text(kit_name, config, report)

    # data behind the plots
    by_name = {row["name"]: row for row in rows}
    offset_row, noise_row = by_name.get("offset"), by_name.get("noise")
    fom_row = next((row for row in rows if row["figure"] == "icmr.fom_fj_ns"), None)
    if offset_row is None or noise_row is None or fom_row is None:
        raise DatasheetError("the specification lacks the offset, noise or icmr row that the plots need")
    delay_limit = by_name.get("delay", {}).get("max")
    fault_text = delay_fault_text(judged, delay_limit, report)
    delay_heading, delay_table = read_delay_table(arguments.delay_table or f"doc/delay_table_{kit_name}.csv", kit_name)
    samples = offset_samples(spec_folder, offset_row, values)
    points = noise_points(spec_folder, noise_row, values)
    found = noise_fit(points, next(value.value for value in values if value.row == noise_row["name"]))
    sweep, icmr_range = icmr_sweep(spec_folder, fom_row, values)
    decisions = decision_counts(rows, values)
    layout_key = library_path(config, "layout", CELL)
    gds = Path(arguments.gds or layout_key)
    layer_properties = checked_layout(gds, layout_key, report, kit_name)

    # plots, each naming the run behind it
    names = {kind: f"{CELL}_{kit_name}_{kind}.png" for kind in ("delay", "offset", "noise", "vicm", "layout")}
    note = f"{run.footer}; {parasitics}"
    plot_delay(delay_table, delay_heading, delay_limit, plots_folder / names["delay"])
    plot_offset(samples, offset_row, note, plots_folder / names["offset"])
    plot_noise(points, found, note, plots_folder / names["noise"])
    plot_vicm(sweep, icmr_range, decisions, vdd, delay_limit, note, plots_folder / names["vicm"])
    plot_layout(gds, layer_properties, f"{CELL} on {KIT_TITLES[kit_name]}, {areas[0][2]} um2", run.footer,
                plots_folder / names["layout"])

    # captions
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    table_command, _, table_commit = delay_heading.rpartition(" at commit ")
    table_source = f"`{table_command}` at commit {table_commit}" if table_command else f"the table ({delay_heading})"
    plots = [
        ("Delay against Vid", names["delay"],
         f"Delay from the clock's rising 50% to the rising output's 50% at {' and '.join(delay_table)}, from "
         f"{table_source}."),
        ("Offset", names["offset"],
         f"Trip points of the {len(samples)} mismatch samples at {values_where(values, offset_row)}, mean "
         f"{mean:+.3g} mV and sigma {sigma:.3g} mV, from {run.caption}."),
        ("Noise", names["noise"],
         f"Fraction of high decisions at the noise bench's {len(points[0])} sweep points of {points[2][0]} decisions, "
         f"with the erf fit (sigma {found.sigma_mv:.4g} mV, standard error {found.sigma_error_mv:.2g} mV, "
         f"{found.informative} points between P = 0.05 and 0.95), from {run.caption}."),
        ("Input common mode", names["vicm"],
         f"Worst delay of the icmr bench against Vicm (ICMR {icmr_range[0]:g} to {icmr_range[1]:g} V) and the vicm "
         f"bench's wrong decisions by Vicm at every corner, from {run.caption}."),
        ("Layout", names["layout"],
         f"`{layout_key}` as the run read it, drawn by KLayout with the kit's layer properties, from {run.caption}."),
    ]

    # page
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(kit_name, vdd, invocation, run, extraction, ports, judged, areas, fault_text, plots))
    print(f"wrote {out}", flush=True)


def values_where(values, row):
    """The place of a row's first value, without signoff's note of its statistic."""
    return next(value.where for value in values if value.row == row["name"]).split(",")[0]


def parser():
    result = argparse.ArgumentParser(prog="python -m surpa.views.datasheet",
                                     description="Write the comparator's datasheet from a sign-off run.")
    result.add_argument("--kit", required=True, help="sky130 or sg13g2")
    result.add_argument("--report", required=True, help="build/signoff/strongarm_KIT/report.json")
    result.add_argument("--values", required=True, help="build/signoff/strongarm_KIT/spec/values.csv")
    result.add_argument("--out", required=True, help="the Markdown page, for example doc/datasheet_strongarm_KIT.md")
    result.add_argument("--config", help="the sign-off configuration; default signoff/strongarm_KIT.toml")
    result.add_argument("--delay-table", help="default doc/delay_table_KIT.csv")
    result.add_argument("--gds", help="default build/KIT/gds/strongarm.gds")
    result.add_argument("--plots", help="folder of the PNG plots; default datasheet/ beside --out")
    result.add_argument("--commit", help="the commit the report was made from, where report.json names none")
    result.add_argument("--command", help="the command of the run, where report.json names none")
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    invocation = shlex.join(["python", "-m", "surpa.views.datasheet"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        write(arguments, invocation)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
