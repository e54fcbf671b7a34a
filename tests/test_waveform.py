# Delay and energy recompute from raw waveforms

import math
import os
from pathlib import Path
import re
import subprocess
import sys

import numpy as np
import pytest

from surpa.measure.waveform import (
    MeasureError, crossing, crossings, delivered_charge, delivered_energy, energy_per_decision,
    high_phase_charge, integrate, spice_number, winner_delay,
)
from surpa.sim.raw import read_raw

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "waveform"
VDD = 1.8


def run_deck(name, folder, edits=()):
    text = (CASES / name).read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    deck = folder / name
    deck.write_text(text)
    print(f"running ngspice on {name} in {folder.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


def run_post(bench, folder, **environment):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update({"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    settings.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt"})
    settings.update({f"SIGNOFF_{key.upper()}": value for key, value in environment.items()})
    settings = {key: value for key, value in settings.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "surpa.measure.waveform", bench], cwd=ROOT, env=settings,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * test waveform", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# RC step: R = 10 kOhm, C = 100 fF, 1.8 V

@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    log = run_deck("rc_step.sp", folder)
    return read_raw(folder / "rc_step_binary.raw"), log


def test_rc_delay(rc_step):
    plot, log = rc_step
    start = crossing(plot.time, plot.vector("in"), VDD / 2, "rise")
    end = crossing(plot.time, plot.vector("out"), VDD / 2, "rise")
    delay = end - start
    print(f"RC step delay {delay * 1e9:.6g} ns, .meas {measured(log, 'td_ns'):.6g} ns")
    assert delay == pytest.approx(10e3 * 100e-15 * math.log(2), rel=0.01)
    assert delay * 1e9 == pytest.approx(measured(log, "td_ns"), rel=1e-4)


def test_rc_swapped_edge(rc_step):
    plot, _ = rc_step
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(plot.time, plot.vector("out"), VDD / 2, "fall")


def test_rc_energy(rc_step):
    plot, log = rc_step
    energy = delivered_energy(plot.time, plot.vector("i(vin)"), plot.vector("in"))
    charge = delivered_charge(plot.time, plot.vector("vin#branch"))
    print(f"RC step energy {energy * 1e15:.6g} fJ, .meas {measured(log, 'e_fj'):.6g} fJ")
    assert energy == pytest.approx(100e-15 * VDD**2, rel=0.01)
    assert VDD * charge == pytest.approx(100e-15 * VDD**2, rel=0.01)
    assert VDD * charge * 1e15 == pytest.approx(measured(log, "e_fj"), rel=1e-4)


# bench clock into 10 fF

@pytest.fixture(scope="module")
def clock_load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_load")
    run_deck("clock_load.sp", folder)
    return read_raw(folder / "clock_load.raw")


def test_clock_charge(clock_load):
    time, current = clock_load.time, clock_load.vector("i(vclk)")
    rises = [2e-9, 6e-9, 10e-9, 14e-9]
    charge = high_phase_charge(time, current, rises, 2e-9)
    print(f"clock energy per cycle {VDD * charge / 4 * 1e15:.6g} fJ against C VDD^2 = {10e-15 * VDD**2 * 1e15:.6g} fJ")
    assert VDD * charge / len(rises) == pytest.approx(10e-15 * VDD**2, rel=0.01)


def test_ideal_clock_returns_its_energy(clock_load):
    time, current, voltage = clock_load.time, clock_load.vector("i(vclk)"), clock_load.vector("clk")
    net = delivered_energy(time, current, voltage, 2e-9, 18e-9) / 4
    edges = [delivered_energy(time, current, voltage, begin, begin + 50e-12) for begin in (2e-9, 6e-9, 10e-9, 14e-9)]
    print(f"ideal clock net v*i {net * 1e15:.3g} fJ a cycle, {np.mean(edges) * 1e15:.6g} fJ on each rising edge")
    assert edges == pytest.approx([10e-15 * VDD**2 / 2] * 4, rel=0.01)

    # the sampled v*i keeps about 2% of C VDD^2 a cycle, because the current steps at the edge corners
    assert abs(net) < 0.05 * 10e-15 * VDD**2


# crossings at their limits

RAMP_TIME = np.array([0.0, 1e-9, 2e-9, 3e-9])


def ramp_to(fraction):
    return np.array([0.0, 0.0, fraction * VDD, fraction * VDD])


def test_crossing_just_below_half():
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(RAMP_TIME, ramp_to(0.499), VDD / 2, "rise")


def test_crossing_just_above_half():
    found = crossing(RAMP_TIME, ramp_to(0.501), VDD / 2, "rise")
    assert found == pytest.approx(1e-9 + 1e-9 * 0.5 / 0.501)


def test_crossing_interpolates():
    assert crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise") == pytest.approx(1.5e-9)
    assert crossing(RAMP_TIME, ramp_to(1.0), 0.1 * VDD, "rise") == pytest.approx(1.1e-9)
    assert crossing(RAMP_TIME, VDD - ramp_to(1.0), VDD / 2, "fall") == pytest.approx(1.5e-9)


def test_window_ends_just_before_crossing():
    with pytest.raises(MeasureError, match="between"):
        crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise", "last", 1e-9, 1.499e-9)
    assert crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise", "last", 1e-9, 1.501e-9) == pytest.approx(1.5e-9)


def test_window_starts_just_after_crossing():
    with pytest.raises(MeasureError, match="between"):
        crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise", "first", 1.501e-9, 3e-9)


def test_window_outside_simulation():
    with pytest.raises(MeasureError, match="outside"):
        crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise", "first", 1e-9, 4e-9)
    with pytest.raises(MeasureError, match="outside"):
        integrate(RAMP_TIME, ramp_to(1.0), -1e-9, 2e-9)


# first and last of two crossings, glitch before and after the decision

GLITCH_TIME = np.arange(0, 9) * 1e-9


def test_last_crossing_after_glitch():
    values = np.array([0, 1.0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    assert crossing(GLITCH_TIME, values, 0.9, "rise", "first") == pytest.approx(0.9e-9)
    assert crossing(GLITCH_TIME, values, 0.9, "rise", "last") == pytest.approx(4.5e-9)


def test_last_crossing_before_glitch():
    values = np.array([0, 1.8, 1.8, 0, 0, 0, 1.0, 0, 0])
    assert crossing(GLITCH_TIME, values, 0.9, "rise", "first") == pytest.approx(0.5e-9)
    assert crossing(GLITCH_TIME, values, 0.9, "rise", "last") == pytest.approx(5.9e-9)
    assert list(crossings(GLITCH_TIME, values, 0.9, "fall") * 1e9) == pytest.approx([2.5, 6.1])


def test_bad_arguments():
    with pytest.raises(MeasureError, match="edge"):
        crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "up")
    with pytest.raises(MeasureError, match="which"):
        crossing(RAMP_TIME, ramp_to(1.0), VDD / 2, "rise", "middle")
    with pytest.raises(MeasureError, match="nan"):
        crossing(RAMP_TIME, np.array([0, np.nan, 1.8, 1.8]), VDD / 2)
    with pytest.raises(MeasureError, match="monotonic"):
        crossing(RAMP_TIME[::-1], ramp_to(1.0), VDD / 2)
    with pytest.raises(MeasureError, match="shape"):
        crossing(RAMP_TIME, ramp_to(1.0)[:3], VDD / 2)


# winner by sign of vid, outputs crossing in both orders

@pytest.mark.parametrize("early", ["outp", "outn"])
def test_winner_delay(early):
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    clock = np.array([0, 1.8, 1.8, 1.8, 1.8, 1.8])
    fast = np.array([0, 0, 1.8, 1.8, 1.8, 1.8])
    slow = np.array([0, 0, 0, 1.8, 1.8, 1.8])
    outp, outn = (fast, slow) if early == "outp" else (slow, fast)
    plus = winner_delay(time, clock, outp, outn, 1e-3, VDD, 0, 5e-9)
    minus = winner_delay(time, clock, outp, outn, -1e-3, VDD, 0, 5e-9)
    assert (plus, minus) == pytest.approx((1e-9, 2e-9) if early == "outp" else (2e-9, 1e-9))


def test_winner_needs_a_sign():
    time = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(MeasureError, match="no winner"):
        winner_delay(time, time, time, time, 0.0, VDD, 0, 2e-9)


# energy parts

def test_integrate_ends_interpolated():
    time = np.array([0, 1, 2, 3]) * 1e-9
    values = np.array([0, 1, 1, 0]) * 1e-6
    assert integrate(time, values) == pytest.approx(2e-15)
    assert integrate(time, values, 0.5e-9, 2.5e-9) == pytest.approx(0.125e-15 + 1e-15 + 0.375e-15)


def test_delivered_sign():
    time = np.array([0, 1]) * 1e-9
    assert delivered_charge(time, np.array([-1e-6, -1e-6])) == pytest.approx(1e-15)
    assert delivered_energy(time, np.array([-1e-6, -1e-6]), VDD) == pytest.approx(1.8e-15)


def test_energy_per_decision():
    assert energy_per_decision(100e-15, 10e-15, VDD, 8) == pytest.approx(118e-15 / 8)
    for supply, charge in ((-100e-15, 10e-15), (0.0, 10e-15), (100e-15, -10e-15), (100e-15, 0.0)):
        with pytest.raises(MeasureError, match="not positive"):
            energy_per_decision(supply, charge, VDD, 8)
    with pytest.raises(MeasureError, match="decisions"):
        energy_per_decision(100e-15, 10e-15, VDD, 0)


def test_spice_number():
    assert spice_number("1.8") == 1.8
    assert spice_number("-1m") == pytest.approx(-1e-3)
    assert spice_number("10Meg") == pytest.approx(1e7)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasureError, match="not a number"):
        spice_number("fast")


# post script on the switch model of a comparator

@pytest.fixture(scope="module", params=[0.001, -0.001], ids=["vid+", "vid-"])
def comparator(request, tmp_path_factory):
    vid = request.param
    folder = tmp_path_factory.mktemp("comparator")
    log = run_deck("comparator_model.sp", folder, [("vid=0.001", f"vid={vid}")])
    return folder, log, vid


def test_post_delay(comparator):
    folder, log, vid = comparator
    result, figures = run_post("delay", folder, vid=str(vid))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["td_numpy_ns"]
    assert figures["td_numpy_ns"] == pytest.approx(measured(log, "td_ns"), rel=1e-3)
    assert f"winner {'outp' if vid > 0 else 'outn'}" in result.stderr


def test_post_energy(comparator):
    folder, _, vid = comparator
    result, figures = run_post("energy", folder, vid=str(vid))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["e_numpy_fj", "edp_numpy_fj_ns", "pdp_numpy_fj"]

    # the winner's 10 fF load and the 10 fF clock load each take C VDD^2 a decision
    assert figures["e_numpy_fj"] == pytest.approx(2 * 10 * VDD**2, rel=0.01)
    delay = run_post("delay", folder)[1]["td_numpy_ns"]
    assert figures["edp_numpy_fj_ns"] == pytest.approx(figures["e_numpy_fj"] * delay, rel=1e-4)
    assert figures["pdp_numpy_fj"] == pytest.approx(figures["e_numpy_fj"] * 0.25 * delay, rel=1e-4)


def test_post_vid_disagrees(comparator):
    folder, _, vid = comparator
    result, figures = run_post("delay", folder, vid=str(-vid))
    assert result.returncode != 0 and not figures
    assert "vid" in result.stderr


def test_post_wrong_vdd(comparator):
    folder, _, _ = comparator
    result, figures = run_post("delay", folder, vdd="1.62")
    assert result.returncode != 0 and not figures
    assert "clock" in result.stderr


@pytest.mark.parametrize("bench", ["delay", "energy"])
def test_post_missing_raw(tmp_path, bench):
    result, figures = run_post(bench, tmp_path)
    assert result.returncode != 0 and not figures
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("bench", ["delay", "energy"])
def test_post_truncated_raw(comparator, tmp_path, bench):
    folder, _, _ = comparator
    data = (folder / f"{bench}.raw").read_bytes()
    (tmp_path / f"{bench}.raw").write_bytes(data[:len(data) // 2])
    result, figures = run_post(bench, tmp_path)
    assert result.returncode != 0 and not figures
    assert "truncated" in result.stderr


@pytest.mark.parametrize("bench", ["delay", "energy"])
def test_post_environment_missing(comparator, bench):
    folder, _, _ = comparator
    result, figures = run_post(bench, folder, vdd=None)
    assert result.returncode != 0 and not figures
    assert "SIGNOFF_VDD" in result.stderr
    result, figures = run_post(bench, folder, dir=None)
    assert result.returncode != 0 and not figures


def test_post_lacks_vector(tmp_path):
    log = run_deck("comparator_model.sp", tmp_path, [("write energy.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd) i(vclk)",
                                                             "write energy.raw v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)")])
    assert "energy.raw" in log
    result, figures = run_post("energy", tmp_path)
    assert result.returncode != 0 and not figures
    assert "no vector 'i(vclk)'" in result.stderr


def test_post_winner_never_rises(comparator, tmp_path):
    folder, _, vid = comparator
    plot = read_raw(folder / "delay.raw")
    vectors = dict(plot.vectors)
    vectors["v(outp)" if vid > 0 else "v(outn)"] = np.zeros_like(plot.time)
    write_ascii_raw(tmp_path / "delay.raw", vectors)
    result, figures = run_post("delay", tmp_path, vid=str(vid))
    assert result.returncode != 0 and not figures
    assert "no rise crossing" in result.stderr


@pytest.mark.parametrize("ramp_start", [7.95e-9, 8.0e-9], ids=["inside", "late"])
def test_post_winner_at_window_end(comparator, tmp_path, ramp_start):
    folder, _, vid = comparator
    plot = read_raw(folder / "delay.raw")
    vectors = dict(plot.vectors)

    # the winner's 50% point falls 25 ps before or after the end of the evaluation phase at 8 ns
    vectors["v(outp)" if vid > 0 else "v(outn)"] = VDD * np.clip((plot.time - ramp_start) / 50e-12, 0, 1)
    write_ascii_raw(tmp_path / "delay.raw", vectors)
    result, figures = run_post("delay", tmp_path, vid=str(vid))
    if ramp_start < 8e-9:
        assert result.returncode == 0, result.stderr
        assert figures["td_numpy_ns"] == pytest.approx(7.975 - 6.025, rel=1e-6)
    else:
        assert result.returncode != 0 and not figures
        assert "between 6e-09 s and 8e-09 s" in result.stderr


def test_post_imports_only_numpy():
    code = ("import sys; before = set(sys.modules); import surpa.measure.waveform; "
            "print(sorted({name.split('.')[0] for name in set(sys.modules) - before} - set(sys.stdlib_module_names)))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    print(f"third-party imports: {result.stdout.strip()}")
    assert set(eval(result.stdout)) == {"numpy", "surpa"}
