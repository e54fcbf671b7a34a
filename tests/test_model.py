# Delay model: hand calculations, constants files and the delay bench

import math
import re
import shutil
from pathlib import Path

import pytest

from surpa import design
from surpa.design import Device
from surpa.sizing import model
from surpa.sizing.model import ModelError

ROOT = Path(__file__).parents[1]
KT = 1.380649e-23 * 300.15
VDD = 1.8

# Round constants, unequal for the two types so that a swap shows. The tail, pair and latch sizes
# put the tail in triode at 0.1 V; every length lies on the grid.
ROUND = {
    "n": {"k_ua_per_v_um": 100, "vth_v": 0.4, "cgate_ff_per_um": 1.0, "cjunction_ff_per_um": 0.5,
          "coverlap_ff_per_um": 0.25, "gon_us_per_um": 800, "ghalf_us_per_um": 500, "ion_ua_per_um": 400},
    "p": {"k_ua_per_v_um": 50, "vth_v": 0.5, "cgate_ff_per_um": 2.0, "cjunction_ff_per_um": 1.0,
          "coverlap_ff_per_um": 0.5, "gon_us_per_um": 400, "ghalf_us_per_um": 200, "ion_ua_per_um": 200},
}
DEVICES = {
    "input": Device(1.0, 0.5, 4, 1),
    "tail": Device(1.0, 0.5, 4),
    "latch_n": Device(1.0, 0.5, 4),
    "latch_p": Device(1.0, 0.5, 2),
    "reset": Device(1.0, 0.5, 1),
    "inverter_n": Device(1.0, 0.5, 1),
    "inverter_p": Device(1.0, 0.5, 2),
}

# The model's delay must lie within 25% of the bench's at tt. On the current designs it lies 11%
# (SKY130) and 10% (SG13G2) under it (this test's output at commit df17822), so 25% leaves room
# for the sizes the search writes while a factor of 2 either way fails.
DELAY_TOLERANCE = 0.25


