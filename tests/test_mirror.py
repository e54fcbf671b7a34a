"""Current mirror: subcircuit, interleave, reference cell and ratio bench."""

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.primitives import reference
from surpa.primitives.mirror import current_mirror, unit_order
from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError

KIT = kits.load("sky130")
ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).parent / "cases" / "mirror"
LIMITS = ROOT / "signoff" / "primitives_sky130.limits.toml"


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def _mirror(ratio=1, fingers=4, dummies=1, w_um=1.0, l_um=1.0):
    layout = kdb.Layout()
    mirror = current_mirror(KIT, layout, "mirror", w_um, l_um, ratio, fingers, dummies)
    mirror.owner = layout
    return mirror


# subcircuit

@pytest.mark.parametrize("ratio, fingers, dummies", [(1, 4, 1), (2, 2, 1), (3, 4, 2), (4, 2, 1)])
def test_one_instance_a_finger_and_no_multiplier(ratio, fingers, dummies):
    mirror = _mirror(ratio, fingers, dummies)
    devices = _devices(mirror.spice)
    print(f"ratio {ratio}, {fingers} fingers, {dummies} dummies: {len(devices)} instances")
    diode = [device for device in devices if device[0].startswith("XA_")]
    output = [device for device in devices if device[0].startswith("XB_")]
    dummy = [device for device in devices if device[0].startswith("XD_")]
    assert len(diode) == fingers
    assert len(output) == ratio * fingers
    assert len(dummy) == 2 * dummies
    assert len(devices) == len(diode) + len(output) + len(dummy)
    assert all(device[1:5] == ["din", "din", "s", "b"] for device in diode)
    assert all(device[1:5] == ["dout", "din", "s", "b"] for device in output)
    assert all(device[1:5] == ["s", "b", "s", "b"] for device in dummy)
    assert not re.search(r"\bm\s*=", mirror.spice, re.IGNORECASE)


def test_port_order():
    mirror = _mirror()
    lines = mirror.spice.splitlines()
    print("\n".join(lines[:3]))
    assert lines[0].startswith("* ")
    assert lines[1] == "* Written by surpa.primitives.mirror; do not edit."
    assert lines[2].split() == [".subckt", "mirror", "din", "dout", "s", "b"]
    assert set(mirror.ports) == {"din", "dout", "s", "b"}


def test_pmos_mirror_takes_the_pmos_model():
    mirror = current_mirror(KIT, kdb.Layout(), "mirror_p", 1.0, 0.5, 1, 4, 1, "p")
    models = {device[5] for device in _devices(mirror.spice)}
    print(f"p mirror models: {models}")
    assert models == {KIT.PFET}


# refusals

