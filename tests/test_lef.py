"""Tests of the LEF abstract writer."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.blocks import attenuator, strongarm
from surpa.views import lef

REPO = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
CELL = "strongarm"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH_LEFS = {
    "sky130": PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef",
    "sg13g2": PDK / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
}

# LEF names of the layers the generators draw with, by their roles in the kit modules
LEF_NAMES = {
    "sky130": {"li": "li1", "mcon": "mcon", "met1": "met1", "via1": "via", "met2": "met2", "via2": "via2", "met3": "met3"},
    "sg13g2": {"li": "Metal1", "mcon": "Via1", "met1": "Metal2", "via1": "Via2", "met2": "Metal3", "via2": "Via3",
               "met3": "Metal4"},
}
METAL_ROLES = ("li", "met1", "met2", "met3")
CUT_ROLES = ("mcon", "via1", "via2")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The comparator's GDS of each kit, drawn afresh from its design file."""
    folder = tmp_path_factory.mktemp("lef")
    paths = {}
    for kit_name in KITS:
        kit = kits.load(kit_name)
        _, cells = design.load(REPO / "designs" / f"strongarm_{kit_name}.toml")
        component = strongarm.layout(kit, cells[CELL], CELL)
        paths[kit_name] = folder / f"{kit_name}_{CELL}.gds"
        component.owner.write(str(paths[kit_name]))
        print(f"drew {paths[kit_name]}")
    return paths


def read_lef(path):
    """SIZE, ORIGIN, {pin: [(layer, box in nm)]} and [(layer, box in nm)] of OBS from a LEF of one macro."""
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.M)
    assert size and origin, f"{path} has no SIZE or no ORIGIN"

    def shapes(body):
        found, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
                found.append((layer, kdb.Box(left, bottom, right, top)))
            elif words[:1] == ["POLYGON"]:
                raise AssertionError(f"{path} has a POLYGON, which this test does not read")
        return found

    pins = {name: shapes(body) for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)}
    obstructions = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    assert obstructions, f"{path} has no OBS"
    to_nm = [round(float(value) * 1000) for value in (*size.groups(), *origin.groups())]
    return to_nm[:2], to_nm[2:], pins, shapes(obstructions[1])


def labels(gds, kit_name):
    """(text, role, point) of every label on metal in the top cell."""
    kit = kits.load(kit_name)
    layout = kdb.Layout()
    layout.read(str(gds))
    found = []
    for role in METAL_ROLES:
        index = layout.find_layer(*kit.LAYERS[f"{role}.label"])
        if index is not None:
            found += [(text.text_string, role, text.text_pos)
                      for text in layout.cell(CELL).shapes(index).each(kdb.Shapes.STexts)]
    return found


def edited(gds, kit_name, out, label=None, pin_under=None, extra_label=None, extra_pin=None):
    """A copy of GDS with one port label or pin shape taken out, or a stray one added."""
    kit = kits.load(kit_name)
    layout = kdb.Layout(True)
    layout.read(str(gds))
    top = layout.cell(CELL)
    for role in METAL_ROLES:
        texts = top.shapes(layout.layer(*kit.LAYERS[f"{role}.label"]))
        pins = top.shapes(layout.layer(*kit.LAYERS[f"{role}.pin"]))
        for text in list(texts.each(kdb.Shapes.STexts)):
            name, point = text.text_string, text.text_pos
            if name == label:
                texts.erase(text)
            if name == pin_under:
                for shape in [shape for shape in pins.each() if shape.polygon.inside(point)]:
                    pins.erase(shape)
    if extra_label:
        text, role, x, y = extra_label
        top.shapes(layout.layer(*kit.LAYERS[f"{role}.label"])).insert(kdb.Text(text, kdb.Trans(x, y)))
    if extra_pin:
        role, box = extra_pin
        top.shapes(layout.layer(*kit.LAYERS[f"{role}.pin"])).insert(box)
    layout.write(str(out))
    return out


@pytest.mark.parametrize("kit_name", KITS)
def test_size_is_the_layout_bounding_box(built, tmp_path, kit_name):
    out = tmp_path / "strongarm.lef"
    lef.write(kit_name, built[kit_name], CELL, out)
    layout = kdb.Layout()
    layout.read(str(built[kit_name]))
    box = layout.cell(CELL).bbox()
    size, origin, _, _ = read_lef(out)
    print(f"{kit_name}: SIZE {size} ORIGIN {origin} nm, layout box {box}")
    assert size == [box.width(), box.height()]
    assert origin == [-box.left, -box.bottom]


