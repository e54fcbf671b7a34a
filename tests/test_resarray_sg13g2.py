"""Resistor array on SG13G2: rppd units, subcircuit, refusals and equal wiring."""

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.primitives import reference
from surpa.primitives.resarray import resistor_array
from test_resarray import _devices, _unit_shapes

KIT = kits.load("sg13g2")
ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "primitives_sg13g2.toml"
CONFIG = ROOT / "signoff" / "primitives_sg13g2.toml"


def _array(w_um=0.5, l_um=2.0, units=8, dummies=1):
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    array = resistor_array(KIT, layout, "array", w_um, l_um, units, dummies)
    array.owner = layout
    return array


def _flat(array, layer):
    return kdb.Region(array.cell.begin_shapes_rec(array.owner.layer(*KIT.LAYERS[layer]))).merged()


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
    assert {device[4] for device in devices} == {"rppd"}
    assert all(device[5:] == ["w=0.5u", "l=2.0u"] for device in devices)
    assert not re.search(r"\bm\s*=", array.spice, re.IGNORECASE)


def test_port_order():
    array = _array()
    lines = array.spice.splitlines()
    print("\n".join(lines[:3]))
    assert lines[1] == "* Written by surpa.primitives.resarray; do not edit."
    taps = [f"t{tap}" for tap in range(9)]
    assert lines[2].split() == [".subckt", "array"] + taps + ["b"]
    assert set(array.ports) == set(taps) | {"b"}


def test_wider_unit_gives_its_width():
    array = _array(w_um=1.0, units=2)
    sizes = {tuple(device[5:]) for device in _devices(array.spice)}
    print(f"1 um units: {sizes}")
    assert sizes == {("w=1.0u", "l=2.0u")}


# refusals

@pytest.mark.parametrize("w_um, reason", [(0.4, "under"), (0.49, "under"), (0.505, "multiple of 10 nm"),
                                          (0.5025, "multiple of 10 nm")])
def test_an_illegal_width_is_refused(w_um, reason):
    print(f"width {w_um} um: expecting a refusal ({reason})")
    with pytest.raises(ValueError, match=reason):
        _array(w_um=w_um)


@pytest.mark.parametrize("l_um, reason", [(0.3, "under"), (0.495, "under"), (2.0025, "grid")])
def test_an_illegal_length_is_refused(l_um, reason):
    print(f"length {l_um} um: expecting a refusal ({reason})")
    with pytest.raises(ValueError, match=reason):
        _array(l_um=l_um)


# units as the PCell draws them

def test_every_unit_is_one_unbent_rppd_pcell_variant():
    array = _array()
    instances = list(array.cell.each_inst())
    cells = {instance.cell_index for instance in instances}
    print(f"{len(instances)} instances of {len(cells)} cell")
    assert len(instances) == 10 and len(cells) == 1
    cell = instances[0].cell
    assert cell.is_pcell_variant() and cell.library().name() == KIT.LIBRARY
    assert cell.pcell_declaration().name() == "rppd"
    parameters = cell.pcell_parameters_by_name()
    assert (parameters["w"], parameters["l"], parameters["b"]) == ("0.5u", "2u", "0")


def test_every_body_lies_under_salblock_psd_and_extblock():
    # Magic takes an rppd only where all three cover its PolyRes body
    array = _array()
    bodies = _flat(array, "poly.res")
    print(f"{bodies.count()} bodies")
    assert bodies.count() == 10
    for layer in ("salblock", "psdm", "extblock"):
        assert (bodies - _flat(array, layer)).is_empty(), layer


def test_row_implants_leave_no_gap_between_units():
    array = _array()
    row = array.geometry["row"]
    for layer in ("psdm", "extblock"):
        merged = _flat(array, layer)
        print(f"{layer}: {merged.count()} piece, {merged.bbox()}")
        assert merged.count() == 1
        assert merged.bbox() == row.enlarged(KIT.RES_IMPLANT, KIT.RES_IMPLANT)
    salblock = _flat(array, "salblock")
    assert salblock.count() == 1


# equal wiring

@pytest.mark.parametrize("w_um, units, dummies", [(0.5, 8, 1), (1.0, 5, 2)])
def test_every_unit_carries_the_same_heads_contacts_and_implants(w_um, units, dummies):
    array = _array(w_um=w_um, units=units, dummies=dummies)
    for layer in ("poly", "poly.res", "licon", "li", "mcon", "met1", "via1", "salblock", "psdm", "extblock"):
        first = _unit_shapes(array, layer, dummies, KIT)
        assert not first.is_empty(), layer
        for column in range(dummies, dummies + units):
            other = _unit_shapes(array, layer, column, KIT)
            print(f"{layer}, unit {column - dummies}: {other.count()} shapes against {first.count()}")
            assert (other ^ first).is_empty(), (layer, column)


@pytest.mark.parametrize("w_um, units, dummies", [(0.5, 8, 1), (1.0, 5, 2)])
def test_every_unit_carries_the_same_links_mirrored_on_alternate_units(w_um, units, dummies):
    array = _array(w_um=w_um, units=units, dummies=dummies)
    first = _unit_shapes(array, "met2", dummies, KIT)
    mirrored = first.transformed(kdb.Trans(kdb.Trans.M90))
    assert not (first ^ mirrored).is_empty()
    for column in range(dummies, dummies + units):
        other = _unit_shapes(array, "met2", column, KIT)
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


# reference cell and its sign-off entries

def test_reference_labels_every_port_in_its_top_cell():
    kit_name, cells = design.load_primitives(DESIGN)
    assert kit_name == "sg13g2"
    params = cells["resistor_array"]
    component = reference.build(KIT, "resistor_array", params)
    layout, top = component.owner, component.cell
    labels = set()
    for name in ("li", "met1", "met2", "met3"):
        index = layout.find_layer(*KIT.LAYERS[f"{name}.label"])
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    taps = [f"t{tap}" for tap in range(params["units"] + 1)]
    print(f"{params}: labels {sorted(labels)}, area {component.area_um2:.1f} um2")
    assert labels == set(taps) | {"b"}
    assert component.spice.splitlines()[2].split()[1:] == ["resistor_array"] + taps + ["b"]


def test_signoff_configuration_lists_the_array_with_its_bench():
    config = tomllib.loads(CONFIG.read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "resistor_array")
    print(entry)
    assert "resistor_array" in config["library"]["cells"]
    assert entry["ports"].split() == [f"t{tap}" for tap in range(9)] + ["b"]
    assert entry["parasitics"] == "rc"
    assert {"name": "resarray", "deck": "benches/resarray.sp"} in config["bench"]