def constants_file(path, corners=("tt",), kit_name="sky130", lengths=(0.1, 1.0), values=ROUND):
    """A constants file of the same VALUES at every length and corner."""
    lines = [f'kit = "{kit_name}"']
    for corner in corners:
        for kind, entries in values.items():
            lines += ["", f"[{corner}.{kind}]", f"lengths_um = [{', '.join(str(length) for length in lengths)}]"]
            lines += [f"{name} = [{', '.join([str(value)] * len(lengths))}]" for name, value in entries.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def round_file(tmp_path):
    return constants_file(tmp_path / "model_round.toml")


@pytest.fixture
def round_estimate(round_file):
    return model.estimate("sky130", DEVICES, "tt", vid_v=1e-3, path=round_file)


# hand calculations

def test_pair_current_with_the_tail_in_triode(round_estimate):
    # equations 4.23 and 4.24: g_m = k W = 400 uS; the tail conducts 3.2 mS, so
    # 2 * 400 uS * (0.9 - 0.4 - V_s) = 3.2 mS * V_s gives V_s = 0.1 V and I_D = 400 uS * 0.4 V
    found = round_estimate
    print(f"tail {found.tail_v:.4f} V, overdrive {found.overdrive_v:.4f} V, {found.current_ua:.2f} uA")
    assert found.input_gm_us == pytest.approx(400)
    assert found.tail_v == pytest.approx(0.1)
    assert found.overdrive_v == pytest.approx(0.4)
    assert found.current_ua == pytest.approx(160)


def test_pair_current_with_the_tail_saturated(round_file):
    # one tail finger: 0.8 mS would hold 0.25 V and 200 uA, over its 100 uA/V * 1.4 V = 140 uA
    devices = dict(DEVICES, tail=Device(1.0, 0.5, 1))
    found = model.estimate("sky130", devices, "tt", path=round_file)
    print(f"tail {found.tail_v:.4f} V, {found.current_ua:.2f} uA a side")
    assert found.current_ua == pytest.approx(70)
    assert found.tail_v == pytest.approx(0.5 - 140 / 800)


def test_node_capacitances(round_estimate):
    # p: junctions of the pair 4 * 0.5, nMOS latch 4 * 0.5, reset 1 * 1.0
    # xp: junctions 2 + 2 + 1, gates 4 * 1 + 2 * 2 + 1 * 1 + 2 * 2; out: 0.5 + 2 * 1.0 + 10 fF load
    found = round_estimate
    print(f"cp {found.cp_ff} fF, cx {found.cx_ff} fF, regeneration {found.cregeneration_ff} fF, cout {found.cout_ff} fF")
    assert found.cp_ff == pytest.approx(5.0)
    assert found.cx_ff == pytest.approx(18.0)
    assert found.cregeneration_ff == pytest.approx(18.0 + 2 * (4 * 0.25 + 2 * 0.5))
    assert found.cout_ff == pytest.approx(12.5)


def test_preamplification_time_and_gain(round_estimate):
    # equation 4.1 with V_t = |V_thp| = 0.5 V: xp falls 0.5 V and p the lesser of 1.7 V (to the tail)
    # and 0.5 + 0.4 + 160 / 400 = 1.3 V; equation 4.3: A = g_m V_t / I_cm = 400 * 0.5 / 160
    found = round_estimate
    preamp_ps = (18.0 * 0.5 + 5.0 * 1.3) / 160 * 1e3
    print(f"pre-amplification {found.preamp_ps:.3f} ps (hand {preamp_ps:.3f}), gain {found.preamp_gain:.4f}")
    assert found.latch_threshold_v == pytest.approx(0.5)
    assert found.preamp_ps == pytest.approx(preamp_ps)
    assert found.preamp_gain == pytest.approx(1.25)


def test_preamplification_stops_at_the_tail(round_file):
    # a weak nMOS latch would hold p above the tail: 0.5 + 0.4 + 160 / 100 = 2.5 V, so p falls 1.7 V
    devices = dict(DEVICES, latch_n=Device(0.25, 0.5, 4))
    found = model.estimate("sky130", devices, "tt", path=round_file)
    cx = 18.0 - 4 * 0.75 * 1.5
    cp = 5.0 - 4 * 0.75 * 0.5
    print(f"pre-amplification {found.preamp_ps:.3f} ps with cx {found.cx_ff} fF, cp {found.cp_ff} fF")
    assert (found.cx_ff, found.cp_ff) == pytest.approx((cx, cp))
    assert found.preamp_ps == pytest.approx((cx * 0.5 + cp * 1.7) / 160 * 1e3)


def test_regeneration_time(round_estimate):
    # the pair in triode at V_GS 0.8 V: 500 + 300 * (0.8 - 0.9) / 0.9 uS/um on 4 um degenerates the
    # nMOS latch's 400 uS; the pMOS latch adds 100 uS; t = C / g_m ln(VDD / (2 A V_id))
    found = round_estimate
    pair_g = (500 + 300 * (0.8 - 0.9) / 0.9) * 4
    latch_gm = 400 * pair_g / (pair_g + 400) + 100
    regeneration_ps = 22.0 / latch_gm * 1e3 * math.log(VDD / (2 * 1.25 * 1e-3))
    print(f"latch g_m {found.latch_gm_us:.3f} uS (hand {latch_gm:.3f}), regeneration {found.regeneration_ps:.3f} ps")
    assert found.latch_gm_us == pytest.approx(latch_gm)
    assert found.regeneration_ps == pytest.approx(regeneration_ps)


def test_inverter_and_total_delay(round_estimate):
    # 12.5 fF to VDD/2 at 200 uA/um * 2 um
    found = round_estimate
    inverter_ps = 12.5 * 0.9 / 400 * 1e3
    print(f"inverter {found.inverter_ps:.3f} ps, delay {found.delay_ns * 1e3:.3f} ps")
    assert found.inverter_ps == pytest.approx(inverter_ps)
    assert found.delay_ns * 1e3 == pytest.approx(found.preamp_ps + found.regeneration_ps + inverter_ps)


def test_inverter_current_follows_the_supply(round_file):
    # at 1.62 V the on-current falls by (1.62 - 0.5) / (1.8 - 0.5)
    found = model.estimate("sky130", DEVICES, "tt", vdd=1.62, path=round_file)
    print(f"inverter at 1.62 V: {found.inverter_ps:.3f} ps")
    assert found.inverter_ps == pytest.approx(12.5 * 0.81 / (400 * 1.12 / 1.3) * 1e3)


def test_noise_over_the_preamplification(round_estimate):
    # 4 k T gamma / g_m from each side with gamma 2 on SKY130, and sigma^2 = S / (2 t_pre)
    found = round_estimate
    density = 2 * 4 * KT * 2.0 / 400e-6
    sigma_mv = math.sqrt(density / (2 * found.preamp_ps * 1e-12)) * 1e3
    print(f"density {found.noise_density_nv:.4f} nV/rtHz, sigma {found.noise_sigma_mv:.4f} mV (hand {sigma_mv:.4f})")
    assert found.noise_density_nv == pytest.approx(math.sqrt(density) * 1e9)
    assert found.noise_sigma_mv == pytest.approx(sigma_mv)


def test_constants_are_interpolated_in_log_length(tmp_path):
    path = tmp_path / "model.toml"
    values = {kind: dict(entries) for kind, entries in ROUND.items()}
    constants_file(path, lengths=(0.1, 1.0), values=values)
    text = path.read_text().replace("k_ua_per_v_um = [100, 100]", "k_ua_per_v_um = [200, 100]", 1)
    path.write_text(text)
    point = model.load_constants("sky130", "tt", path)["n"].at(math.sqrt(0.1))
    print(f"k at {point.l_um:.4f} um: {point.k_ua_per_v_um}")
    assert point.k_ua_per_v_um == pytest.approx(150)


# bounds

@pytest.mark.parametrize("l_um, fails", [(0.1, False), (0.0999, True), (1.0, False), (1.001, True)])
def test_lengths_outside_the_grid_fail(round_file, l_um, fails):
    constants = model.load_constants("sky130", "tt", round_file)["n"]
    print(f"L = {l_um} um: expecting {'an error' if fails else 'constants'}")
    if fails:
        with pytest.raises(ModelError, match="outside the fitted lengths"):
            constants.at(l_um)
    else:
        assert constants.at(l_um).k_ua_per_v_um == pytest.approx(100)


@pytest.mark.parametrize("vdd, fails", [(0.81, False), (0.79, True)])
def test_input_pair_under_threshold_fails(round_file, vdd, fails):
    # Vicm = VDD / 2 against the pair's 0.4 V
    print(f"VDD {vdd} V: expecting {'an error' if fails else 'an estimate'}")
    if fails:
        with pytest.raises(ModelError, match="input pair is off"):
            model.estimate("sky130", DEVICES, "tt", vdd=vdd, path=round_file)
    else:
        assert model.estimate("sky130", DEVICES, "tt", vdd=vdd, path=round_file).current_ua > 0


@pytest.mark.parametrize("estimated, simulated, fails", [
    (1.249, 1.0, False), (1.251, 1.0, True), (0.751, 1.0, False), (0.749, 1.0, True),
    (1.0, 0.801, False), (1.0, 0.799, True), (0.0, 1.0, True)])
def test_delay_ratio_bound(estimated, simulated, fails):
    print(f"model {estimated} ns against {simulated} ns")
    if fails:
        with pytest.raises(ModelError):
            model.delay_ratio(estimated, simulated, DELAY_TOLERANCE)
    else:
        assert model.delay_ratio(estimated, simulated, DELAY_TOLERANCE) == pytest.approx(estimated / simulated)


def test_wiring_takes_the_larger_side_in_either_order(round_file):
    both = model.estimate("sky130", DEVICES, "tt", wiring_ff={"p": 2.0, "q": 2.0, "xp": 3.0, "xq": 3.0}, path=round_file)
    for wiring in ({"p": 1.0, "q": 2.0, "xp": 3.0, "xq": 0.5}, {"p": 2.0, "q": 1.0, "xp": 0.5, "xq": 3.0}):
        found = model.estimate("sky130", DEVICES, "tt", wiring_ff=wiring, path=round_file)
        print(f"{wiring}: cp {found.cp_ff} fF, cx {found.cx_ff} fF, delay {found.delay_ns:.5f} ns")
        assert found == both
    assert both.cp_ff == pytest.approx(7.0) and both.cx_ff == pytest.approx(21.0)


def test_unknown_wiring_net_and_bad_inputs_fail(round_file):
    with pytest.raises(ModelError, match="unknown nets tail"):
        model.estimate("sky130", DEVICES, "tt", wiring_ff={"tail": 1.0}, path=round_file)
    with pytest.raises(ModelError, match="input difference"):
        model.estimate("sky130", DEVICES, "tt", vid_v=0.0, path=round_file)
    with pytest.raises(ModelError, match="no sizes for reset"):
        model.estimate("sky130", {name: entry for name, entry in DEVICES.items() if name != "reset"}, "tt", path=round_file)


# constants files

def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no model constants for sky130"):
        model.load_constants("sky130", "tt", tmp_path / "absent.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[tt.n]", "[tt.n"), "unreadable"),
    (lambda text: "\x00\xff" + text, "unreadable"),
    (lambda text: text.replace('kit = "sky130"', 'kit = "sg13g2"'), "not 'sky130'"),
    (lambda text: text.replace("k_ua_per_v_um = [100, 100]", "k_ua_per_v_um = [0, 0]"), "must be positive"),
    (lambda text: text.replace("k_ua_per_v_um = [100, 100]", 'k_ua_per_v_um = ["fast", 100]'), "list of numbers"),
    (lambda text: text.replace("k_ua_per_v_um = [100, 100]", "k_ua_per_v_um = [100]"), "unequal length"),
    (lambda text: text.replace("k_ua_per_v_um = [100, 100]", "k_ua_per_v_um = [nan, 100]"), "no finite number"),
    (lambda text: re.sub(r"vth_v = \[0.4, 0.4\]\n", "", text), "vth_v must be a list"),
    (lambda text: text.replace("lengths_um = [0.1, 1.0]", "lengths_um = [1.0, 0.1]"), "must be positive and rise"),
    (lambda text: text.split("[tt.p]")[0], "no pMOS constants"),
    (lambda text: "", "holds constants of kit None"),
])
def test_garbled_constants_file_fails(round_file, change, message):
    round_file.write_bytes(change(round_file.read_text()).encode("latin-1"))
    print(f"expecting '{message}'")
    with pytest.raises(ModelError, match=message):
        model.estimate("sky130", DEVICES, "tt", path=round_file)


