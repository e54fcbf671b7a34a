"""SG13G2 kit: PCell library, layer map, MOS rows and reference instances."""

import os
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.checks import rings
from surpa.primitives import reference

REPO = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")
LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
DESIGN = REPO / "designs" / "primitives_sg13g2.toml"
CONFIG = REPO / "signoff" / "primitives_sg13g2.toml"


def _kit_layers():
    """{layer name: (GDS layer, datatype)} as the kit's layer properties file gives them."""
    found = {}
    for properties in ElementTree.parse(LAYER_FILE).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (source or "").strip())
        if name and match:
            found[name.strip()] = (int(match[1]), int(match[2]))
    return found


def _configured_ports():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"]: cell["ports"].split() for cell in config.get("cell", [])}


def _flat(cell, spec):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


def test_library_sg13_dev_is_registered_with_its_mos_pcells():
    library = kdb.Library.library_by_name("SG13_dev")
    print(f"SG13_dev: {library}")
    assert library is not None
    names = library.layout().pcell_names()
    assert "nmos" in names and "pmos" in names


def test_kit_without_the_pcell_paths_is_refused(tmp_path):
    print(f"importing the kit with PDK_ROOT at the empty folder {tmp_path}")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", "from surpa import kit; kit.load('sg13g2')"], cwd=REPO,
                          env=environment, capture_output=True, text=True)
    print(done.stderr.strip().splitlines()[-1])
    assert done.returncode != 0
    assert "LibraryMissing" in done.stderr and "SG13_dev" in done.stderr


def test_kit_loads_without_psutil_warnings():
    done = subprocess.run([sys.executable, "-c", "from surpa import kit; print(kit.load('sg13g2').LIBRARY)"],
                          cwd=REPO, capture_output=True, text=True)
    print(f"stdout {done.stdout!r}, stderr {done.stderr!r}")
    assert done.returncode == 0
    assert done.stdout.strip() == "SG13_dev"
    assert "psutil" not in done.stdout + done.stderr


def test_layer_map_follows_the_kit_layer_file():
    layers = _kit_layers()
    print(f"{len(layers)} layers in {LAYER_FILE.name}")
    for role, spec in KIT.LAYERS.items():
        if spec is None:
            assert role not in KIT.LAYER_NAMES
            continue
        name = KIT.LAYER_NAMES[role]
        print(f"{role} -> {name} {layers.get(name)}")
        assert layers[name] == spec


def test_roles_the_kit_does_not_need_draw_nothing():
    layout = kdb.Layout()
    drawing = KIT.Drawing(layout.create_cell("roles"))
    for role in ("nsdm", "npc"):
        drawing.rect(role, 0, 0, 500, 500)
    assert layout.technology_name == "sg13g2"
    assert all(drawing.cell.shapes(index).is_empty() for index in layout.layer_indexes())


def test_rule_values_sit_on_the_grid():
    for name, value in KIT.RULES.items():
        if re.fullmatch(r"M\d\.d", name):
            print(f"{name} is an area")
            continue
        assert KIT.rule(name) == pytest.approx(value * 1000), name