def test_size_takes_the_least_and_greatest_edges_in_either_order(tmp_path):
    stack = lef.STACKS["sky130"]
    for order in ((kdb.Box(-500, 200, 1500, 900), kdb.Box(300, -700, 2300, 100)),
                  (kdb.Box(300, -700, 2300, 100), kdb.Box(-500, 200, 1500, 900))):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(CELL)
        for box in order:
            top.shapes(layout.layer(stack.metals["met1"], stack.drawing)).insert(box)
        for index, name in enumerate(lef.PORTS[CELL]):
            pin = kdb.Box(-400 + 100 * index, 300, -350 + 100 * index, 350)
            top.shapes(layout.layer(stack.metals["met1"], stack.pin)).insert(pin)
            top.shapes(layout.layer(stack.metals["met1"], stack.label)).insert(kdb.Text(name, kdb.Trans(pin.center().x, pin.center().y)))
        gds = tmp_path / "boxes.gds"
        layout.write(str(gds))
        found = lef.abstract("sky130", gds, CELL)
        print(f"boxes {order[0]} then {order[1]}: {found.box}")
        assert found.box == kdb.Box(-500, -700, 2300, 900)


@pytest.mark.parametrize("kit_name", KITS)
def test_every_port_has_a_pin_on_the_metal_of_its_label(built, tmp_path, kit_name):
    out = tmp_path / "strongarm.lef"
    lef.write(kit_name, built[kit_name], CELL, out)
    _, _, pins, _ = read_lef(out)
    found = labels(built[kit_name], kit_name)
    assert sorted({text for text, _, _ in found}) == sorted(lef.PORTS[CELL])
    assert list(pins) == list(lef.PORTS[CELL])
    for text, role, point in found:
        layer = LEF_NAMES[kit_name][role]
        on_label = [box for metal, box in pins[text] if metal == layer and box.contains(point)]
        print(f"{kit_name}: {text} labelled on {role} ({layer}) at {point}, pin shapes {pins[text]}")
        assert on_label, f"PIN {text} has no shape on {layer} under its label"


@pytest.mark.parametrize("kit_name", KITS)
def test_every_piece_of_metal_is_under_a_pin_or_an_obstruction(built, tmp_path, kit_name):
    out = tmp_path / "strongarm.lef"
    lef.write(kit_name, built[kit_name], CELL, out)
    _, _, pins, obstructions = read_lef(out)
    kit = kits.load(kit_name)
    layout = kdb.Layout()
    layout.read(str(built[kit_name]))
    shapes = obstructions + [shape for shapes in pins.values() for shape in shapes]
    for role in METAL_ROLES + CUT_ROLES:
        drawn = kdb.Region(layout.cell(CELL).begin_shapes_rec(layout.layer(*kit.LAYERS[role]))).merged()
        cover = kdb.Region([box for layer, box in shapes if layer == LEF_NAMES[kit_name][role]])
        print(f"{kit_name}: {role} drawn {drawn.area()} nm2, uncovered {(drawn - cover).area()} nm2")
        assert not drawn.is_empty()
        assert (drawn - cover).is_empty()


@pytest.mark.parametrize("kit_name", KITS)
def test_the_stack_agrees_with_the_kit_and_its_technology_lef(kit_name):
    kit, stack = kits.load(kit_name), lef.STACKS[kit_name]
    text = TECH_LEFS[kit_name].read_text()
    types = dict(re.findall(r"^LAYER (\S+)\s+TYPE\s+(\S+)\s*;", text, re.M))
    numbers = {name: (number, stack.drawing) for name, number in stack.metals.items()} | stack.cuts
    for role, name in LEF_NAMES[kit_name].items():
        assert numbers[name] == kit.LAYERS[role], f"{name} is {numbers[name]}, the kit's {role} is {kit.LAYERS[role]}"
    for role in METAL_ROLES:
        number = stack.metals[LEF_NAMES[kit_name][role]]
        assert (number, stack.pin) == kit.LAYERS[f"{role}.pin"]
        assert (number, stack.label) == kit.LAYERS[f"{role}.label"]
    print(f"{kit_name}: {types}")
    assert all(types.get(name) == "ROUTING" for name in stack.metals)
    assert all(types.get(name) == "CUT" for name in stack.cuts)


@pytest.mark.parametrize("kit_name", KITS)
def test_a_removed_port_label_fails(built, tmp_path, kit_name):
    gds = edited(built[kit_name], kit_name, tmp_path / "unlabelled.gds", label="clk")
    with pytest.raises(lef.LefError, match="no labelled pin shape on metal for port clk"):
        lef.abstract(kit_name, gds, CELL)

    # the command fails and writes nothing
    out = tmp_path / "unlabelled.lef"
    done = subprocess.run([sys.executable, "-m", "surpa.views.lef", "--kit", kit_name, str(gds), CELL, "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "port clk" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("kit_name", KITS)
def test_a_label_with_no_pin_shape_fails(built, tmp_path, kit_name):
    gds = edited(built[kit_name], kit_name, tmp_path / "pinless.gds", pin_under="outn")
    with pytest.raises(lef.LefError, match="port outn is labelled on .* with no pin shape"):
        lef.abstract(kit_name, gds, CELL)


def test_a_label_of_no_port_fails(built, tmp_path):
    gds = edited(built["sky130"], "sky130", tmp_path / "stray.gds", extra_label=("spare", "met1", 0, 0))
    with pytest.raises(lef.LefError, match="label spare on met1 .* no port"):
        lef.abstract("sky130", gds, CELL)


def test_a_pin_shape_with_no_label_fails(built, tmp_path):
    gds = edited(built["sky130"], "sky130", tmp_path / "stray.gds", extra_pin=("met2", kdb.Box(0, 0, 200, 200)))
    with pytest.raises(lef.LefError, match="pin shape on met2 at .* carries no label"):
        lef.abstract("sky130", gds, CELL)


def test_a_pin_shape_with_two_port_labels_fails(built, tmp_path):
    text, role, point = next(entry for entry in labels(built["sky130"], "sky130") if entry[0] == "clk")
    gds = edited(built["sky130"], "sky130", tmp_path / "shorted.gds", extra_label=("inn", role, point.x, point.y))
    with pytest.raises(lef.LefError, match="carries two labels, clk and inn"):
        lef.abstract("sky130", gds, CELL)


def test_a_layout_in_other_units_or_empty_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.0005
    layout.create_cell(CELL).shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "half_nm.gds"))
    with pytest.raises(lef.LefError, match="database unit of 0.0005 um"):
        lef.abstract("sky130", tmp_path / "half_nm.gds", CELL)

    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(CELL)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(lef.LefError, match="is empty"):
        lef.abstract("sky130", tmp_path / "empty.gds", CELL)


