"""Reference instances of the primitives."""

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.build import build_primitives
from surpa.primitives import reference

CASES = Path("tests/cases/primitives")
KIT = kits.load("sky130")


def _configured_ports():
    config = tomllib.loads(Path("signoff/primitives_sky130.toml").read_text())
    return {cell["name"]: cell["ports"].split() for cell in config.get("cell", [])}


def _labels(cell):
    found = set()
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.add(shape.text.string)
    return found


def test_every_configured_cell_has_a_reference_instance():
    _, cells = design.load_primitives("designs/primitives_sky130.toml")
    configured = _configured_ports()
    print(f"design file: {sorted(cells)}; configuration: {sorted(configured)}")
    assert set(configured) == set(cells)


@pytest.mark.parametrize("name", sorted(design.load_primitives("designs/primitives_sky130.toml")[1]))
def test_reference_ports_are_labelled_in_the_top_cell_in_subcircuit_order(name):
    _, cells = design.load_primitives("designs/primitives_sky130.toml")
    component = reference.build(KIT, name, cells[name])
    header = next(line for line in component.spice.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    print(f"{name}: subcircuit ports {ports}")
    assert header.split()[1] == name
    assert component.cell.name == name
    assert _configured_ports()[name] == ports
    assert _labels(component.cell) == set(ports)
    assert not re.search(r"\bm\s*=", component.spice)


def test_build_writes_every_reference(tmp_path):
    build_primitives("sky130", tmp_path)
    _, cells = design.load_primitives("designs/primitives_sky130.toml")
    for name in cells:
        print(f"built {name}")
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith("*")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "Expected"),
    ("no_kit.toml", "no kit"),
    ("bare_value.toml", "table of parameters"),
    ("does_not_exist.toml", "No such file"),
])
def test_bad_primitive_design_files_are_refused(case, message):
    print(f"loading {case}")
    with pytest.raises(design.DesignError, match=message):
        design.load_primitives(CASES / case)


def test_unknown_reference_and_parameter_are_refused():
    _, cells = design.load_primitives(CASES / "unknown_cell.toml")
    with pytest.raises(reference.ReferenceError, match="spiral_inductor"):
        reference.build(KIT, "spiral_inductor", cells["spiral_inductor"])
    _, cells = design.load_primitives(CASES / "unknown_parameter.toml")
    with pytest.raises(reference.ReferenceError, match="colour"):
        reference.build(KIT, "cross_coupled_pair", cells["cross_coupled_pair"])


def test_design_file_of_another_kit_is_refused(tmp_path):
    (tmp_path / "primitives_sky130.toml").write_text((CASES / "wrong_kit.toml").read_text())
    with pytest.raises(design.DesignError, match="nokit"):
        build_primitives("sky130", tmp_path / "out", design_dir=tmp_path)


def test_guard_ring_too_small_for_its_device_is_refused():
    with pytest.raises(ValueError, match="too small"):
        reference.build(KIT, "guard_ring", {"inner_width_um": 0.5, "inner_height_um": 0.5, "device_w_um": 0.42,
                                            "device_l_um": 0.15})
