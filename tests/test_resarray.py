"""Resistor array: subcircuit, equal wiring, reference cell and ratio bench."""

import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.primitives import reference
from surpa.primitives.resarray import resistor_array
from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError

KIT = kits.load("sky130")
ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "resarray.sp"
CASES = Path(__file__).parent / "cases" / "resarray"
LIMITS = ROOT / "signoff" / "primitives_sky130.limits.toml"


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def _array(w_um=0.35, l_um=2.0, units=8, dummies=1):
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    array = resistor_array(KIT, layout, "array", w_um, l_um, units, dummies)
    array.owner = layout
    return array


# subcircuit

@pytest.mark.parametrize("units, dummies", [(8, 1), (5, 2), (1, 1)])
def test_one_instance_a_unit_and_a_dummy_and_no_multiplier(units, dummies):
    array = _array(units=units, dummies=dummies)
    devices = _devices(array.spice)
    print(f"{units} units, {dummies} dummies: {len(devices)} instances")
    active = [device for device in devices if device[0].startswith("XR_")]
    dummy = [device for device in devices if device[0].startswith("XD_")]
    assert len(active) == units and len(dummy) == 2 * dummies
    assert len(devices) == len(active) + len(dummy)
    for index, device in enumerate(active):
        assert device[1:4] == [f"t{index}", f"t{index + 1}", "b"]
    assert all(device[1:4] == ["b", "b", "b"] for device in dummy)
    assert {device[4] for device in devices} == {"sky130_fd_pr__res_high_po_0p35"}
    assert all(device[5:] == ["l=2.0"] for device in devices)
    assert not re.search(r"\bm\s*=", array.spice, re.IGNORECASE)


def test_port_order():
    array = _array()
    lines = array.spice.splitlines()
    print("\n".join(lines[:3]))
    assert lines[0].startswith("* ")
    assert lines[1] == "* Written by surpa.primitives.resarray; do not edit."
    taps = [f"t{tap}" for tap in range(9)]
    assert lines[2].split() == [".subckt", "array"] + taps + ["b"]
    assert set(array.ports) == set(taps) | {"b"}


@pytest.mark.parametrize("w_um", [0.69, 1.41])
def test_each_modelled_width_takes_its_own_model(w_um):
    array = _array(w_um=w_um, units=2)
    models = {device[4] for device in _devices(array.spice)}
    print(f"{w_um} um: {models}")
    assert models == {KIT.RES_MODELS[KIT.nm(w_um)]}


# refusals

def test_fewer_than_one_dummy_is_refused():
    with pytest.raises(ValueError, match="dummy"):
        _array(dummies=0)


@pytest.mark.parametrize("w_um", [0.5, 0.33, 1.0])
def test_a_width_the_kit_has_no_model_for_is_refused(w_um):
    print(f"width {w_um} um: expecting a refusal")
    with pytest.raises(ValueError, match="no model"):
        _array(w_um=w_um)


def test_a_body_shorter_than_the_kit_allows_is_refused():
    with pytest.raises(ValueError, match="length"):
        _array(l_um=0.3)


# equal wiring

def _unit_shapes(array, layer, column, kit=KIT):
    """Shapes on LAYER within COLUMN's pitch, shifted so that the column's centre is at x = 0."""
    geometry = array.geometry
    centre, half = geometry["centres"][column], geometry["pitch"] // 2
    region = kdb.Region(array.cell.begin_shapes_rec(array.owner.layer(*kit.LAYERS[layer])))
    window = kdb.Box(centre - half, region.bbox().bottom, centre + half, region.bbox().top)
    return (region & kdb.Region(window)).moved(-centre, 0)


@pytest.mark.parametrize("w_um, units, dummies", [(0.35, 8, 1), (0.69, 5, 2)])
def test_every_unit_carries_the_same_heads_and_contacts(w_um, units, dummies):
    array = _array(w_um=w_um, units=units, dummies=dummies)
    columns = range(dummies, dummies + units)
    for layer in ("licon", "li", "mcon", "met1", "via1"):
        first = _unit_shapes(array, layer, dummies)
        assert not first.is_empty()
        for column in columns:
            other = _unit_shapes(array, layer, column)
            print(f"{layer}, unit {column - dummies}: {other.count()} shapes against {first.count()}")
            assert (other ^ first).is_empty(), (layer, column)


@pytest.mark.parametrize("w_um, units, dummies", [(0.35, 8, 1), (0.69, 5, 2)])
def test_every_unit_carries_the_same_links_mirrored_on_alternate_units(w_um, units, dummies):
    array = _array(w_um=w_um, units=units, dummies=dummies)
    first = _unit_shapes(array, "met2", dummies)
    mirrored = first.transformed(kdb.Trans(kdb.Trans.M90))
    assert not (first ^ mirrored).is_empty()
    for column in range(dummies, dummies + units):
        other = _unit_shapes(array, "met2", column)
        expected = mirrored if (column - dummies) % 2 else first
        print(f"met2, unit {column - dummies}: area {other.area()} nm2 against {first.area()} nm2")
        assert (other ^ expected).is_empty(), column