def test_a_pin_shape_off_its_metal_fails(tmp_path):
    stack = lef.STACKS["sky130"]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(stack.metals["met1"], stack.drawing)).insert(kdb.Box(0, 0, 700, 200))
    for index, name in enumerate(lef.PORTS[CELL]):
        # the last pin reaches 5 nm past the end of the metal
        pin = kdb.Box(100 * index, 0, 100 * index + 100 + (5 if index == len(lef.PORTS[CELL]) - 1 else 0), 200)
        top.shapes(layout.layer(stack.metals["met1"], stack.pin)).insert(pin)
        top.shapes(layout.layer(stack.metals["met1"], stack.label)).insert(kdb.Text(name, kdb.Trans(pin.left + 50, 100)))
    gds = tmp_path / "overhang.gds"
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="pin shape of vss on met1 .* is not wholly on drawn metal"):
        lef.abstract("sky130", gds, CELL)

    # metal 5 nm longer holds the same pin, which passes
    top.shapes(layout.layer(stack.metals["met1"], stack.drawing)).insert(kdb.Box(700, 0, 705, 200))
    layout.write(str(gds))
    assert [pin.name for pin in lef.abstract("sky130", gds, CELL).pins] == list(lef.PORTS[CELL])


def test_a_garbled_or_missing_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream data" * 4)
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.abstract("sky130", garbled, CELL)
    with pytest.raises(lef.LefError, match="does not exist"):
        lef.abstract("sky130", tmp_path / "missing.gds", CELL)

    # the command fails on both
    for gds in (garbled, tmp_path / "missing.gds"):
        done = subprocess.run([sys.executable, "-m", "surpa.views.lef", "--kit", "sky130", str(gds), CELL,
                               "--out", str(tmp_path / "out.lef")], cwd=REPO, capture_output=True, text=True)
        print(done.stderr)
        assert done.returncode == 1
    assert not (tmp_path / "out.lef").exists()


def test_an_unknown_kit_or_cell_fails(built):
    with pytest.raises(kits.UnknownKit, match="nokit"):
        lef.abstract("nokit", built["sky130"], CELL)
    with pytest.raises(lef.LefError, match="no port directions are known for nocell"):
        lef.abstract("sky130", built["sky130"], "nocell")
    lef.PORTS["nocell"] = lef.PORTS[CELL]
    try:
        with pytest.raises(lef.LefError, match="no cell nocell"):
            lef.abstract("sky130", built["sky130"], "nocell")
    finally:
        del lef.PORTS["nocell"]


@pytest.mark.parametrize("kit_name", KITS)
def test_the_committed_view_equals_a_fresh_one(built, tmp_path, kit_name):
    out = tmp_path / "strongarm.lef"
    lef.write(kit_name, built[kit_name], CELL, out)
    committed = REPO / "views" / kit_name / "strongarm.lef"
    print(f"comparing {committed} with {out}")
    assert committed.read_text() == out.read_text()
    assert committed.read_text().splitlines()[0] == (
        f"# Generated by python -m surpa.views.lef --kit {kit_name} build/{kit_name}/gds/strongarm.gds strongarm "
        f"--out views/{kit_name}/strongarm.lef")


@pytest.mark.parametrize("kit_name", KITS)
def test_the_attenuator_view_equals_a_fresh_one(tmp_path, kit_name):
    kit = kits.load(kit_name)
    _, cells = design.load(REPO / "designs" / f"strongarm_{kit_name}.toml")
    gds = tmp_path / "attenuator.gds"
    attenuator.layout(kit, cells["attenuator"], "attenuator").owner.write(str(gds))
    out = tmp_path / "attenuator.lef"
    lef.write(kit_name, gds, "attenuator", out)
    committed = REPO / "views" / kit_name / "attenuator.lef"
    print(f"comparing {committed} with {out}")
    assert committed.read_text() == out.read_text()