@pytest.mark.parametrize("ratio, fingers, message", [
    (1.5, 4, "whole ratios"),
    (0, 4, "whole ratios"),
    (1, 3, "even finger count"),
    (1, 0, "even finger count"),
    (1, 2, "both counts are odd"),
    (3, 2, "both counts are odd"),
])
def test_ratio_or_finger_count_the_interleave_cannot_draw_is_refused(ratio, fingers, message):
    print(f"ratio {ratio}, {fingers} fingers: expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        _mirror(ratio, fingers)


def test_zero_dummies_are_refused():
    with pytest.raises(ValueError, match="dummy"):
        _mirror(dummies=0)


# interleave

@pytest.mark.parametrize("diode_units, output_units", [(2, 2), (1, 2), (2, 1), (2, 4), (3, 6), (4, 2), (1, 8)])
def test_unit_order_is_a_palindrome_with_every_unit(diode_units, output_units):
    order = unit_order(diode_units, output_units)
    print(f"{diode_units} diode and {output_units} output units: {''.join(order)}")
    assert order == order[::-1]
    assert order.count("a") == diode_units and order.count("b") == output_units


def test_unit_order_interleaves_rather_than_clusters():
    assert unit_order(2, 4) == list("babbab")
    assert unit_order(2, 2) == list("abba")


def _vias(mirror, y):
    """x centres of the via1 cuts drawn at height Y in the mirror's cell."""
    layer = mirror.cell.layout().layer(*KIT.LAYERS["via1"])
    return sorted(shape.bbox().center().x for shape in mirror.cell.shapes(layer).each()
                  if shape.bbox().center().y == y)


@pytest.mark.parametrize("ratio, fingers", [(1, 4), (2, 2), (2, 4), (3, 4), (4, 2), (1, 8)])
def test_diode_and_output_centroids_are_equal(ratio, fingers):
    mirror = _mirror(ratio, fingers, w_um=0.84, l_um=0.5)
    geometry = mirror.geometry

    # drains as drawn: output vias on the far track, diode vias on the near one less the gate
    # contacts, which sit over sources (the columns with a via to the source bar)
    output = _vias(mirror, geometry["far"])
    sources = set(_vias(mirror, KIT.nm(0.84) // 2))
    diode = [x for x in _vias(mirror, geometry["near"]) if x not in sources]
    print(f"ratio {ratio}, {fingers} fingers: diode drains {diode}, output drains {output}")
    assert len(diode) == fingers // 2 and len(output) == ratio * fingers // 2
    assert sum(diode) * len(output) == sum(output) * len(diode)

    # gate centroids from the geometry record
    diode_gates, output_gates = geometry["diode_gates"], geometry["output_gates"]
    assert len(diode_gates) == fingers and len(output_gates) == ratio * fingers
    assert sum(diode_gates) * len(output_gates) == sum(output_gates) * len(diode_gates)


# reference cell

def test_reference_labels_every_port_in_its_top_cell():
    params = {"w_um": 1.0, "l_um": 1.0, "ratio": 1, "fingers": 4, "dummies": 1}
    component = reference.build(KIT, "current_mirror", params)
    layout, top = component.owner, component.cell
    labels = set()
    for name in ("met1", "met2", "met3", "li"):
        index = layout.find_layer(*KIT.LAYERS[f"{name}.label"])
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    names = [cell.name for cell in layout.each_cell()]
    print(f"labels {sorted(labels)}, cells {names}")
    assert labels == {"din", "dout", "s", "b"}
    assert not any(name.endswith("_pair") for name in names)
    assert component.spice.splitlines()[2].split()[1:] == ["current_mirror", "din", "dout", "s", "b"]


# ratio bench against a hand calculation

def _limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "mirror_ratio")
    return row["min"], row["max"]


def _bench(case, folder, **params):
    deck = ngspice.bench_deck(BENCH, "current_mirror", CASES / case, None, params)
    print(f"running the mirror bench on {case} in {folder.name}")
    return ngspice.figure(ngspice.run(deck, folder), "ratio_error_pct")


# (case, ratio, hand figure): I_out / (ratio I_in) is the output conductance over ratio times the diode's
HAND = [
    ("planted_plus_3pct.spice", 1, (1.03e-3 / 1e-3 - 1) * 100),
    ("planted_minus_3pct.spice", 1, (0.97e-3 / 1e-3 - 1) * 100),
    ("ratio_two_plus_3pct.spice", 2, (2.06e-3 / (2 * 1e-3) - 1) * 100),
]


@pytest.mark.parametrize("case, ratio, hand", HAND)
def test_bench_gives_back_the_planted_error(case, ratio, hand, tmp_path):
    figure = _bench(case, tmp_path, ratio=ratio)
    print(f"{case}: bench {figure:.6f} %, hand {hand:.6f} %")
    assert figure == pytest.approx(hand, abs=1e-4)
    low, high = _limits()
    assert not low <= figure <= high


@pytest.mark.parametrize("case, hand, inside", [
    ("past_plus_2pct.spice", 2.05, False),
    ("past_minus_2pct.spice", -2.05, False),
    ("inside_plus_2pct.spice", 1.95, True),
])
def test_bench_against_the_limits(case, hand, inside, tmp_path):
    figure = _bench(case, tmp_path)
    low, high = _limits()
    print(f"{case}: bench {figure:.6f} % against {low} to {high} %")
    assert figure == pytest.approx(hand, abs=1e-4)
    assert (low <= figure <= high) == inside


def test_missing_output_side_reads_far_outside(tmp_path):
    figure = _bench("output_missing.spice", tmp_path)
    print(f"output side missing: {figure} %")
    assert figure == pytest.approx(-100, abs=1e-6)


def test_missing_or_misnamed_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        _bench("absent.spice", tmp_path / "absent")
    with pytest.raises(SimulationError, match="exited with"):
        _bench("misnamed.spice", tmp_path / "misnamed")


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="no number"):
        ngspice.figure("ratio_error_pct = nan%\n", "ratio_error_pct")
    with pytest.raises(SimulationError, match="printed no"):
        ngspice.figure("ratio_error = 1.0\n", "ratio_error_pct")
