"""Behavioural Verilog model of the comparator."""

import argparse
import csv
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa import kit
from surpa.measure.delay_table import COLUMNS

CORNER = "tt"
OFFSET_ROW = "offset_systematic"
OFFSET_WHERE = "tt vicm_frac=0.5"
TOLERANCE_NS = 0.001
TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}

CASE_LINE = re.compile(r"^case vid_mv=(?P<vid>\S+) outp=(?P<outp>[01xz]) outn=(?P<outn>[01xz]) "
                       r"td_ns=(?P<td>\S+) reset_outp=(?P<reset_outp>[01xz]) reset_outn=(?P<reset_outn>[01xz])$")
DONE_LINE = re.compile(r"^done (?P<count>\d+) cases$")


class VerilogError(RuntimeError):
    """An input that is missing or can't be read, or a simulation that did not finish."""


@dataclass
class Offset:
    value_mv: float
    values_path: Path
    run: str
    commit: str | None


@dataclass
class DelayTable:
    path: Path
    heading: str
    delays_ns: dict


@dataclass
class Decision:
    vid_mv: float
    outp: str
    outn: str
    td_ns: float | None
    reset_outp: str
    reset_outn: str


def read_offset(report_path, kit_name):
    """The built-in offset at tt and Vicm 0.5 VDD from a sign-off report and its spec/values.csv."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise VerilogError(f"{report_path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise VerilogError(f"{report_path} is no JSON report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise VerilogError(f"{report_path} holds no checks")

    # refuse another design's report, and one whose run left the benches out
    name = f"strongarm_{kit_name}"
    if report.get("name") != name:
        raise VerilogError(f"{report_path} is the report of {report.get('name')!r}, not {name}")
    if not isinstance(report.get("not_run"), list) or "spec" in report["not_run"] or "spec" not in report["checks"]:
        raise VerilogError(f"the run of {report_path} did not run the spec check")
    figures = report.get("figures")
    figure = figures.get(f"spec.{OFFSET_ROW}") if isinstance(figures, dict) else None
    if not isinstance(figure, (int, float)) or isinstance(figure, bool) or not math.isfinite(figure):
        raise VerilogError(f"{report_path} has no figure spec.{OFFSET_ROW}")

    values_path = report_path.parent / "spec" / "values.csv"
    rows = _offset_rows(values_path)
    if OFFSET_WHERE not in rows:
        raise VerilogError(f"{values_path} has no {OFFSET_ROW} row at {OFFSET_WHERE}")
    if not any(math.isclose(value, figure, rel_tol=1e-9, abs_tol=1e-12) for value in rows.values()):
        raise VerilogError(f"the report's {OFFSET_ROW} of {figure:g} mV is none of the values in {values_path}")

    commit = report.get("commit")
    commit = commit.strip() if isinstance(commit, str) and commit.strip() else None
    run = (f"signoff {report.get('version', '(no version)')} run of {name} in {report_path}, with verdict "
           f"{report.get('verdict', '(none)')}")
    return Offset(rows[OFFSET_WHERE], values_path, run, commit)


def _offset_rows(values_path):
    """{where: value in mV} of the offset rows on the extracted netlist."""
    try:
        lines = values_path.read_text().splitlines()
    except FileNotFoundError:
        raise VerilogError(f"{values_path} does not exist") from None
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise VerilogError(f"{values_path} lacks the heading row,where,value,unit,netlist")
    rows = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise VerilogError(f"{values_path} line {number} has {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        if row != OFFSET_ROW:
            continue
        if unit != "mV" or netlist != "layout":
            raise VerilogError(f"{values_path} line {number}: {OFFSET_ROW} in {unit!r} on the {netlist!r} "
                               "netlist, not mV on the extracted layout")
        try:
            offset = float(value)
        except ValueError:
            raise VerilogError(f"{values_path} line {number}: {value!r} is no number") from None
        if not math.isfinite(offset):
            raise VerilogError(f"{values_path} line {number}: {value!r} is no offset")
        if where in rows:
            raise VerilogError(f"{values_path} has two {OFFSET_ROW} rows at {where}")
        rows[where] = offset
    return rows


def read_delay_table(table_path, kit_name):
    """The tt rows of a delay-against-Vid table as a DelayTable, its delays_ns {vid_mv: td_ns}."""
    table_path = Path(table_path)
    try:
        lines = table_path.read_text().splitlines()
    except FileNotFoundError:
        raise VerilogError(f"{table_path} does not exist") from None
    if not lines or not lines[0].startswith("# "):
        raise VerilogError(f"{table_path} does not begin with the line that names its run")
    heading = lines[0][2:].strip()
    reader = csv.reader(lines[1:])
    if tuple(next(reader, ())) != COLUMNS:
        raise VerilogError(f"{table_path} lacks the columns {','.join(COLUMNS)}")

    delays = {}
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise VerilogError(f"{table_path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row_kit, corner, vid_text, delay_text = fields
        if row_kit != kit_name:
            raise VerilogError(f"{table_path} line {number} is of kit {row_kit!r}, not {kit_name}")
        try:
            vid_mv, td_ns = float(vid_text), float(delay_text)
        except ValueError:
            raise VerilogError(f"{table_path} line {number}: {','.join(fields)!r} holds no numbers") from None
        if not (math.isfinite(vid_mv) and vid_mv != 0 and math.isfinite(td_ns) and td_ns > 0):
            raise VerilogError(f"{table_path} line {number}: vid_mv = {vid_text}, td_ns = {delay_text} is no point")
        if corner != CORNER:
            continue
        if vid_mv in delays:
            raise VerilogError(f"{table_path} has two {CORNER} rows at {vid_mv:g} mV")
        delays[vid_mv] = td_ns

    for side, sign in (("positive", 1), ("negative", -1)):
        if sum(1 for vid in delays if vid * sign > 0) < 2:
            raise VerilogError(f"{table_path} has fewer than two {CORNER} rows of {side} Vid")
    if 1.0 not in delays:
        raise VerilogError(f"{table_path} has no {CORNER} row at 1 mV, which DELAY_NS stands for")
    return DelayTable(table_path, heading, delays)


def side_points(delays_ns, offset_mv, sign):
    """(|Vid - offset| in mV, td_ns) of one sign's rows, nearest the offset first."""
    points = []
    for vid_mv, td_ns in delays_ns.items():
        if vid_mv * sign <= 0:
            continue
        effective = vid_mv - offset_mv
        if effective * sign <= 0:
            raise VerilogError(f"the built-in offset of {offset_mv:g} mV lies beyond the table's row at "
                               f"{vid_mv:g} mV, so that row's decision is of the other sign")
        points.append((abs(effective), td_ns))
    return sorted(points)


