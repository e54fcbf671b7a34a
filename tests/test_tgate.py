"""Transmission gate: subcircuit, ports, layout and the on-resistance bench."""

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.primitives import reference
from surpa.primitives.tgate import transmission_gate
from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure

KIT = kits.load("sky130")
ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "tgate.sp"
CASES = Path(__file__).parent / "cases" / "tgate"
PORTS = ["a", "b", "en", "enb", "vdd", "vss"]
REFERENCE = {"wn_um": 1.0, "wp_um": 2.0, "l_um": 0.15, "fingers": 1}


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def _region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*KIT.LAYERS[layer]))).merged()


def _run(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the bench can't run"
    return ngspice.run(deck, folder)


def _bench(case, folder):
    deck = bench_deck(BENCH, "transmission_gate", CASES / f"{case}.spice", None)
    output = _run(deck, folder)
    print(f"{case}: ron_ohm = {figure(output, 'ron_ohm')}, ron_vin_v = {figure(output, 'ron_vin_v')}")
    return output


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_subcircuit_has_one_instance_a_finger_and_no_multiplier(fingers):
    gate = transmission_gate(KIT, kdb.Layout(), "tgate", 1.0, 2.0, 0.15, fingers)
    devices = _devices(gate.spice)
    print(f"{fingers} fingers: {len(devices)} instances")
    assert not re.search(r"\bm\s*=", gate.spice, re.IGNORECASE)
    nmos = [device for device in devices if device[5] == KIT.NFET]
    pmos = [device for device in devices if device[5] == KIT.PFET]
    assert len(nmos) == len(pmos) == fingers and len(devices) == 2 * fingers
    assert all(device[1:5] == ["a", "en", "b", "vss"] and "w=1.0" in device for device in nmos)
    assert all(device[1:5] == ["a", "enb", "b", "vdd"] and "w=2.0" in device for device in pmos)


def test_ports_follow_the_architecture_order():
    gate = transmission_gate(KIT, kdb.Layout(), "tgate", 1.0, 2.0, 0.15)
    lines = gate.spice.splitlines()
    assert lines[1] == "* Written by surpa.primitives.tgate; do not edit."
    header = [line for line in lines if line.startswith(".subckt")]
    print(header[0])
    assert header[0].split()[2:] == PORTS
    assert list(gate.ports) == PORTS


def test_reference_labels_every_port_on_metal_in_its_top_cell():
    component = reference.build(KIT, "transmission_gate", REFERENCE)
    top = component.owner.top_cell()
    assert top.name == "transmission_gate"
    assert not [cell.name for cell in component.owner.each_cell() if cell.name.endswith("_pair")]
    labels = {}
    for layer in ("li", "met1", "met2", "met3"):
        index = component.owner.layer(*KIT.LAYERS[f"{layer}.label"])
        for shape in top.shapes(index).each():
            labels[shape.text.string] = layer
    print(f"labels: {labels}")
    assert set(labels) == set(PORTS)
    assert all(layer.startswith("met") for layer in labels.values())


@pytest.mark.parametrize("key", ["wn_um", "wp_um"])
def test_widths_under_the_kit_minimum_are_refused(key):
    sizes = {"wn_um": 1.0, "wp_um": 2.0}
    sizes[key] = 0.415
    print(f"{key} = 0.415 um against the kit's 0.42 um")
    with pytest.raises(ValueError, match=f"{key} = 0.415 um is under the kit's least width"):
        transmission_gate(KIT, kdb.Layout(), "tgate", sizes["wn_um"], sizes["wp_um"], 0.15)
    sizes[key] = 0.42
    transmission_gate(KIT, kdb.Layout(), "tgate", sizes["wn_um"], sizes["wp_um"], 0.15)


def test_length_under_the_kit_minimum_and_no_fingers_are_refused():
    with pytest.raises(ValueError, match="length 0.14 um is under"):
        transmission_gate(KIT, kdb.Layout(), "tgate", 1.0, 2.0, 0.14)
    with pytest.raises(ValueError, match="at least one finger"):
        transmission_gate(KIT, kdb.Layout(), "tgate", 1.0, 2.0, 0.15, 0)


@pytest.mark.parametrize("fingers", [1, 2])
def test_well_holds_the_pmos_and_its_tap_and_keeps_clear_of_the_ring(fingers):
    layout = kdb.Layout()
    gate = transmission_gate(KIT, layout, "tgate", 0.42, 2.0, 0.15, fingers)
    well = _region(gate.cell, "nwell")
    diff = _region(gate.cell, "diff")
    tap = _region(gate.cell, "tap")
    ring = tap & kdb.Region(gate.geometry["ring"])
    strip = tap - ring
    pmos = diff & kdb.Region(kdb.Box(gate.geometry["pmos"].x0, 0, gate.geometry["pmos"].x1, gate.geometry["pmos"].y1))
    nmos = diff - pmos
    print(f"well {well.bbox()}, ring {ring.bbox()}, strip {strip.bbox()}")
    assert well.count() == 1
    assert (pmos - well).is_empty() and (strip - well).is_empty()
    assert (nmos & well).is_empty() and (ring & well).is_empty()
    assert list(ring.each())[0].holes() == 1
    assert ring.separation_check(well, KIT.rule("difftap.11")).is_empty()
    assert nmos.separation_check(well, KIT.rule("difftap.9")).is_empty()
    assert well.enclosing_check(strip, KIT.rule("difftap.10")).is_empty()
    assert well.enclosing_check(pmos, KIT.rule("difftap.8")).is_empty()


def test_bench_sweeps_at_least_19_input_voltages(tmp_path):
    output = _bench("peak_low", tmp_path)
    rows = int(re.search(r"No\. of Data Rows\s*:\s*(\d+)", output).group(1))
    print(f"{rows} input voltages")
    assert rows >= 19


# peak resistance and where it lies, worked out by hand from each case's expression at
# 0 V, VDD/2 and VDD; ngspice's default reltol of 1e-3 bounds the current it reports
@pytest.mark.parametrize("case, ron_ohm, vin_v", [
    ("peak_low", 1500, 0.0),
    ("peak_high", 1800, 1.8),
    ("peak_middle", 2200, 0.9),
])
def test_bench_finds_the_known_peak_of_ideal_resistors(tmp_path, case, ron_ohm, vin_v):
    output = _bench(case, tmp_path)
    assert figure(output, "ron_ohm") == pytest.approx(ron_ohm, rel=1e-3)
    assert figure(output, "ron_vin_v") == pytest.approx(vin_v, abs=1e-6)


def test_bench_drives_en_high_and_enb_low(tmp_path):
    output = _bench("enable_gated", tmp_path)
    assert figure(output, "ron_ohm") == pytest.approx(1200, rel=1e-3)


def test_gate_that_never_conducts_prints_no_figure(tmp_path):
    deck = bench_deck(BENCH, "transmission_gate", CASES / "open.spice", None)
    output = _run(deck, tmp_path)
    print([line for line in output.splitlines() if "rror" in line][:2])
    with pytest.raises(SimulationError, match="printed no ron_ohm"):
        figure(output, "ron_ohm")


@pytest.mark.parametrize("output", [
    "ron_ohm = failed\n",
    "ron_ohm =\n",
    "ron_ohm = 1.2e+04 ohm extra\n",
    "ron_ohm = nan\n",
    "ron_ohm = inf\n",
    "ron_vin_v = 0.9\n",
])
def test_missing_or_garbled_figure_fails(output):
    print(f"parsing {output.strip()!r}")
    with pytest.raises(SimulationError):
        figure(output, "ron_ohm")
