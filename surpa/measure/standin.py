"""A specification row run on an own netlist that signoff refuses."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from surpa.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
KITS = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}


class StandInError(RuntimeError):
    """A configuration, row or run that can't be read."""


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandInError(f"{path}: {error}") from None


def tables_of(path, seen=()):
    """The configuration at PATH and every file that it includes, in turn, as signoff reads them."""
    if path in seen:
        raise StandInError(f"{path} includes itself")
    table = read_toml(path)
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise StandInError(f"{path}: include is neither a path nor a list of paths")
    tables = [table]
    for name in includes:
        tables += tables_of(ROOT / name, (*seen, path))
    return tables


def load(config_path, row_name):
    """The kit, the corners of the row and the row itself, from a configuration and its includes."""
    tables = tables_of(config_path)
    kit = next((table["kit"] for table in tables if "kit" in table), None)
    if kit not in KITS:
        raise StandInError(f"{config_path} names no kit that the project simulates (found {kit!r})")
    corners = [corner for table in tables for corner in table.get("corner", [])]
    rows = [row for table in tables for row in table.get("spec", []) if row.get("name") == row_name]
    if len(rows) != 1:
        raise StandInError(f"{config_path} has {len(rows)} rows named {row_name}, not one")
    row = rows[0]
    if "min" not in row and "max" not in row:
        raise StandInError(f"row {row_name} has no limit")
    wanted = row.get("corners", [corner["name"] for corner in corners])
    chosen = [corner for corner in corners if corner["name"] in wanted]
    if not chosen or len(chosen) != len(wanted):
        raise StandInError(f"row {row_name} names corners {wanted} of which {len(chosen)} are defined")
    benches = {bench["name"]: bench for table in tables for bench in table.get("bench", [])}
    bench_name = row["figure"].split(".")[0]
    if bench_name not in benches or "deck" not in benches[bench_name]:
        raise StandInError(f"row {row_name} reads bench {bench_name}, which has no deck in {config_path}")
    return KITS[kit], chosen, row, ROOT / benches[bench_name]["deck"]


def header(kit, corner):
    """signoff's model lines for CORNER, and the supply as .param vdd."""
    passives = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    try:
        lines = ngspice.model_header(kit, corner["temp"], corner["process"], passives=passives)
    except KeyError as error:
        raise StandInError(f"corner {corner.get('name')} has no {error}") from None
    return lines + f".param vdd={corner['vdd']}\n"


def deck_at(bench, cell, netlist, kit, corner, edits=()):
    """The bench deck at CORNER, with the supply set on the deck's own .param line where it has one."""
    params = {"vdd": corner["vdd"]} if re.search(r"^\.param\b.*\bvdd=", Path(bench).read_text(), re.M | re.I) else None
    try:
        deck = ngspice.edited(ngspice.bench_deck(bench, cell, netlist, None, params), edits)
    except ngspice.SimulationError as error:
        raise StandInError(f"{bench}: {error}") from None
    title, rest = deck.split("\n", 1)
    return f"{title}\n{header(kit, corner)}{rest}"


def judge(row, values):
    """Lines for each corner's value and whether every one is within the row's limits."""
    lines, passed = [], True
    for corner, value in values.items():
        inside = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
        passed &= inside
        lines.append(f"{'pass' if inside else 'FAIL'} {row['name']} at {corner}: {value:.6g} {row.get('unit', '')} "
                     f"(at least {row.get('min', '-')}, at most {row.get('max', '-')})")
    if not values:
        raise StandInError(f"row {row['name']} has no value to judge")

    # the worst corner is the one with the least room to a limit
    def room(corner):
        value = values[corner]
        return min(row.get("max", float("inf")) - value, value - row.get("min", -float("inf")))

    worst = min(values, key=lambda corner: (room(corner), corner))
    lines.append(f"{row['name']}: worst {values[worst]:.6g} at {worst}, {'met' if passed else 'MISSED'}")
    return lines, passed


def measure(config_path, row_name, cell, netlist, work, workers=None):
    """{corner: value} of the row's figure from the bench run on NETLIST at each of the row's corners."""
    kit, corners, row, bench = load(config_path, row_name)
    if not Path(netlist).is_file():
        raise StandInError(f"{netlist} does not exist")
    figure = row["figure"].split(".", 1)[1]
    jobs = {corner["name"]: (deck_at(bench, cell, netlist, kit, corner), Path(work) / corner["name"]) for corner in corners}
    outputs = ngspice.run_all(jobs, workers)
    values = {}
    for name, output in outputs.items():
        if isinstance(output, Exception):
            raise StandInError(f"{name}: {output}")
        try:
            values[name] = ngspice.figure(output, figure)
        except ngspice.SimulationError as error:
            raise StandInError(f"{name}: {error}") from None
    return row, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.standin", description=__doc__)
    parser.add_argument("config", type=Path, help="the signoff configuration that holds the row")
    parser.add_argument("row", help="the [[spec]] row's name")
    parser.add_argument("cell", help="the cell that the bench's Xdut line instantiates")
    parser.add_argument("netlist", type=Path, help="the own extraction of the cell")
    parser.add_argument("--work", type=Path, default=Path("build/standin"))
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: one a core)")
    arguments = parser.parse_args(argv)
    try:
        row, values = measure(arguments.config, arguments.row, arguments.cell, arguments.netlist,
                              arguments.work / arguments.row, arguments.jobs)
    except (StandInError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines, passed = judge(row, values)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