def _number(value):
    text = f"{value:.12g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _delay_function(name, points):
    lines = [f"  function real {name}(input real magnitude_mv);"]
    first_mv, first_ns = points[0]
    lines += [f"    if (magnitude_mv <= {_number(first_mv)})", f"      {name} = {_number(first_ns)};"]
    for (low_mv, low_ns), (high_mv, high_ns) in zip(points, points[1:]):
        lines += [f"    else if (magnitude_mv <= {_number(high_mv)})",
                  f"      {name} = segment(magnitude_mv, {_number(low_mv)}, {_number(low_ns)}, "
                  f"{_number(high_mv)}, {_number(high_ns)});"]
    lines += ["    else", f"      {name} = {_number(points[-1][1])};", "  endfunction"]
    return lines


def model(kit_name, offset_mv, table, header):
    """The text of the model: HEADER lines as comments, then the module."""
    kit.load(kit_name)
    delay_ns = table.delays_ns[1.0]
    rising_outp = side_points(table.delays_ns, offset_mv, 1)
    rising_outn = side_points(table.delays_ns, offset_mv, -1)
    lines = [f"// {line}" if line else "//" for line in header]
    lines += [
        "`timescale 1ns / 1ps",
        "",
        "module strongarm #(",
        f"    parameter real OFFSET_MV = {_number(offset_mv)},",
        f"    parameter real DELAY_NS = {_number(delay_ns)}",
        ") (",
        "    input real inp,",
        "    input real inn,",
        "    input wire clk,",
        "    output reg outp,",
        "    output reg outn,",
        "    input wire vdd,",
        "    input wire vss",
        ");",
        "",
        f"  localparam real TABLE_DELAY_NS = {_number(delay_ns)};",
        "",
        "  real vid;",
        "  real delay;",
        "  reg outp_wins;",
        "",
        "  function real segment(input real magnitude_mv, input real low_mv, input real low_ns,",
        "                        input real high_mv, input real high_ns);",
        "    segment = low_ns + (high_ns - low_ns) * $ln(magnitude_mv / low_mv) / $ln(high_mv / low_mv);",
        "  endfunction",
        "",
        "  // delay of the tt table against the input beyond the offset",
        *_delay_function("outp_delay_ns", rising_outp),
        "",
        *_delay_function("outn_delay_ns", rising_outn),
        "",
        "  // decide on the rising clock from the inputs at the edge",
        "  always @(posedge clk) begin : evaluation",
        "    if (clk === 1'b1 && vdd === 1'b1 && vss === 1'b0) begin",
        "      vid = inp - inn - OFFSET_MV * 1e-3;",
        "      // an exact tie goes to outn",
        "      outp_wins = vid > 0.0;",
        "      if (outp_wins)",
        "        delay = outp_delay_ns(vid * 1e3) * (DELAY_NS / TABLE_DELAY_NS);",
        "      else",
        "        delay = outn_delay_ns(-vid * 1e3) * (DELAY_NS / TABLE_DELAY_NS);",
        "      #(delay) begin",
        "        outp = outp_wins;",
        "        outn = !outp_wins;",
        "      end",
        "    end",
        "  end",
        "",
        "  // reset while the clock is low, unknown without supply or clock",
        "  // A falling clock cancels a decision that is still pending, as the reset switches do.",
        "  always @(clk or vdd or vss)",
        "    if (vdd !== 1'b1 || vss !== 1'b0 || (clk !== 1'b0 && clk !== 1'b1)) begin",
        "      disable evaluation;",
        "      outp = 1'bx;",
        "      outn = 1'bx;",
        "    end else if (clk === 1'b0) begin",
        "      disable evaluation;",
        "      outp = 1'b0;",
        "      outn = 1'b0;",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def header(kit_name, command, offset, table):
    """The comment lines that name the command, the sign-off run and the delay table."""
    if table.heading.startswith("generated by "):
        source = f"{table.path}, {table.heading}."
    else:
        source = f"{table.path}, whose first line reads \"{table.heading}\"."
    return [
        f"generated by {command}",
        f"StrongARM comparator, behavioural model for {TITLES[kit_name]}",
        "",
        f"OFFSET_MV is {OFFSET_ROW} at {OFFSET_WHERE} in {offset.values_path}.",
        f"It comes from the {offset.run}.",
        f"That run's report names commit {offset.commit}." if offset.commit else "The report names no commit.",
        f"The delay is interpolated between the {CORNER} rows of {source}",
    ]


def simulate(model_path, testbench, cases_mv, work, sources=(), parameters=None):
    """Compile the model and testbench with Icarus, run one clock cycle a case, return Decisions."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogError(f"{tool} is not on PATH; Icarus Verilog is needed to run the model")
    if not cases_mv:
        raise VerilogError("no cases to simulate")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cases = work / "cases.txt"
    cases.write_text("".join(f"{vid!r}\n" for vid in cases_mv))
    compiled = work / "strongarm_tb.vvp"

    settings = [f"-Pstrongarm_tb.{name}={value}" for name, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", *settings, "-o", str(compiled), str(model_path), str(testbench),
               *map(str, sources)]
    print(shlex.join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise VerilogError(f"iverilog exited with {result.returncode}: {(result.stderr + result.stdout).strip()}")

    command = ["vvp", "-n", str(compiled), f"+cases={cases}"]
    print(shlex.join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise VerilogError(f"vvp exited with {result.returncode}: {(result.stderr + result.stdout).strip()}")
    decisions = parse(result.stdout)
    if len(decisions) != len(cases_mv):
        raise VerilogError(f"the testbench ran {len(decisions)} of {len(cases_mv)} cases")
    for decision, vid_mv in zip(decisions, cases_mv):
        if not math.isclose(decision.vid_mv, vid_mv, rel_tol=1e-12, abs_tol=1e-15):
            raise VerilogError(f"the testbench ran {decision.vid_mv!r} mV where the case was {vid_mv!r} mV")
        decision.vid_mv = vid_mv
    return decisions


def parse(output):
    """Decisions from the testbench's output; raise on any other line or a missing end."""
    decisions, done = [], None
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        found = CASE_LINE.match(line)
        ended = DONE_LINE.match(line)
        if done is not None or not (found or ended):
            raise VerilogError(f"unexpected testbench line {line!r}")
        if ended:
            done = int(ended.group("count"))
            continue
        try:
            vid_mv = float(found.group("vid"))
            td_ns = None if found.group("td") == "none" else float(found.group("td"))
        except ValueError:
            raise VerilogError(f"unreadable testbench line {line!r}") from None
        decisions.append(Decision(vid_mv, found.group("outp"), found.group("outn"), td_ns,
                                  found.group("reset_outp"), found.group("reset_outn")))
    if done is None:
        raise VerilogError("the testbench output ends before its last line")
    if done != len(decisions):
        raise VerilogError(f"the testbench counted {done} cases but printed {len(decisions)}")
    return decisions


def judge(decisions, offset_mv, expected_ns=None, tolerance_ns=TOLERANCE_NS):
    """Failures among the decisions: sign about the offset, reset state, and delay where EXPECTED_NS has one."""
    if not decisions:
        raise VerilogError("no decisions to judge")
    expected_ns = expected_ns or {}
    failures = []
    for decision in decisions:
        where = f"Vid = {decision.vid_mv:g} mV"
        effective = decision.vid_mv - offset_mv
        if effective == 0:
            raise VerilogError(f"{where} lies on the offset, where no decision is right")
        wanted = ("1", "0") if effective > 0 else ("0", "1")
        if (decision.outp, decision.outn) != wanted:
            failures.append(f"{where}: outp={decision.outp} outn={decision.outn}, where the offset of "
                            f"{offset_mv:g} mV gives outp={wanted[0]} outn={wanted[1]}")
        if (decision.reset_outp, decision.reset_outn) != ("0", "0"):
            failures.append(f"{where}: outp={decision.reset_outp} outn={decision.reset_outn} with the clock low, "
                            "not the reset state 0 0")
        if decision.td_ns is None:
            failures.append(f"{where}: no output rose while the clock was high")
        elif decision.vid_mv in expected_ns:
            error = decision.td_ns - expected_ns[decision.vid_mv]
            if abs(error) > tolerance_ns:
                failures.append(f"{where}: delay {decision.td_ns:.4f} ns against {expected_ns[decision.vid_mv]:.4f} ns "
                                f"of the table, {error * 1e3:+.1f} ps")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.views.verilog",
                                     description="Write the comparator's behavioural Verilog model.")
    parser.add_argument("kit", help="sky130 or sg13g2")
    parser.add_argument("--report", type=Path, required=True,
                        help="report.json of the comparator's sign-off run, beside its spec/values.csv")
    parser.add_argument("--table", type=Path, help="delay against Vid; default doc/delay_table_KIT.csv")
    parser.add_argument("--out", type=Path, help="the model to write; default views/KIT/strongarm.v")
    arguments = parser.parse_args(argv)
    table_path = arguments.table or Path(f"doc/delay_table_{arguments.kit}.csv")
    out = arguments.out or Path(f"views/{arguments.kit}/strongarm.v")

    try:
        kit.load(arguments.kit)
        offset = read_offset(arguments.report, arguments.kit)
        print(f"offset {offset.value_mv:g} mV at {OFFSET_WHERE} from {offset.values_path}", flush=True)
        table = read_delay_table(table_path, arguments.kit)
        print(f"{len(table.delays_ns)} {CORNER} delays from {table_path}, {table.delays_ns[1.0]:g} ns at 1 mV",
              flush=True)
        command = shlex.join(["python", "-m", "surpa.views.verilog"] + (sys.argv[1:] if argv is None else list(argv)))
        text = model(arguments.kit, offset.value_mv, table, header(arguments.kit, command, offset, table))
    except (VerilogError, kit.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