def test_taps_sit_halfway_between_units_and_at_the_ends_of_the_end_links():
    array = _array()
    geometry = array.geometry
    centres, half = geometry["centres"], geometry["pitch"] // 2
    for tap in range(9):
        box = array.ports[f"t{tap}"].box
        x = centres[1] + tap * geometry["pitch"] - half
        y = geometry["top"] if tap % 2 else geometry["bottom"]
        print(f"t{tap} at {box.center()}")
        assert box.center() == kdb.Point(x, y)


# reference cell

def test_reference_labels_every_port_in_its_top_cell():
    params = {"w_um": 0.35, "l_um": 2.0, "units": 8, "dummies": 1}
    component = reference.build(KIT, "resistor_array", params)
    layout, top = component.owner, component.cell
    labels = set()
    for name in ("met1", "met2", "met3", "li"):
        index = layout.find_layer(*KIT.LAYERS[f"{name}.label"])
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    print(f"labels {sorted(labels)}, area {component.area_um2:.1f} um2")
    assert labels == {f"t{tap}" for tap in range(9)} | {"b"}
    assert component.spice.splitlines()[2].split()[1:] == ["resistor_array"] + [f"t{tap}" for tap in range(9)] + ["b"]


# ratio bench against hand calculations

def _limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "resarray_ratio")
    return row["min"], row["max"]


def _bench(case, folder):
    deck = ngspice.bench_deck(BENCH, "resistor_array", CASES / case, None)
    print(f"running the resarray bench on {case} in {folder.name}")
    return ngspice.figure(ngspice.run(deck, folder), "ratio_error_pct")


def _worst(case):
    """The worst unit's deviation from the mean in %, from the case's resistor values."""
    values = [float(line.split()[3]) for line in (CASES / case).read_text().splitlines() if line.startswith("R")]
    mean = sum(values) / len(values)
    deviations = [(value / mean - 1) * 100 for value in values]
    return max(deviations, key=abs)


def test_bench_matches_a_hand_calculation(tmp_path):
    # unit 0 at 1010 ohm and seven at 1000 ohm: mean 1001.25 ohm, (1010 / 1001.25 - 1) 100
    hand = 0.8739076155
    figure = _bench("one_high_1pct.spice", tmp_path)
    print(f"bench {figure:.6f} %, hand {hand:.6f} %")
    assert figure == pytest.approx(hand, abs=1e-5)


@pytest.mark.parametrize("case, sign", [
    ("worst_high_first.spice", 1),
    ("worst_high_last.spice", 1),
    ("worst_low_first.spice", -1),
    ("worst_low_last.spice", -1),
])
def test_bench_picks_the_greatest_deviation_with_its_sign(case, sign, tmp_path):
    figure = _bench(case, tmp_path)
    expected = _worst(case)
    print(f"{case}: bench {figure:.6f} %, expected {expected:.6f} %")
    assert figure == pytest.approx(expected, abs=1e-5)
    assert figure * sign > 0.7


@pytest.mark.parametrize("case, inside", [
    ("past_plus_half_pct.spice", False),
    ("past_minus_half_pct.spice", False),
    ("inside_plus_half_pct.spice", True),
    ("inside_minus_half_pct.spice", True),
])
def test_bench_against_the_limits(case, inside, tmp_path):
    figure = _bench(case, tmp_path)
    expected = _worst(case)
    low, high = _limits()
    print(f"{case}: bench {figure:.6f} %, expected {expected:.6f} %, limits {low} to {high} %")
    assert figure == pytest.approx(expected, abs=1e-5)
    assert abs(abs(figure) - high) < 0.02
    assert (low <= figure <= high) == inside


def test_open_string_reads_far_outside(tmp_path):
    figure = _bench("open_unit.spice", tmp_path)
    print(f"unit 4 left out: {figure} %")
    assert abs(figure) > 100


def test_missing_or_misnamed_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        _bench("absent.spice", tmp_path / "absent")
    with pytest.raises(SimulationError, match="exited with"):
        _bench("misnamed.spice", tmp_path / "misnamed")


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="no number"):
        ngspice.figure("ratio_error_pct = nan%\n", "ratio_error_pct")
    with pytest.raises(SimulationError, match="printed no"):
        ngspice.figure("ratio_error = 0.1\n", "ratio_error_pct")


# A missing or empty deck must fail outright, because under xfail it would pass as the listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the kit's KLayout deck has no poly.9 "
                   "check, so only the kit module holds the spacing between resistor bodies")
def test_kit_deck_checks_the_resistor_spacing():
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    print(f"reading {deck}")
    if not deck.is_file():
        pytest.fail(f"{deck} is missing, so the deck's rules can't be read")
    rules = deck.read_text()
    if not re.search(r"\bpoly\.\d", rules):
        pytest.fail(f"{deck} names no poly rule at all, so it is no rule deck of the kit")
    assert re.search(r"poly\.9\b", rules)