def test_lone_pads_and_via_stacks_have_legal_area():
    layout = kdb.Layout()
    drawing = KIT.Drawing(layout.create_cell("pads"))
    drawing.mcon(0, 0)
    drawing.via1(5000, 0)
    drawing.via2(5000, 0)

    # a stack on a track already drawn takes the track as its wire
    drawing.rect("met2", 9000, -KIT.TRACK // 2, 9000 + 2000, KIT.TRACK // 2)
    drawing.via1(9500, 0)
    drawing.via2(9500, 0)
    for role, area, x in (("li", "M1.d", 0), ("met1", "M2.d", 0), ("met2", "M3.d", 5000)):
        spot = kdb.Region(kdb.Box(x - 1, -1, x + 1, 1))
        found = _flat(drawing.cell, KIT.LAYERS[role]).interacting(spot).area()
        print(f"{role} at x = {x} nm: {found / 1e6:.4f} um2 against {area} {KIT.RULES[area]}")
        assert found >= KIT.RULES[area] * 1e6
    track = _flat(drawing.cell, KIT.LAYERS["met2"]).interacting(kdb.Region(kdb.Box(9499, -1, 9501, 1)))
    assert track.bbox() == kdb.Box(9000, -KIT.TRACK // 2, 11000, KIT.TRACK // 2)


def test_mos_row_refuses_fingers_the_pcell_draws_badly():
    layout = kdb.Layout()
    drawing = KIT.Drawing(layout.create_cell("narrow"))
    for width in (0.295, 0.25, 0.15):
        print(f"drawing a {width} um finger")
        with pytest.raises(ValueError, match="under the kit's 0.3 um"):
            KIT.mos_row(drawing, "n", width, 0.13, 2, 0, 0)
    with pytest.raises(ValueError, match="length"):
        KIT.mos_row(drawing, "n", 0.5, 0.12, 2, 0, 0)
    for width, length in ((0.505, 0.13), (1.0, 0.135), (0.5004, 0.13)):
        print(f"drawing a {width} um by {length} um finger")
        with pytest.raises(ValueError, match="multiples of 10 nm"):
            KIT.mos_row(drawing, "n", width, length, 2, 0, 0)


@pytest.mark.parametrize("kind, width, length, gates", [("n", 2.0, 0.13, 2), ("n", 0.3, 0.13, 1), ("n", 0.75, 0.26, 3),
                                                        ("p", 1.0, 0.13, 4), ("p", 0.5, 1.0, 2)])
def test_mos_row_columns_are_the_pcell_contact_columns(kind, width, length, gates):
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    cell = layout.create_cell("row")
    row = KIT.mos_row(KIT.Drawing(cell), kind, width, length, gates, -1000, 500)
    instances = list(cell.each_inst())
    assert len(instances) == 1 and instances[0].cell.is_pcell_variant()
    device = instances[0].cell
    print(f"{device.name} {device.pcell_parameters_by_name()}")
    assert device.pcell_parameters_by_name()["ng"] == str(gates)

    # contact columns and gates as the PCell drew them, in the row's coordinates
    trans = instances[0].trans
    contacts = kdb.Region(device.begin_shapes_rec(layout.layer(*KIT.LAYERS["licon"]))).transformed(trans)
    columns = sorted({polygon.bbox().center().x for polygon in contacts.each()})
    print(f"row columns {row.columns}, PCell contact columns {columns}")
    assert columns == row.columns
    for x in row.columns:
        assert not contacts.interacting(kdb.Region(kdb.Box(x - 1, row.y0, x + 1, row.y1))).is_empty()
    diffusion = kdb.Region(device.begin_shapes_rec(layout.layer(*KIT.LAYERS["diff"]))).transformed(trans).merged()
    poly = kdb.Region(device.begin_shapes_rec(layout.layer(*KIT.LAYERS["poly"]))).transformed(trans).merged()
    assert diffusion.bbox() == kdb.Box(row.x0, row.y0, row.x1, row.y1)
    assert row.x1 - row.x0 == KIT.row_width(length, gates)
    assert sorted(polygon.bbox().center().x for polygon in (poly & diffusion).each()) == row.gates

    # every column carries Metal1, Via1 and a Metal2 strap of legal area
    for x in row.columns:
        probe = kdb.Region(kdb.Box(x - 1, row.y0, x + 1, row.y1))
        for role in ("li", "mcon", "met1"):
            assert not _flat(cell, KIT.LAYERS[role]).interacting(probe).is_empty(), role
    straps = _flat(cell, KIT.LAYERS["met1"])
    assert min(polygon.area() for polygon in straps.each()) >= KIT.RULES["M2.d"] * 1e6
    if kind == "p":
        assert not _flat(device, KIT.LAYERS["nwell"]).is_empty()


@pytest.mark.parametrize("name", sorted(design.load_primitives(DESIGN)[1]))
def test_reference_builds_with_its_ports_labelled(name):
    kit_name, cells = design.load_primitives(DESIGN)
    assert kit_name == "sg13g2"
    component = reference.build(KIT, name, cells[name])
    header = next(line for line in component.spice.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    print(f"{name}: subcircuit ports {ports}, {component.area_um2:.1f} um2")
    assert component.owner.technology_name == "sg13g2"
    assert _configured_ports()[name] == ports
    assert not re.search(r"\bm\s*=", component.spice)
    assert re.search(r"w=[\d.]+u l=[\d.]+u", component.spice)

    # each port is text on a metal's text layer, over a pin shape on the same metal
    layout, labels = component.owner, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in component.cell.shapes(index).each(kdb.Shapes.STexts):
            labels[shape.text.string] = (info.layer, info.datatype, shape.text.position())
    assert set(labels) == set(ports)
    for port, (number, datatype, place) in labels.items():
        assert datatype == 25, port
        pins = kdb.Region(component.cell.shapes(layout.layer(number, 2)))
        metal = _flat(component.cell, (number, 0))
        assert pins.interacting(kdb.Region(kdb.Box(place.x - 1, place.y - 1, place.x + 1, place.y + 1))).count() >= 1, port
        assert (pins - metal).is_empty(), port


@pytest.mark.parametrize("name", ["interdigitated_pair", "common_centroid_pair"])
def test_ring_check_passes_on_the_pair_references(name, tmp_path):
    _, cells = design.load_primitives(DESIGN)
    component = reference.build(KIT, name, cells[name])
    path = tmp_path / f"{name}.gds"
    component.owner.write(str(path))
    verdicts = rings.check(path, name, "sg13g2")
    for verdict in verdicts:
        print(verdict.message)
    assert verdicts and all(verdict.passed for verdict in verdicts)


def test_ring_check_counts_transistors_but_not_taps_inside_a_ring(tmp_path):
    _, cells = design.load_primitives(DESIGN)
    component = reference.build(KIT, "interdigitated_pair", cells["interdigitated_pair"])
    layout, top = component.owner, component.cell
    hole = rings.holes(_flat(top, KIT.LAYERS["tap"]))[0].bbox()
    drawing = KIT.Drawing(top)

    # a tap strip inside the pair's ring is no device
    corner = kdb.Box(hole.left + 100, hole.bottom + 100, hole.left + 100 + KIT.TAP_WIDTH, hole.bottom + 1000)
    KIT.tap_strip(drawing, corner)
    path = tmp_path / "tap.gds"
    layout.write(str(path))
    assert all(verdict.passed for verdict in rings.check(path, "interdigitated_pair", "sg13g2"))

    # a transistor there is
    KIT.mos_row(drawing, "n", 0.5, 0.13, 1, hole.right - 1500, hole.bottom + 100)
    layout.write(str(path))
    verdicts = rings.check(path, "interdigitated_pair", "sg13g2")
    print(verdicts[0].message)
    assert not verdicts[0].passed and "1 other device" in verdicts[0].message
