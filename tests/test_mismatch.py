"""Mismatch fit, fit files and the comparator's offset estimate."""

import math
import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from surpa import kit as kits
from surpa.blocks import strongarm
from surpa.design import Device
from surpa.sim import ngspice
from surpa.sim.raw import RawPlot
from surpa.sizing import mismatch
from surpa.sizing.mismatch import MismatchError

ROOT = Path(__file__).parents[1]
KITS = ("sky130", "sg13g2")

# a SKY130 nMOS-like grid: the kit's own factors in W and L, and a length term
KNOWN = (3.3, 0.25, 0.06, 0.056, 0.0)
KNOWN_SHORT = (2.3, 0.0, 0.0, 0.0, 0.045)


def synthetic(parameters, kit_name="sky130"):
    grid = mismatch.GRIDS[kit_name]
    return {(w, l): float(mismatch.model_sigma_mv(parameters, w, l)) for w in grid["w_um"] for l in grid["l_um"]}


def fit_file(kit_name="sky130", **changes):
    """A fit file of synthetic parameters, with CHANGES to its top level or its [n] table."""
    results = {kind: (synthetic(KNOWN, kit_name), KNOWN, 0.0) for kind in mismatch.KINDS}
    text = mismatch.fit_text(kit_name, "python -m surpa.sizing.mismatch --kit sky130 --fit", "0000000", results)
    for key, value in changes.items():
        pattern = re.compile(rf"^{key} = .*$", re.MULTILINE)
        assert pattern.search(text), key
        text = pattern.sub(f"{key} = {value}" if value is not None else "", text, count=1)
    return text


@pytest.fixture
def written(tmp_path):
    def write(text):
        path = tmp_path / "mismatch.toml"
        path.write_text(text)
        return path
    return write


def devices(input_w=0.42, input_l=0.15, input_fingers=2, minimum=(0.42, 0.15)):
    w, l = minimum
    return {"input": Device(input_w, input_l, input_fingers, 1), "tail": Device(w, l, 4),
            "latch_n": Device(w, l, 2), "latch_p": Device(w, l, 2), "reset": Device(w, l, 1),
            "inverter_n": Device(w, l, 1), "inverter_p": Device(w, l, 1)}


# fit against synthetic data

@pytest.mark.parametrize("parameters", [KNOWN, KNOWN_SHORT])
def test_fit_recovers_known_sigma(parameters):
    sigmas = synthetic(parameters)
    fitted, worst = mismatch.fit(sigmas)
    print(f"known {parameters}, fitted {tuple(round(value, 4) for value in fitted)}, worst {worst:.2e}")
    assert worst < 1e-3
    for point, sigma in sigmas.items():
        assert mismatch.model_sigma_mv(fitted, *point) == pytest.approx(sigma, rel=1e-3)


def test_sky130_nmos_factor_from_the_kit_model():
    # the model's own factor at 0.5/0.15 and 4/1, which a plain area law misses
    def factor(w, l):
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    print(f"factor {factor(0.5, 0.15):.2f} at 0.5/0.15, {factor(4, 1):.2f} at 4/1")
    assert factor(0.5, 0.15) == pytest.approx(3.6, abs=0.05) and factor(4, 1) == pytest.approx(1.1, abs=0.01)
    grid = mismatch.GRIDS["sky130"]
    sigmas = {(w, l): 3.356 * factor(w, l) / math.sqrt(w * l) for w in grid["w_um"] for l in grid["l_um"]}
    fitted, worst = mismatch.fit(sigmas)
    print(f"fit of the kit's factor: worst {worst:.2%}")
    assert worst < 0.01


@pytest.mark.parametrize("where", [0, -1])
def test_worst_error_is_found_in_either_order(where):
    sigmas = synthetic(KNOWN)
    bad = list(sigmas)[where]
    sigmas[bad] *= 1.3
    _, forward = mismatch.fit(sigmas)
    _, backward = mismatch.fit(dict(reversed(list(sigmas.items()))))
    print(f"bad point {bad}: worst {forward:.1%} forward, {backward:.1%} backward")
    assert forward == pytest.approx(backward, rel=1e-3)
    assert forward > 0.1


