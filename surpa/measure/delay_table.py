# Delay against input difference for the datasheet

import argparse
import csv
import io
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

from surpa import kit

VID_MV = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)
CONFIGS = {"sky130": Path("signoff/strongarm_sky130.toml"), "sg13g2": Path("signoff/strongarm_sg13g2.toml")}
COLUMNS = ("kit", "corner", "vid_mv", "td_ns")

# one run's line from signoff sim, for example
# "delay ss_cold vdd=1.8 vid=0.0001: tclk=6.025e-09, twin=7.4315e-09, td_ns=1.4065, ..."
RUN_LINE = re.compile(r"^delay (?P<corner>\S+)(?P<settings>(?: \w+=\S+)*): (?P<rest>.*)$")


class DelayTableError(RuntimeError):
    """A run that is missing, failed or can't be read."""


def signed_vids_mv(magnitudes=VID_MV):
    """Every magnitude with both signs, most negative first."""
    return sorted([-value for value in magnitudes] + list(magnitudes))


def _volts(vid_mv):
    return f"{vid_mv / 1000:g}"


def sim_command(config, corners, vdd, vids_mv, out, jobs):
    """The signoff sim command that runs the delay bench at every corner and input difference."""
    return ["signoff", "sim", str(config), "delay", "--corner", ",".join(corners), "--at", f"vdd={vdd:g}",
            "--at", "vid=" + ",".join(_volts(vid) for vid in vids_mv), "--out", str(out), "-j", str(jobs)]


def parse(output, corners, vdd, vids_mv):
    """Return {(corner, vid_mv): td_ns} from signoff sim's output; raise unless every point has exactly one delay."""
    delays = {}
    for line in output.splitlines():
        found = RUN_LINE.match(line.strip())
        if not found or found.group("corner") not in corners:
            continue
        settings = dict(word.split("=", 1) for word in found.group("settings").split())
        try:
            supply = float(settings["vdd"])
            vid_mv = float(settings["vid"]) * 1000
        except (KeyError, ValueError):
            raise DelayTableError(f"no readable vdd and vid in {line!r}") from None
        if not math.isclose(supply, vdd, rel_tol=1e-9):
            raise DelayTableError(f"run at vdd = {supply:g} V, not the nominal {vdd:g} V: {line!r}")
        wanted = [vid for vid in vids_mv if math.isclose(vid, vid_mv, rel_tol=1e-9)]
        if not wanted:
            raise DelayTableError(f"run at vid = {vid_mv:g} mV, which the table does not hold: {line!r}")
        key = (found.group("corner"), wanted[0])

        # a failed run names no figures, only its reason
        figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", found.group("rest")))
        if "td_ns" not in figures:
            raise DelayTableError(f"no delay at {key[0]}, vid = {key[1]:g} mV: {found.group('rest')}")
        try:
            delay = float(figures["td_ns"])
        except ValueError:
            raise DelayTableError(f"td_ns = {figures['td_ns']!r} at {key[0]}, vid = {key[1]:g} mV is no number") from None
        if not math.isfinite(delay) or delay <= 0:
            raise DelayTableError(f"td_ns = {delay} at {key[0]}, vid = {key[1]:g} mV is no delay")
        if key in delays:
            raise DelayTableError(f"two delays at {key[0]}, vid = {key[1]:g} mV")
        delays[key] = delay

    missing = [f"{corner} {vid:g} mV" for corner in corners for vid in vids_mv if (corner, vid) not in delays]
    if missing:
        raise DelayTableError(f"{len(missing)} of {len(corners) * len(vids_mv)} runs gave no delay: {', '.join(missing)}")
    return delays


def table(kit_name, delays, corners, vids_mv, heading):
    """The CSV text: the heading line, the column names, and one row a corner and input difference."""
    if "\n" in heading:
        raise DelayTableError("the heading must be one line")
    text = io.StringIO()
    text.write(f"# {heading}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner in corners:
        for vid in vids_mv:
            writer.writerow([kit_name, corner, f"{vid:g}", f"{delays[(corner, vid)]:.5g}"])
    return text.getvalue()


TABLES = "doc/delay_table_*.csv"


def commit():
    """The commit of the working tree, marked when tracked files have local changes."""
    # read without optional locks, so that git does not rewrite the index while others work in the tree
    head = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    # the tables that make characterise writes kit by kit are this command's output, not its input
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no", "--",
                             ".", f":(exclude){TABLES}"], capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise DelayTableError(f"git can't name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.delay_table",
                                     description="Delay against Vid on the extracted comparator, as CSV.")
    parser.add_argument("kit", choices=sorted(CONFIGS))
    parser.add_argument("--corners", default="tt,ss_cold", help="comma-separated; default tt,ss_cold")
    parser.add_argument("--out", type=Path, required=True, help="the CSV file to write")
    parser.add_argument("--work", type=Path, help="signoff's folder for the runs; default build/signoff/characterise_KIT")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel runs; default 2")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    vids = signed_vids_mv()
    work = arguments.work or Path(f"build/signoff/characterise_{arguments.kit}")

    try:
        vdd = kit.load(arguments.kit).VDD
        command = sim_command(CONFIGS[arguments.kit], corners, vdd, vids, work, arguments.jobs)
        print(f"running {len(corners) * len(vids)} delay runs: {shlex.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout, end="", flush=True)
        print(result.stderr, end="", file=sys.stderr, flush=True)
        print(f"signoff sim exited with {result.returncode}", flush=True)
        delays = parse(result.stdout, corners, vdd, vids)
        invocation = shlex.join(["python", "-m", "surpa.measure.delay_table"] + (sys.argv[1:] if argv is None else list(argv)))
        heading = f"generated by {invocation} at commit {commit()}"
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(table(arguments.kit, delays, corners, vids, heading))
    except (DelayTableError, FileNotFoundError, kit.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
