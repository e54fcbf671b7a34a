# Delay and energy from raw waveforms

import argparse
import os
from pathlib import Path
import sys

import numpy as np

from surpa.sim.raw import RawFileError, read_raw

# bench clock schedule, as in benches/delay.sp and benches/energy.sp
PERIOD_S = 4e-9
FIRST_RISE_S = 2e-9
EDGE_S = 50e-12
DECISIONS = 8

SPICE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def _check_window(time, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not start < stop:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")

    # forgive the rounding of ngspice's final time point
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the simulated {time[0]:.6g} s to {time[-1]:.6g} s")
    return max(start, time[0]), min(stop, time[-1])


def crossings(time, values, level, edge="rise", start=None, stop=None):
    """Return every time values crosses level on the given edge inside [start, stop], interpolated linearly."""
    time, values = _checked(time, values)
    if start is not None or stop is not None:
        start, stop = _check_window(time, start, stop)
    below = values < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # interpolate between the samples either side of the level
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        found = found[(found >= start) & (found <= stop)]
    return found


def crossing(time, values, level, edge="rise", which="first", start=None, stop=None):
    """Return the first or last crossing of level on the given edge inside [start, stop]; raise if there is none."""
    found = crossings(time, values, level, edge, start, stop)
    if which not in ("first", "last"):
        raise MeasureError(f"which must be 'first' or 'last', not {which!r}")
    if found.size == 0:
        where = "" if start is None and stop is None else f" between {start:.6g} s and {stop:.6g} s"
        raise MeasureError(f"no {edge} crossing of {level:.6g}{where}")
    return float(found[0] if which == "first" else found[-1])


def integrate(time, values, start=None, stop=None):
    """Return the trapezoid integral of values over [start, stop], with the ends interpolated."""
    time, values = _checked(time, values)
    start, stop = _check_window(time, start, stop)
    inner = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([ends[0]], values[inner], [ends[1]]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def delivered_charge(time, branch_current, start=None, stop=None):
    """Return the charge a source delivers into the circuit over [start, stop], from its ngspice branch current."""
    return -integrate(time, branch_current, start, stop)


def delivered_energy(time, branch_current, voltage, start=None, stop=None):
    """Return the energy a source delivers over [start, stop]; voltage is a number or the source's waveform."""
    power = np.asarray(voltage, dtype=float) * np.asarray(branch_current, dtype=float)
    return -integrate(time, np.broadcast_to(power, np.shape(time)), start, stop)


def high_phase_charge(time, clock_current, rise_starts, high_time):
    """Return the charge the clock source delivers from each rising-edge start to high_time later, summed."""
    return sum(delivered_charge(time, clock_current, begin, begin + high_time) for begin in rise_starts)


def winner_delay(time, clock, outp, outn, vid, vdd, start, stop):
    """Return clock's first rising 50% crossing to the winner's last rising 50% crossing in [start, stop].

    The winner is outp when vid > 0 and outn when vid < 0.
    """
    if not vid or not np.isfinite(vid):
        raise MeasureError(f"no winner at vid = {vid}")
    winner = outp if vid > 0 else outn
    clock_time = crossing(time, clock, vdd / 2, "rise", "first", start, stop)
    output_time = crossing(time, winner, vdd / 2, "rise", "last", start, stop)
    return output_time - clock_time


def energy_per_decision(supply_energy, clock_charge, vdd, decisions):
    """Return (supply energy + VDD times clock charge) / decisions; both parts must be positive."""
    if decisions < 1:
        raise MeasureError(f"decisions must be at least 1, not {decisions}")
    if not supply_energy > 0:
        raise MeasureError(f"supply energy {supply_energy:.6g} J is not positive; check the branch-current sign")
    if not clock_charge > 0:
        raise MeasureError(f"clock charge {clock_charge:.6g} C is not positive; check the branch-current sign")
    return (supply_energy + vdd * clock_charge) / decisions


def spice_number(text):
    """Return the value of a number written in SPICE notation (1.8, 1e-3, 1m, 10meg)."""
    token = text.strip().lower()
    for suffix in sorted(SPICE_SUFFIXES, key=len, reverse=True):
        if token.endswith(suffix):
            try:
                return float(token[:-len(suffix)]) * SPICE_SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(token)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None


def _environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"${name} is not set")
    return spice_number(text)


def _progress(message):
    print(message, file=sys.stderr, flush=True)


def _rise_start(cycle):
    return FIRST_RISE_S + cycle * PERIOD_S


def _check_clock(time, clock, vdd, cycle):
    # catch a deck whose clock no longer follows the schedule above
    begin = _rise_start(cycle)
    found = crossing(time, clock, vdd / 2, "rise", "first", begin, begin + PERIOD_S / 2)
    if abs(found - (begin + EDGE_S / 2)) > 1e-12:
        raise MeasureError(f"clock crosses 50% at {found * 1e9:.6g} ns, expected {(begin + EDGE_S / 2) * 1e9:.6g} ns")
    high = float(np.max(clock[(time >= begin) & (time <= begin + PERIOD_S / 2)]))
    if abs(high - vdd) > 0.01 * vdd:
        raise MeasureError(f"clock high level {high:.6g} V differs from VDD = {vdd:.6g} V")
    return found


def _input_difference(plot, at_time):
    time = plot.time
    return float(np.interp(at_time, time, plot.vector("inp")) - np.interp(at_time, time, plot.vector("inn")))


def _decision_delay(plot, vdd, cycle):
    time = plot.time
    clock = plot.vector("clk")
    clock_time = _check_clock(time, clock, vdd, cycle)
    vid = _input_difference(plot, clock_time)
    if abs(vid) < 1e-6:
        raise MeasureError(f"input difference {vid:.3g} V at {clock_time * 1e9:.6g} ns is too small to pick a winner")
    begin = _rise_start(cycle)
    delay = winner_delay(time, clock, plot.vector("outp"), plot.vector("outn"), vid, vdd, begin, begin + PERIOD_S / 2)
    _progress(f"decision {cycle + 1}: vid {vid * 1e3:+.4g} mV, winner {'outp' if vid > 0 else 'outn'}, delay {delay * 1e9:.6g} ns")
    return delay, vid


def measure_delay(directory, vdd, vid=None):
    """Return the delay in seconds of the decision in the second cycle of directory/delay.raw."""
    path = Path(directory) / "delay.raw"
    _progress(f"reading {path}")
    plot = read_raw(path)
    delay, seen = _decision_delay(plot, vdd, 1)
    if vid is not None and np.sign(vid) != np.sign(seen):
        raise MeasureError(f"vid = {vid:.6g} V but the raw file's inputs differ by {seen:.6g} V")
    return delay


def measure_energy(directory, vdd):
    """Return (energy per decision in J, mean delay in s) over the decisions of directory/energy.raw."""
    path = Path(directory) / "energy.raw"
    _progress(f"reading {path}")
    plot = read_raw(path)
    time = plot.time
    cycles = range(1, DECISIONS + 1)
    delays = [_decision_delay(plot, vdd, cycle)[0] for cycle in cycles]

    # count the clock on its high phases only, because an ideal source takes back on the falling edge what it gave
    begin, end = _rise_start(1), _rise_start(DECISIONS + 1)
    supply = delivered_energy(time, plot.vector("i(vdd)"), vdd, begin, end)
    charge = high_phase_charge(time, plot.vector("i(vclk)"), [_rise_start(cycle) for cycle in cycles], PERIOD_S / 2)
    _progress(f"supply {supply * 1e15:.6g} fJ, clock charge {charge * 1e15:.6g} fC over {begin * 1e9:g} to {end * 1e9:g} ns")
    return energy_per_decision(supply, charge, vdd, DECISIONS), float(np.mean(delays))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surpa.measure.waveform", description="Recompute bench figures from $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=("delay", "energy"))
    arguments = parser.parse_args(argv)

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("$SIGNOFF_DIR is not set")
        vdd = _environment_number("SIGNOFF_VDD")
        if not vdd > 0:
            raise MeasureError(f"VDD = {vdd} V is not positive")

        if arguments.bench == "delay":
            vid = _environment_number("SIGNOFF_VID") if os.environ.get("SIGNOFF_VID") else None
            delay = measure_delay(directory, vdd, vid)
            print(f"td_numpy_ns = {delay * 1e9:.6g}")
        else:
            energy, delay = measure_energy(directory, vdd)
            energy_fj, delay_ns = energy * 1e15, delay * 1e9
            print(f"e_numpy_fj = {energy_fj:.6g}")
            print(f"edp_numpy_fj_ns = {energy_fj * delay_ns:.6g}")
            print(f"pdp_numpy_fj = {energy_fj * delay_ns / (PERIOD_S * 1e9):.6g}")
    except (RawFileError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