@pytest.mark.parametrize("worst, passes", [(0.1, True), (0.1001, False), (float("nan"), False)])
def test_fit_limit(worst, passes):
    if passes:
        mismatch.check_fit(worst, "case")
    else:
        with pytest.raises(MismatchError, match="off at its worst|nan"):
            mismatch.check_fit(worst, "case")


@pytest.mark.parametrize("sigmas, message", [
    ({(1.0, 0.15): 10.0, (2.0, 0.15): 7.0}, "can't fit"),
    ({**synthetic(KNOWN), (1.0, 0.15): 0.0}, "positive"),
    ({**synthetic(KNOWN), (1.0, 0.15): float("nan")}, "positive"),
])
def test_fit_refuses_bad_data(sigmas, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.fit(sigmas)


# gate voltage at equal current, from a synthetic sweep

def sweep_plot(thresholds_v, sweep=None, slope_v=0.04):
    sweep = np.arange(0.6, 1.2001, 0.005) if sweep is None else sweep
    vectors = {"v(v-sweep)": sweep}
    for index, threshold in enumerate(thresholds_v):
        vectors[f"i(vm{index})"] = 1e-6 * np.exp((sweep - threshold) / slope_v)
    return RawPlot(Path("synthetic.raw"), "synthetic", "", "DC transfer characteristic", "real", vectors)


def test_gate_voltages_follow_known_thresholds():
    rng = np.random.default_rng(7)
    shifts = rng.normal(0, 0.02, 200)
    plot = sweep_plot(0.5 + shifts)
    voltages = mismatch.gate_voltages(plot, {(1.0, 0.15): [f"vm{index}" for index in range(200)]}, 0.9)
    found = voltages[(1.0, 0.15)]
    sigma = np.std(found, ddof=1)
    print(f"sigma {sigma * 1000:.3f} mV against {np.std(shifts, ddof=1) * 1000:.3f} mV drawn")
    assert np.allclose(found - np.mean(found), shifts - np.mean(shifts), atol=1e-6)


def test_device_outside_the_sweep_fails():
    plot = sweep_plot([0.5, 0.5, 0.5, 0.5 + 0.31])
    with pytest.raises(MismatchError, match="miss the bias current"):
        mismatch.gate_voltages(plot, {(1.0, 0.15): ["vm0", "vm1", "vm2", "vm3"]}, 0.9)


def test_device_that_conducts_less_fails():
    plot = sweep_plot([0.5, 0.5])
    plot.vectors["i(vm1)"][40] = plot.vectors["i(vm1)"][38]
    with pytest.raises(MismatchError, match="does not conduct more"):
        mismatch.gate_voltages(plot, {(1.0, 0.15): ["vm0", "vm1"]}, 0.9)


def test_missing_ammeter_fails():
    plot = sweep_plot([0.5, 0.5])
    with pytest.raises(MismatchError, match="no vector"):
        mismatch.gate_voltages(plot, {(1.0, 0.15): ["vm0", "vm7"]}, 0.9)


def test_sweep_without_the_bias_point_fails():
    plot = sweep_plot([0.5], sweep=np.arange(0.6, 1.2001, 0.007))
    with pytest.raises(MismatchError, match="no point at the bias"):
        mismatch.gate_voltages(plot, {(1.0, 0.15): ["vm0"]}, 0.9)


# independent draws

def test_independent_samples_pass():
    values = np.random.default_rng(3).normal(0, 1, 400)
    print(f"lag-one correlation {mismatch.check_independent(values, 'case'):.3f}")


@pytest.mark.parametrize("case", ["repeated", "correlated"])
def test_shared_draws_fail(case):
    values = np.random.default_rng(3).normal(0, 1, 400)
    if case == "repeated":
        values[11] = values[10]
    else:
        values = np.convolve(values, [1, 1], mode="same")
    with pytest.raises(MismatchError, match="share a draw|correlate"):
        mismatch.check_independent(values, case)


# fit files

def test_fit_file_round_trip(written):
    fit = mismatch.load_fit("sky130", written(fit_file()))
    assert fit.kinds["n"].a_mv_um == pytest.approx(KNOWN[0])
    assert mismatch.device_sigma_mv(fit, "n", 1.0, 0.3, 1) == pytest.approx(synthetic(KNOWN)[(1.0, 0.3)], rel=1e-5)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="No such file"):
        mismatch.load_fit("sky130", tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("kit = \"sky130\"\n[n\n", "Expected|Invalid|expected|invalid"),
    (b"\xff\xfe kit", "codec|decode"),
    (fit_file(kit='"sg13g2"'), "not 'sky130'"),
    (fit_file(model='"sigma = a / sqrt(w l)"'), "model"),
    (fit_file(vds_v=None), "vds_v"),
    (fit_file(a_mv_um=None), "a_mv_um"),
    (fit_file(a_mv_um='"3.3"'), "no finite number"),
    (fit_file(a_mv_um="-3.3"), "positive"),
    (fit_file(short_mv_um2="-0.01"), "negative"),
    (fit_file(worst_error="0.2"), "off at its worst"),
    (fit_file(l_um="[0.15, 0.3, 0.5]"), "rows of 3"),
    (fit_file(w_um="[0.42, 2, 1, 4]"), "increasing"),
    (fit_file().split("[p]")[0], "'p'"),
])
def test_incomplete_or_garbled_fit_file_fails(written, text, message):
    path = written("")
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(MismatchError, match=message):
        mismatch.load_fit("sky130", path)