def test_unknown_kit_and_corner_fail(round_file):
    with pytest.raises(ModelError, match="unknown kit 'nokit'"):
        model.load_constants("nokit", "tt", round_file)
    with pytest.raises(ModelError, match="unknown kit 'nokit'"):
        model.estimate("nokit", DEVICES, "tt", path=round_file)
    with pytest.raises(ModelError, match="unknown corner 'tt_hot'"):
        model.estimate("sky130", DEVICES, "tt_hot", path=round_file)
    with pytest.raises(ModelError, match="no constants at corner ss_cold"):
        model.estimate("sky130", DEVICES, "ss_cold", path=round_file)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_constants_name_their_run_and_cover_every_corner(kit_name):
    path = model.constants_path(kit_name)
    first = path.read_text().splitlines()[0]
    print(first)
    assert re.fullmatch(rf"# Generated by `python -m surpa\.sizing\.model --kit {kit_name} --fit` at commit "
                        r"[0-9a-f]{7,}( with local changes)?; do not edit\.", first)
    for corner in model.CORNERS:
        constants = model.load_constants(kit_name, corner)
        assert set(constants) == {"n", "p"}


# single-device fits and the delay bench

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_fresh_fit_matches_the_committed_constants(kit_name, tmp_path):
    fitted = model.fit(kit_name, ("tt",), tmp_path, workers=1)["tt"]
    committed = model.load_constants(kit_name, "tt")
    for kind in model.KINDS:
        for name in ("lengths_um",) + model.QUANTITIES:
            fresh, stored = getattr(fitted[kind], name), getattr(committed[kind], name)
            assert fresh == pytest.approx(stored, rel=1e-4, abs=1e-5), f"{kind} {name}: fit {fresh}, file {stored}"
    print(f"{kit_name} tt: {len(model.QUANTITIES)} constants at {len(committed['n'].lengths_um)} lengths agree")


