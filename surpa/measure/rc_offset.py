"""Built-in offset with wire resistance, averaged over a layout and its mirror image."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa import kit
from surpa.sim import ngspice

BENCH = Path("benches/offset.sp")
VICM_FRACTIONS = (0.5, 0.8)
LIMIT_MV = 0.3

# bracket width at which the bisection stops, in V: a tenth of the offset bench's own, so that
# the half sum is read to 0.01 mV
RESOLUTION = 1e-5


class RcOffsetError(RuntimeError):
    """A trip point that could not be found or read."""


@dataclass
class Result:
    vicm_frac: float
    layout_mv: float
    mirror_mv: float

    @property
    def offset_mv(self):
        """Half the sum: what the drawing causes, the same sign in both images."""
        return (self.layout_mv + self.mirror_mv) / 2

    @property
    def handedness_mv(self):
        """Half the difference: what follows the side of the layout, the extractor's."""
        return (self.layout_mv - self.mirror_mv) / 2


def trip_point(output):
    """The trip point in mV from a bisection run's output; raise where the run found none."""
    try:
        bracket = ngspice.figure(output, "bracket")
        undecided = ngspice.figure(output, "undecided")
        unread = ngspice.figure(output, "unread")
    except ngspice.SimulationError as error:
        raise RcOffsetError(f"the bisection did not finish: {error}") from None
    if bracket != 1:
        raise RcOffsetError("the bisection never bracketed the trip point: both ends of the span decide alike")
    if undecided != 0:
        raise RcOffsetError("a bisection step left both outputs undecided")
    if unread != 0:
        raise RcOffsetError("a bisection step gave no output level to read")
    try:
        return ngspice.figure(output, "vos_mv")
    except ngspice.SimulationError as error:
        raise RcOffsetError(str(error)) from None


def judge(results, limit_mv=LIMIT_MV):
    """Lines of the table and whether every offset lies within the limit."""
    if not results:
        raise RcOffsetError("no trip points to judge")
    lines, passed = [], True
    for result in results:
        within = abs(result.offset_mv) <= limit_mv
        passed &= within
        lines.append(f"vicm {result.vicm_frac:g} VDD: layout {result.layout_mv:+.3f} mV, mirror {result.mirror_mv:+.3f} mV, "
                     f"offset {result.offset_mv:+.3f} mV ({'within' if within else 'outside'} +-{limit_mv:g} mV), "
                     f"handedness {result.handedness_mv:+.3f} mV")
    return lines, passed


def measure(layout_netlist, mirror_netlist, work, kit_name="sky130", bench=BENCH, fractions=VICM_FRACTIONS,
            time_step=None):
    """Bisect the trip point of both netlists at each common mode, in parallel; returns Results.

    The runs take the kit's supply, or the bench's own where KIT_NAME is None (ideal cells), and
    the bench's own time step unless TIME_STEP is given.
    """
    common = {"resolution": RESOLUTION}
    if kit_name is not None:
        common["vdd"] = kit.load(kit_name).VDD
    if time_step:
        common["tstep"] = time_step
    jobs = {}
    for image, netlist in (("layout", Path(layout_netlist)), ("mirror", Path(mirror_netlist))):
        cell = _subcircuit(netlist)
        for fraction in fractions:
            deck = ngspice.bench_deck(bench, cell, netlist, kit_name, dict(common, vicm_frac=fraction))
            jobs[(image, fraction)] = (deck, Path(work) / f"{image}_vicm_{fraction:g}")
    print(f"bisecting {len(jobs)} trip points in {work}", flush=True)
    outputs = ngspice.run_all(jobs)

    trips, errors = {}, []
    for key, output in outputs.items():
        try:
            if isinstance(output, Exception):
                _explain(jobs[key][1], output)
            trips[key] = trip_point(output)
            print(f"{key[0]} at vicm {key[1]:g} VDD: {trips[key]:+.4f} mV", flush=True)
        except RcOffsetError as error:
            errors.append(f"{key[0]} at vicm {key[1]:g} VDD: {error}")
    if errors:
        raise RcOffsetError("; ".join(errors))
    return [Result(fraction, trips[("layout", fraction)], trips[("mirror", fraction)]) for fraction in fractions]


def _explain(folder, error):
    """Raise the reason that a failed bisection printed in its log, or else the run's own error."""
    log = Path(folder) / "run.log"
    if log.is_file():
        trip_point(log.read_text())
    raise RcOffsetError(str(error))


def _subcircuit(netlist):
    """The name of the one subcircuit in an extracted netlist."""
    if not netlist.is_file():
        raise RcOffsetError(f"{netlist} does not exist")
    names = [line.split()[1] for line in netlist.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(names) != 1:
        raise RcOffsetError(f"{netlist} holds {len(names)} subcircuits, not one")
    return names[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.rc_offset", description=__doc__)
    parser.add_argument("layout", type=Path, help="extracted netlist of the layout, with wire resistance")
    parser.add_argument("mirror", type=Path, help="extracted netlist of its mirror image")
    parser.add_argument("--kit", default="sky130", help="the kit whose models and supply the runs take")
    parser.add_argument("--work", type=Path, default=Path("build/rc_offset"))
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV)
    parser.add_argument("--time-step", help="overrides the bench's own largest time step, such as 2p")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments.layout, arguments.mirror, arguments.work, arguments.kit,
                          time_step=arguments.time_step)
        lines, passed = judge(results, arguments.limit_mv)
    except (RcOffsetError, ngspice.SimulationError, kit.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"rc offset: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