def test_unknown_kit_fails(written):
    path = written(fit_file())
    with pytest.raises(kits.UnknownKit, match="nokit"):
        mismatch.load_fit("nokit", path)
    with pytest.raises(kits.UnknownKit, match="nokit"):
        mismatch.offset_estimate_mv("nokit", devices(), 5.0)
    assert mismatch.main(["--kit", "nokit", "--fit"]) == 1


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_fit_names_its_run_and_spans_the_grid(kit_name):
    path = ROOT / "designs" / f"mismatch_{kit_name}.toml"
    lines = path.read_text().splitlines()
    print("\n".join(lines[:2]))
    assert lines[0].startswith(f"# Generated by python -m surpa.sizing.mismatch --kit {kit_name} --fit")
    assert re.fullmatch(r"# Run at commit [0-9a-f]{7,}( with local changes)?", lines[1])
    fit = mismatch.load_fit(kit_name)
    for kind, entry in fit.kinds.items():
        assert entry.device == mismatch.device_name(kit_name, kind)
        assert entry.w_um == mismatch.GRIDS[kit_name]["w_um"] and entry.l_um == mismatch.GRIDS[kit_name]["l_um"]
        print(f"{kit_name} {kind}MOS: worst error {entry.worst_error:.1%}")
        assert entry.worst_error <= mismatch.FIT_LIMIT


# device sigma and its bounds

@pytest.fixture
def fit(written):
    return mismatch.load_fit("sky130", written(fit_file()))


def test_fingers_draw_apart(fit):
    one = mismatch.device_sigma_mv(fit, "n", 0.42, 0.15, 1)
    four = mismatch.device_sigma_mv(fit, "n", 0.42, 0.15, 4)
    print(f"one finger {one:.2f} mV, four {four:.2f} mV")
    assert four == pytest.approx(one / 2)


@pytest.mark.parametrize("w_um, l_um, passes", [
    (0.42, 0.15, True), (4.0, 1.0, True), (0.42 * (1 + 1e-12), 0.15, True),
    (0.41, 0.15, False), (0.42, 0.149, False), (4.01, 1.0, False), (4.0, 1.01, False),
])
def test_sizes_outside_the_grid_are_refused(fit, w_um, l_um, passes):
    if passes:
        assert mismatch.device_sigma_mv(fit, "p", w_um, l_um, 1) > 0
    else:
        with pytest.raises(MismatchError, match="outside the fitted grid"):
            mismatch.device_sigma_mv(fit, "p", w_um, l_um, 1)