def test_fit_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="ngspice is not on PATH"):
        model.fit("sg13g2", ("tt",), tmp_path, workers=1)


def test_fit_with_missing_raw_file_fails(tmp_path):
    with pytest.raises(ModelError, match="fit of sg13g2 at tt"):
        model.read_fit("sg13g2", "tt", "", tmp_path)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_delay_agrees_with_the_bench(kit_name, tmp_path):
    kit_vdd = {"sky130": 1.8, "sg13g2": 1.2}[kit_name]
    _, cells = design.load(ROOT / "designs" / f"strongarm_{kit_name}.toml")
    devices = cells["strongarm"]
    simulated = model.simulate_delays(kit_name, devices, [("tt", kit_vdd)], tmp_path, workers=1)[("tt", kit_vdd)]
    found = model.estimate(kit_name, devices, "tt", vid_v=1e-3)
    print(f"{kit_name} tt: model {found.delay_ns:.4f} ns (pre-amplification {found.preamp_ps:.1f} ps, "
          f"regeneration {found.regeneration_ps:.1f} ps, inverter {found.inverter_ps:.1f} ps), "
          f"benches/delay.sp {simulated:.4f} ns")
    ratio = model.delay_ratio(found.delay_ns, simulated, DELAY_TOLERANCE)
    print(f"ratio {ratio:.3f}")

