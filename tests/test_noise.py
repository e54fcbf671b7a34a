# Noise command bench: netlist reader, noise sources, kT/C and run outputs

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from surpa.measure import timestep
from surpa.sim import ngspice
from surpa.sim.raw import read_raw

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "noise"

specification = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise)
NoiseBenchError = noise.NoiseBenchError

KT = 1.380649e-23 * 300.15
VDD = 1.8


def write_raw(path, names, columns, points=None):
    """An ASCII raw file of one real plot; POINTS overrides the count in its header."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    lines = ["Title: noise bench test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(columns[0])):
        lines.append(f" {row}\t{columns[0][row]:.12e}")
        lines += [f"\t{column[row]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# netlist

def test_reader_takes_piece_nodes_and_continuations():
    ports, transistors = noise.read_cell((CASES / "pieces.spice").read_text(), "strongarm")
    print(f"{len(transistors)} transistors: {' '.join(device.name for device in transistors)}")
    assert ports == list(noise.PORTS)
    assert len(transistors) == 11
    tail = transistors[0]
    assert (tail.name, tail.drain, tail.source, tail.model) == ("xm7_0", "tail__sd1", "vss__sd1", "sg13_lv_nmos")
    assert tail.element == "n.xdut.xm7_0.nsg13_lv_nmos"
    assert noise.net("xq__g2") == "xq" and noise.net("vdd") == "vdd"
    assert noise.top_node("vdd", ports) == "vdd" and noise.top_node("p__sd4", ports) == "xdut.p__sd4"


def test_reset_switches_on_either_terminal():
    _, transistors = noise.read_cell((CASES / "pieces.spice").read_text(), "strongarm")
    switches = noise.reset_switches(transistors)
    print(switches)
    assert switches == {"xs1_0": "p", "xs2_0": "q", "xs3_0": "xp", "xs4_0": "xq"}
    assert sorted(device.name for device in noise.latch_pmos(transistors)) == ["xm5_0", "xm6_0"]


def test_sky130_device_is_reached_inside_its_subcircuit():
    device = noise.Transistor("x9", "p", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8")
    assert device.element == "m.xdut.x9.msky130_fd_pr__nfet_01v8"
    assert device.kind == "n" and device.gamma == 2.0


@pytest.mark.parametrize("case, message", [
    ("no_xq_reset.spice", "reach p q xp, not p q xp xq"),
    ("resistor_instance.spice", "no transistor of a known kit"),
    ("clocked_to_output.spice", "not from vdd to a latch node"),
    ("no_ends.spice", "no .ends"),
    ("missing_port.spice", "lacks the ports outn"),
])
def test_unusable_netlist_fails(case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(NoiseBenchError, match=message):
        _, transistors = noise.read_cell((CASES / case).read_text(), "strongarm")
        noise.reset_switches(transistors)


def test_missing_cell_fails():
    with pytest.raises(NoiseBenchError, match="no subcircuit nocell"):
        noise.read_cell((CASES / "pieces.spice").read_text(), "nocell")


# noise sources

def test_noise_amplitude_by_hand():
    # 4 k T = 4 x 1.380649e-23 J/K x 300.15 K = 1.65761e-20 J; with gamma 2 and gm 200 uS the density is
    # 6.63044e-24 A^2/Hz; samples held 20 ps each give a one-sided density of 2 rms^2 20 ps, so
    # rms = sqrt(6.63044e-24 / 40e-12) = 407.14 nA
    device = noise.Transistor("x9", "p", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8")
    amplitude = noise.noise_amplitude(4 * KT * device.gamma * 200e-6, 20e-12)
    print(f"rms = {amplitude * 1e9:.2f} nA")
    assert amplitude == pytest.approx(407.14e-9, rel=1e-4)
    lines = noise.noise_source(3, device, list(noise.PORTS), amplitude, "high", 20e-12, VDD)
    print("\n".join(lines))
    assert lines == ["Vnoise3 noise3 0 dc 0 trrandom(2 2e-11 0 4.07137e-07 0)",
                     "Bnoise3 xdut.p xdut.tail i = v(noise3) * v(clk) / 1.8"]


def test_reset_source_runs_while_the_clock_is_low():
    device = noise.Transistor("xs1", "p__sd4", "clk", "vdd", "vdd", "sg13_lv_pmos")
    lines = noise.noise_source(0, device, list(noise.PORTS), 1e-7, "low", 1e-11, 1.2)
    assert lines[1] == "Bnoise0 xdut.p__sd4 vdd i = v(noise0) * (1 - v(clk) / 1.2)"


@pytest.mark.parametrize("density, step", [(-1e-24, 1e-11), (1e-24, 0)])
def test_impossible_amplitude_fails(density, step):
    with pytest.raises(NoiseBenchError):
        noise.noise_amplitude(density, step)


def test_sampling_factor_by_hand():
    # a step far below the time constant keeps all of kT/C, one far above it keeps 2 R C / step, and a
    # step of 20 ps on 9 kOhm and 8.66 fF (77.94 ps) keeps (2 / 0.25661) tanh(0.12830) = 0.99455
    assert noise.sampling_factor(1e-15, 100e-12) == pytest.approx(1, abs=1e-6)
    slow = noise.sampling_factor(1e-9, 1e-12)
    print(f"step 1000 times the time constant keeps {slow:.6f} of kT/C, 2 RC / step = {2e-3:.6f}")
    assert slow == pytest.approx(2e-3, rel=1e-6)
    assert noise.sampling_factor(20e-12, 9e3 * 8.66e-15) == pytest.approx(0.99455, abs=2e-5)


def rc_reset_noise(folder, clock_v, step=20e-12, resistance=9e3, capacitance=8.66e-15, stop=2e-6, seed=7):
    """Variance of an RC node whose resistor carries the bench's gated reset noise, and its waveform."""
    ports = ["p", "vdd", "clk"]
    device = noise.Transistor("xs1", "p", "clk", "vdd", "vdd", "sky130_fd_pr__pfet_01v8")
    amplitude = noise.noise_amplitude(4 * KT / resistance, step)
    lines = ["* reset noise on an RC node", "Vdd vdd 0 1.8", f"Vclk clk 0 {clock_v}", f"R1 p vdd {resistance}",
             f"C1 p 0 {capacitance}", *noise.noise_source(0, device, ports, amplitude, "low", step, VDD),
             ".control", f"setseed {seed}", f"tran {step} {stop} 0 {step}", "linearize v(p)", "set filetype=binary",
             "write rc.raw v(p)", "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rc.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = read_raw(folder / "rc.raw").vector("v(p)")
    return float(np.var(values[values.size // 20:])), values


@pytest.mark.parametrize("step", [10e-12, 20e-12])
def test_reset_noise_on_an_rc_node_is_ktc(tmp_path, step):
    capacitance, resistance = 8.66e-15, 9e3
    variance, _ = rc_reset_noise(tmp_path, 0, step, resistance, capacitance)
    factor = noise.sampling_factor(step, resistance * capacitance)
    ratio = variance / (KT / capacitance * factor)
    print(f"step {step * 1e12:g} ps: variance {variance:.4g} V^2, kT/C {KT / capacitance:.4g} V^2, "
          f"band factor {factor:.4f}, ratio {ratio:.4f}")
    assert ratio == pytest.approx(1, abs=0.05)


def test_reset_noise_stops_while_the_clock_is_high(tmp_path):
    variance, _ = rc_reset_noise(tmp_path, VDD, stop=0.2e-6)
    print(f"clock high: variance {variance:.3g} V^2 against kT/C {KT / 8.66e-15:.3g} V^2")
    assert variance < 1e-6 * KT / 8.66e-15


def test_fixed_seed_repeats_and_another_seed_differs(tmp_path):
    _, first = rc_reset_noise(tmp_path / "first", 0, stop=20e-9, seed=101)
    _, again = rc_reset_noise(tmp_path / "again", 0, stop=20e-9, seed=101)
    _, other = rc_reset_noise(tmp_path / "other", 0, stop=20e-9, seed=102)
    print(f"seed 101 twice: largest difference {np.max(np.abs(first - again)):.3g} V; "
          f"seed 102: {np.max(np.abs(first - other)):.3g} V")
    assert np.array_equal(first, again)
    assert np.max(np.abs(first - other)) > 1e-4


# pre-amplification and decks

def test_pre_amplification_by_hand():
    # clock rises from 0 to 1.8 V over 2.00 to 2.05 ns; xp and xq fall at 2 V/ns from 1.8 V at 2.05 ns,
    # so the mean reaches 1.8 - 0.5 V at 2.30 ns, and the middle is 2.1625 ns at 1.575 V
    time = np.linspace(0, 4e-9, 4001)
    clock = np.clip((time - 2e-9) / 50e-12, 0, 1) * VDD
    latch = VDD - np.clip(time - 2.05e-9, 0, None) * 2e9
    start, end, middle, level = noise.pre_amplification(time, clock, latch + 0.01, latch - 0.01, VDD, -0.5)
    print(f"start {start * 1e9:.4f} ns, end {end * 1e9:.4f} ns, middle {middle * 1e9:.4f} ns at {level:.4f} V")
    assert (start, end, middle, level) == pytest.approx((2.025e-9, 2.30e-9, 2.1625e-9, 1.575), rel=1e-6)


def test_pre_amplification_without_regeneration_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(NoiseBenchError, match="no falling crossing"):
        noise.pre_amplification(time, np.where(time > 2e-9, VDD, 0), np.full(401, VDD), np.full(401, VDD), VDD, 0.5)


def test_trip_deck_takes_the_header_netlist_and_supply(tmp_path):
    text, bench = noise.trip_deck(tmp_path / "header.spice", tmp_path / "cells.spice", "strongarm", 1.2)
    lines = text.splitlines()
    print(f"bisection deck {bench.name}")
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert "Xdut inp inn clk outp outn vdd vss strongarm" in lines
    assert lines[-2:] == [".param vdd=1.2 vicm_frac=0.5", ".end"]


def test_missing_bisection_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(noise, "TRIP_BENCH", tmp_path / "offset.sp")
    with pytest.raises(NoiseBenchError, match="no bisection deck"):
        noise.trip_deck(tmp_path / "header.spice", tmp_path / "cells.spice", "strongarm", 1.8)


def test_sweep_deck_gives_every_device_its_source_and_seed():
    ports, transistors = noise.read_cell((CASES / "pieces.spice").read_text(), "strongarm")
    sources = {device.name: (1e-7, "high") for device in transistors}
    text = noise.sweep_deck("h.spice", "n.spice", "strongarm", 1.2, transistors, ports, 0.5e-3, 105, sources, 20e-12, 200)
    print(text.splitlines()[0])
    assert text.count("trrandom(2 2e-11 0 1e-07 0)") == len(transistors)
    assert ".options klu" in text and "setseed 105" in text and "Vinp inp 0 dc 0.60025" in text and "tran 2e-11 8.04005e-07 0 2e-11" in text
    assert "pulse(0 1.2 2.005e-09 5e-11 5e-11 1.95e-09 4e-09)" in text


def test_bench_refuses_fewer_points_or_decisions(tmp_path):
    for points, decisions in ((8, 200), (9, 199)):
        with pytest.raises(NoiseBenchError, match="at least 9 of 200"):
            noise.measure(tmp_path / "h", tmp_path / "n", tmp_path, VDD, 27, points=points, decisions=decisions)


# run outputs

def point_columns(decisions=4):
    """A run's outputs, outp high in odd cycles and switching in the middle of each evaluation, and v(p)
    falling 1 mV a cycle, stepping in the middle of each reset."""
    period = noise.PERIOD
    time = np.linspace(0, (decisions + 1) * period + 10e-12, 40 * (decisions + 1) + 1)
    cycle = np.floor((time - 0.75 * period) / period).astype(int)
    outp = np.where(cycle % 2 == 1, VDD, 0.0)
    return time, outp, VDD - outp, VDD - 1e-3 * np.floor((time + 0.25 * period) / period)


def test_point_is_counted(tmp_path):
    raw = write_raw(tmp_path / "point.raw", ["time", "v(outp)", "v(outn)", "v(xdut.p)"], point_columns())
    count, samples = noise.read_point(raw, VDD, 20e-12, 4)
    print(f"{count} of 4 high, v(p) samples {samples}")
    assert count == 2
    assert samples == pytest.approx(VDD - 1e-3 * np.arange(1, 5))


@pytest.mark.parametrize("edit, message", [
    ("missing", "cannot read raw file"),
    ("short", "before the last decision"),
    ("garbled", "unreadable value"),
    ("no_p", "no vector"),
    ("truncated", "truncated"),
    ("undecided", "within VDD/2"),
])
def test_missing_or_garbled_run_output_fails(tmp_path, edit, message):
    names = ["time", "v(outp)", "v(outn)", "v(xdut.p)"]
    columns = list(point_columns())
    path = tmp_path / "point.raw"
    if edit == "short":
        write_raw(path, names, [column[:-50] for column in columns])
    elif edit == "garbled":
        write_raw(path, names, columns)
        path.write_text(path.read_text().replace("\t1.800000000000e+00", "\t1.8oo", 1))
    elif edit == "no_p":
        write_raw(path, names[:3], columns[:3])
    elif edit == "truncated":
        write_raw(path, names, columns)
        path.write_text("\n".join(path.read_text().splitlines()[:-30]) + "\n")
    elif edit == "undecided":
        columns[1] = columns[2] = np.full_like(columns[1], VDD / 2)
        write_raw(path, names, columns)
    print(f"{edit}: expecting '{message}'")
    with pytest.raises(NoiseBenchError, match=message):
        noise.read_point(path, VDD, 20e-12, 4)


@pytest.mark.parametrize("sign", ["doAnalyses: TRAN:  Timestep too small; time = 4e-09",
                                  "tran simulation(s) aborted"])
def test_stopped_analysis_fails(sign):
    with pytest.raises(NoiseBenchError, match="see run.log"):
        noise.check_output(f"No. of Data Rows : 933\n{sign}\n", Path("point0"))


def noise_raw(path, transistors, drop=None):
    """A .noise plot: gain 1 mS, kit noise 1e-22 A^2/Hz at the output, unit sources of 4 k T = 1 V^2/Hz each."""
    frequency = np.logspace(6, 11, 51)
    units = {f"onoise_runit{index}": np.full(51, 1e-10 * (index + 1)) for index in range(len(transistors))}
    output = 1e-22 + sum(values ** 2 for values in units.values())
    vectors = {"frequency": frequency, "onoise_spectrum": np.sqrt(output), "inoise_spectrum": np.sqrt(output) / 1e-3, **units}
    vectors.pop(drop, None)
    return write_raw(path, list(vectors), list(vectors.values()))


def test_noise_densities_by_hand(tmp_path):
    # unit source k reaches the output at (k + 1) 1e-10 V/rtHz per rt(4 k T); 4 k T gamma gm scales it by
    # gamma gm, so the model gives sum((k + 1)^2 1e-20 gamma gm) at the output, over a gain of 1e-3 squared
    transistors = [noise.Transistor(f"x{index}", "d", "g", "s", "b", "sg13_lv_nmos") for index in range(3)]
    gm = {"x0": 1e-4, "x1": 2e-4, "x2": -1e-12}
    kit, model = noise.noise_densities(noise_raw(tmp_path / "noise.raw", transistors), transistors, gm)
    expected_model = (1 * 1e-4 + 4 * 2e-4) * 1e-20 * 0.85 / 1e-6
    print(f"kit {kit:.4g} V^2/Hz (1e-16 by hand), model {model:.4g} V^2/Hz ({expected_model:.4g} by hand)")
    assert kit == pytest.approx(1e-22 / 1e-6, rel=1e-6)
    assert model == pytest.approx(expected_model, rel=1e-6)


@pytest.mark.parametrize("drop", ["onoise_runit1", "inoise_spectrum", "onoise_spectrum"])
def test_noise_run_without_its_vectors_fails(tmp_path, drop):
    transistors = [noise.Transistor(f"x{index}", "d", "g", "s", "b", "sg13_lv_nmos") for index in range(3)]
    with pytest.raises(NoiseBenchError, match=f"no {drop}"):
        noise.noise_densities(noise_raw(tmp_path / "noise.raw", transistors, drop), transistors, {"x0": 1, "x1": 1, "x2": 1})


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(NoiseBenchError, match="cannot read"):
        noise.noise_densities(tmp_path / "noise.raw", [], {})


# bounds of the two cross-checks

@pytest.mark.parametrize("ratio, inside", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_density_ratio_against_its_bound(ratio, inside):
    kit = 2.5e-17
    print(f"model density {ratio} times the kit's: expecting {'a pass' if inside else 'a failure'}")
    if inside:
        assert noise.density_ratio(kit, kit * ratio) == pytest.approx(ratio, rel=1e-12)
    else:
        with pytest.raises(NoiseBenchError, match=rf"{ratio:.3f} times the kit's \.noise, outside 1 \+- 0.2"):
            noise.density_ratio(kit, kit * ratio)


@pytest.mark.parametrize("ratio, inside", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_ktc_ratio_against_its_bound(ratio, inside):
    # scale samples of p to RATIO times kT/C on 8.66 fF, less the band of 20 ps samples
    capacitance, band_factor = 8.66e-15, 0.99455
    drawn = np.random.default_rng(5).normal(0, 1, 200)
    samples = drawn / np.std(drawn, ddof=1) * np.sqrt(ratio * KT / capacitance * band_factor)
    print(f"reset variance {np.var(samples, ddof=1):.4g} V^2 against {KT / capacitance * band_factor:.4g} V^2: "
          f"expecting {'a pass' if inside else 'a failure'}")
    if inside:
        assert noise.ktc_ratio(samples, KT, capacitance, band_factor) == pytest.approx(ratio, rel=1e-12)
    else:
        with pytest.raises(NoiseBenchError, match=rf"{ratio:.3f} times kT/C, outside 1 \+- 0.2"):
            noise.ktc_ratio(samples, KT, capacitance, band_factor)


# the command

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "SIGNOFF_HEADER is not set" in error


@pytest.mark.parametrize("case, message", [("missing.spice", "does not exist"),
                                           ("resistor_instance.spice", "no transistor of a known kit")])
def test_command_with_an_unusable_netlist_fails(monkeypatch, capsys, tmp_path, case, message):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / case))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error


# kT/C on the comparator's node p, on the extracted netlists

@pytest.mark.extracted
@pytest.mark.parametrize("kit_name, vdd", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_reset_noise_on_node_p_is_ktc(tmp_path, kit_name, vdd):
    netlist = ROOT / timestep.EXTRACTED[kit_name] / "strongarm.spice"
    assert netlist.is_file(), f"{netlist} is missing; make checks extracts it"
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header(kit_name))
    ports, transistors = noise.read_cell(netlist.read_text(), "strongarm")
    bias = noise.simulate(noise.bias_deck(header, netlist, "strongarm", vdd, transistors), tmp_path / "bias")
    conductance, capacitance = ngspice.figure(bias, "reset_g_p"), ngspice.figure(bias, "reset_c_p")

    # S1 alone, clock low
    step = noise.NOISE_STEP
    switches = noise.reset_switches(transistors)
    body = noise.circuit(vdd, "Vclk clk 0 0")
    for index, device in enumerate(transistors):
        if switches.get(device.name) == "p":
            share = list(switches.values()).count("p")
            body += noise.noise_source(index, device, ports, noise.noise_amplitude(4 * KT * conductance / share, step),
                                       "low", step, vdd)
    control = ["setseed 11", f"tran {step:g} 1u 0 {step:g}", "linearize v(xdut.p)", "set filetype=binary",
               "write ktc.raw v(xdut.p)", "quit"]
    noise.simulate(noise.deck("kT/C on p", header, netlist, "strongarm", body, control), tmp_path / "ktc")
    values = read_raw(tmp_path / "ktc" / "ktc.raw").vector("v(xdut.p)")
    variance = float(np.var(values[values.size // 20:]))
    factor = noise.sampling_factor(step, capacitance / conductance)
    ratio = variance / (KT / capacitance * factor)
    print(f"{kit_name}: p {capacitance * 1e15:.3f} fF through {1e-3 / conductance:.3f} kOhm, band factor {factor:.4f}, "
          f"variance {variance:.4g} V^2 against kT/C {KT / capacitance:.4g} V^2, ratio {ratio:.4f}")
    assert ratio == pytest.approx(1, abs=0.08)