@pytest.mark.parametrize("kind, fingers, message", [
    ("x", 1, "neither"), ("n", 0, "whole number"), ("n", 1.5, "whole number"), ("n", None, "whole number"),
    ("n", "2", "whole number"),
])
def test_bad_device_is_refused(fit, kind, fingers, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.device_sigma_mv(fit, kind, 1.0, 0.3, fingers)


# offset estimate

def test_offset_estimate_adds_referred_latch_and_reset(fit):
    sizes = devices(input_w=1.0, input_fingers=4)
    sigma = {role: mismatch.device_sigma_mv(fit, kind, sizes[role].w_um, sizes[role].l_um, sizes[role].fingers)
             for role, kind in (("input", "n"), ("latch_n", "n"), ("latch_p", "p"), ("reset", "p"))}
    gain = 4.0
    hand = 3 * math.sqrt(2 * sigma["input"] ** 2 + 2 * (sigma["latch_n"] ** 2 + sigma["latch_p"] ** 2
                                                         + 2 * sigma["reset"] ** 2) / gain ** 2)
    estimate = mismatch.offset_estimate_mv("sky130", sizes, gain, fit)
    print(f"estimate {estimate:.2f} mV, hand {hand:.2f} mV, input alone {3 * math.sqrt(2) * sigma['input']:.2f} mV")
    assert estimate == pytest.approx(hand)
    assert mismatch.offset_estimate_mv("sky130", sizes, 1e9, fit) == pytest.approx(3 * math.sqrt(2) * sigma["input"])


def test_offset_estimate_grows_as_the_gain_falls(fit):
    low, high = (mismatch.offset_estimate_mv("sky130", devices(), gain, fit) for gain in (2.0, 8.0))
    print(f"gain 2: {low:.2f} mV, gain 8: {high:.2f} mV")
    assert low > high


@pytest.mark.parametrize("gain", [0.0, -3.0, float("nan"), float("inf"), "5", True])
def test_bad_gain_is_refused(fit, gain):
    with pytest.raises(MismatchError, match="gain"):
        mismatch.offset_estimate_mv("sky130", devices(), gain, fit)


def test_missing_device_is_refused(fit):
    sizes = devices()
    del sizes["reset"]
    with pytest.raises(MismatchError, match="exactly"):
        mismatch.offset_estimate_mv("sky130", sizes, 5.0, fit)


def test_fit_of_another_kit_is_refused(fit):
    with pytest.raises(MismatchError, match="not 'sg13g2'"):
        mismatch.offset_estimate_mv("sg13g2", devices(0.3, 0.13, 2, (0.3, 0.13)), 5.0, fit)


# seeds in ngspice

def seed_deck(kit_name, seed):
    kit = kits.load(kit_name)
    lines = ["* seed check", f".option seed={seed}", ngspice.model_header(kit_name, mismatch=True).rstrip("\n"),
             f"Vg g 0 dc {kit.VDD / 2:g}"]
    for index in range(6):
        lines += [f"XM{index} d{index} g 0 0 {kit.NFET} w=1{kit.MICRON} l=0.15{kit.MICRON}", f"Vd{index} d{index} 0 dc {kit.VDD / 2:g}"]
    lines += [".control", "set num_threads=1", "op"] + [f"print i(vd{index})" for index in range(6)] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit_name", KITS)
def test_seed_repeats_and_instances_draw_apart(tmp_path, kit_name):
    jobs = {name: (seed_deck(kit_name, seed), tmp_path / name) for name, seed in (("first", 1), ("again", 1), ("other", 2))}
    outputs = ngspice.run_all(jobs, workers=2)
    currents = {name: [ngspice.figure(output, f"i(vd{index})") for index in range(6)] for name, output in outputs.items()}
    for name, values in currents.items():
        print(f"{kit_name} {name}: " + " ".join(f"{value:.4e}" for value in values))
    assert currents["first"] == currents["again"]
    assert all(a != b for a, b in zip(currents["first"], currents["other"]))
    assert len(set(currents["first"])) == 6


# one Monte Carlo run of a small point

SMALL = {
    "sky130": devices(0.42, 0.15, 4, (0.42, 0.15)),
    "sg13g2": devices(0.3, 0.13, 4, (0.3, 0.13)),
}
MONTE_CARLO_SAMPLES = 40
AGREEMENT = 0.35


def gain_deck(kit_name, netlist):
    """Pre-amplification gain at Vicm = VDD/2 without mismatch: Vod of p and q at the moment their
    common mode has fallen by |Vth| of the latch pMOS (the reference thesis, equations 4.1 to 4.3),
    over Vid, from Vid = +2 mV and -2 mV in the second cycle."""
    kit = kits.load(kit_name)
    probe = {"sky130": "@m.xdut.xm5_0.msky130_fd_pr__pfet_01v8[vth]", "sg13g2": "@n.xdut.xm5_0.nsg13_lv_pmos[vth]"}[kit_name]
    vdd = kit.VDD
    lines = ["* pre-amplification gain of a small comparator", ngspice.model_header(kit_name).rstrip("\n"),
             f".include {netlist}", "Xdut inp inn clk outp outn vdd vss strongarm", f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)", f"Vinp inp 0 dc {vdd / 2}", f"Vinn inn 0 dc {vdd / 2}",
             "Cloadp outp 0 10f", "Cloadn outn 0 10f", ".control", "set num_threads=1",
             "op", f"let level = {vdd} - abs({probe})", "print level", 'set level_text = "$&level"', "destroy all"]

    # one transient each side, the results kept in variables across destroy
    for name, vid in (("pos", 0.002), ("neg", -0.002)):
        lines += [f"alter vinp dc = {vdd / 2 + vid / 2}", f"alter vinn dc = {vdd / 2 - vid / 2}", "tran 2p 8n 0 2p",
                  "let vcm = (v(xdut.p) + v(xdut.q)) / 2", "let vod = v(xdut.q) - v(xdut.p)",
                  "meas tran tpre when vcm=$level_text fall=2", "meas tran vodpre find vod at=$&tpre",
                  f'set vod_{name} = "$&vodpre"', "print tpre vodpre", "destroy all"]
    lines += ["let preamp_gain = ($vod_pos - $vod_neg) / 0.004", "print preamp_gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo(kit_name, folder):
    """The trip points of MONTE_CARLO_SAMPLES mismatch samples of the small point, and its gain."""
    kit = kits.load(kit_name)
    netlist = folder / "strongarm.spice"
    netlist.write_text(strongarm.netlist(kit, SMALL[kit_name]))
    jobs = {"gain": (gain_deck(kit_name, netlist), folder / "gain")}

    # the span covers the largest sample of the smallest SKY130 pair, about 2.5 sigma of 50 mV
    for sample in range(1, MONTE_CARLO_SAMPLES + 1):
        deck = ngspice.bench_deck(ROOT / "benches" / "offset.sp", "strongarm", netlist, kit_name,
                                  {"vdd": kit.VDD, "vicm_frac": 0.5, "span": 0.3}, mismatch=True)
        title, rest = deck.split("\n", 1)
        jobs[sample] = (f"{title}\n.option seed={sample}\n{rest}", folder / f"sample_{sample}")
    outputs = ngspice.run_all(jobs, workers=2)
    failed = {key: output for key, output in outputs.items() if isinstance(output, Exception)}
    assert not failed, failed
    gain = ngspice.figure(outputs.pop("gain"), "preamp_gain")
    trips = [ngspice.figure(outputs[sample], "vos_mv") for sample in range(1, MONTE_CARLO_SAMPLES + 1)]
    return trips, gain


# referral of each pair, from a shifted gate

SHIFT_V = 0.02
SHIFTED = {"input": "XM1_", "latch_n": "XM3_", "latch_p": "XM5_", "reset p": "XS1_", "reset xp": "XS3_"}


def shifted_netlist(text, prefix):
    """The netlist with SHIFT_V in series with the gate of every finger of one device, which moves
    its threshold as a mismatch draw would."""
    lines, sources = [], set()
    for line in text.splitlines():
        if line.startswith(prefix):
            words = line.split()
            gate = words[2]
            words[2] = f"{gate}_shifted"
            if gate not in sources:
                lines.append(f"Vshift_{gate} {gate}_shifted {gate} dc {SHIFT_V}")
                sources.add(gate)
            line = " ".join(words)
        lines.append(line)
    assert sources, prefix
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit_name", KITS)
def test_latch_and_reset_referral_is_conservative(tmp_path, kit_name):
    # Each device's threshold, moved by SHIFT_V, moves the trip point by its sensitivity. The
    # estimate counts latch and reset devices at 1 / preamp_gain, which must not be less.
    kit = kits.load(kit_name)
    text = strongarm.netlist(kit, SMALL[kit_name])
    nominal = tmp_path / "strongarm.spice"
    nominal.write_text(text)
    jobs = {"gain": (gain_deck(kit_name, nominal), tmp_path / "gain")}
    for role, prefix in [("none", None)] + list(SHIFTED.items()):
        netlist = tmp_path / f"{role.replace(' ', '_')}.spice"
        netlist.write_text(shifted_netlist(text, prefix) if prefix else text)
        deck = ngspice.bench_deck(ROOT / "benches" / "offset.sp", "strongarm", netlist, kit_name,
                                  {"vdd": kit.VDD, "vicm_frac": 0.5, "resolution": 1e-5})
        jobs[role] = (deck, tmp_path / role.replace(" ", "_"))
    outputs = ngspice.run_all(jobs, workers=2)
    failed = {key: output for key, output in outputs.items() if isinstance(output, Exception)}
    assert not failed, failed

    gain = ngspice.figure(outputs["gain"], "preamp_gain")
    base = ngspice.figure(outputs["none"], "vos_mv")
    sensitivity = {role: abs(ngspice.figure(outputs[role], "vos_mv") - base) / (SHIFT_V * 1000) for role in SHIFTED}
    print(f"{kit_name}: pre-amplification gain {gain:.2f}, built-in offset {base:+.4f} mV")
    for role, value in sensitivity.items():
        print(f"{kit_name} {role}: trip point moves {value:.4f} of the shift, as through a gain of {1 / max(value, 1e-9):.1f}")
    assert sensitivity["input"] == pytest.approx(1, abs=0.01)
    for role in ("latch_n", "latch_p", "reset p", "reset xp"):
        assert sensitivity[role] <= 1 / gain, role


@pytest.mark.extracted
@pytest.mark.parametrize("kit_name", KITS)
def test_estimate_against_monte_carlo_of_a_small_point(tmp_path, kit_name):
    trips, gain = monte_carlo(kit_name, tmp_path)
    mean, sigma = statistics.fmean(trips), statistics.stdev(trips)
    estimate = mismatch.offset_estimate_mv(kit_name, SMALL[kit_name], gain)
    input_alone = mismatch.offset_estimate_mv(kit_name, SMALL[kit_name], 1e9)
    print(f"{kit_name}: {len(trips)} samples, mean {mean:+.2f} mV, sigma {sigma:.2f} mV, 3 sigma {3 * sigma:.2f} mV, "
          f"abs(mean) + 3 sigma {abs(mean) + 3 * sigma:.2f} mV")
    print(f"{kit_name}: pre-amplification gain {gain:.2f}, estimate {estimate:.2f} mV (input pair alone {input_alone:.2f} mV),"
          f" {estimate / (3 * sigma) - 1:+.1%} against 3 sigma")
    assert len(set(trips)) > len(trips) // 2
    assert estimate == pytest.approx(3 * sigma, rel=AGREEMENT)
