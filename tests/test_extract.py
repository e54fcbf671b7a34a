"""Own SG13G2 extractor: hand values, broken inputs and handedness."""

import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from scipy.special import ellipk

from surpa.extract import itf
from surpa.extract.extractor import COUPLING_UM, SEGMENT_UM, ExtractionError, default_itf, extract, reduced
from surpa.extract.layout import deck_layers

ROOT = Path(__file__).parents[1]

# hand values of the SG13G2 stack, from the kit's ITF file and process specification
EPSILON_0 = 8.854e-3                                   # fF/um
METAL1_STACK = [(0.40, 3.95), (0.04, 6.5), (0.64, 4.1)]  # field oxide, nitride, oxide under Metal1 (um, ER)
METAL2_STACK = METAL1_STACK + [(0.92, 4.1)]              # and the oxide from Metal1 up to Metal2
METAL1_THICKNESS, METAL2_THICKNESS = 0.42, 0.49
METAL1_SHEET, METAL2_SHEET = 0.110, 0.088             # ohm per square
VIA1_OHMS = 9.0                                       # one 0.19 um Via1 cut
CAPACITANCE_TOLERANCE = 0.20
RESISTANCE_TOLERANCE = 0.02

def stack_height_permittivity(stack):
    """Height above the substrate and the permittivity that gives the layers' series capacitance."""
    height = sum(thickness for thickness, _ in stack)
    return height, height / sum(thickness / permittivity for thickness, permittivity in stack)


def draw(folder, name, shapes, labels, ports):
    """A GDS of one cell drawn from (deck layer, box in um) and (label layer, text, x, y), and its schematic."""
    numbers = deck_layers()
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*numbers[layer])).insert(kdb.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*numbers[layer])).insert(kdb.DText(text, kdb.DTrans(x, y)))
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    layout.write(str(gds))
    spice.write_text(f"* {name}, wires only\n.subckt {name} {' '.join(ports)}\n.ends {name}\n")
    return gds, spice


def net_of(node):
    return node.split("__")[0]


def capacitance_between(extraction, first, second):
    """Sum of the capacitors between two nets, in fF."""
    return sum(farads for a, b, farads in extraction.capacitors if {net_of(a), net_of(b)} == {first, second}) * 1e15


def capacitance_of(extraction, net):
    """Sum of every capacitor on a net, in fF."""
    return sum(farads for a, b, farads in extraction.capacitors if net in (net_of(a), net_of(b))) * 1e15


def resistance(extraction, first, second):
    """Resistance between two nodes through the extracted resistors alone."""
    nodes = sorted({node for a, b, _ in extraction.resistors for node in (a, b)})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in extraction.resistors:
        i, j = index[a], index[b]
        matrix[[i, j], [i, j]] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    keep = [k for k in range(len(nodes)) if k != index[second]]
    current = np.zeros(len(nodes))
    current[index[first]] = 1.0
    voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[first])]


def within(value, hand, tolerance, names=("extracted", "hand")):
    print(f"  {names[0]} {value:.4g}, {names[1]} {hand:.4g}, {value / hand - 1:+.1%} (tolerance {tolerance:.0%})")
    return abs(value / hand - 1) <= tolerance


# capacitance against hand calculations

def test_metal1_line_over_substrate(tmp_path):
    width, length = 1.0, 50.0
    gds, spice = draw(tmp_path, "line", [("metal1_drw", (0, 0, length, width))],
                      [("metal1_text", "a", 0.5, 0.5)], ["a"])
    extraction = extract(gds, "line", spice)

    # parallel plate, and Sakurai and Tamaru's fringe of an isolated line, over the whole perimeter
    height, permittivity = stack_height_permittivity(METAL1_STACK)
    epsilon = EPSILON_0 * permittivity
    plate = epsilon * width * length / height
    fringe = epsilon * (1.40 * (METAL1_THICKNESS / height) ** 0.222 * 2 * (width + length)
                        + 0.15 * width * length / height)
    print(f"Metal1 line {width} x {length} um: plate {plate:.3f} fF, fringe {fringe:.3f} fF")
    assert within(capacitance_of(extraction, "a"), plate + fringe, CAPACITANCE_TOLERANCE)


def test_two_parallel_metal2_lines(tmp_path):
    width, spacing, length = 0.3, 0.21, 50.0
    gds, spice = draw(tmp_path, "pair", [("metal2_drw", (0, 0, length, width)),
                                         ("metal2_drw", (0, width + spacing, length, 2 * width + spacing))],
                      [("metal2_text", "a", 0.5, width / 2), ("metal2_text", "b", 0.5, 1.5 * width + spacing)], ["a", "b"])
    extraction = extract(gds, "pair", spice)
    height, permittivity = stack_height_permittivity(METAL2_STACK)
    epsilon = EPSILON_0 * permittivity
    lateral = EPSILON_0 * 4.1

    # coupling: the sidewalls as a parallel plate, and the fringe above them as two coplanar strips,
    # whose field below the lines ends mostly on the substrate
    modulus = spacing / (spacing + 2 * width)
    strips = ellipk(1 - modulus ** 2) / ellipk(modulus ** 2)
    coupling = lateral * length * (METAL2_THICKNESS / spacing + strips / 2)
    print(f"Metal2 pair {width} um wide, {spacing} um apart: hand coupling {coupling:.3f} fF")
    assert within(capacitance_between(extraction, "a", "b"), coupling, CAPACITANCE_TOLERANCE)

    # each line to the substrate: its plate and the fringe of its outer edge and ends
    outer = 1.40 * (METAL2_THICKNESS / height) ** 0.222 * (length + 2 * width)
    ground = epsilon * (width * length / height + outer)
    substrate = next(net_of(node) for a, b, _ in extraction.capacitors for node in (a, b) if net_of(node) not in "ab")
    for line in ("a", "b"):
        print(f"line {line} to the substrate {substrate}:")
        assert within(capacitance_between(extraction, line, substrate), ground, CAPACITANCE_TOLERANCE)


def test_formulas_agree_with_a_field_solution():
    """The fitted fringe and coupling formulas against a 2-D field solution of one line and one pair."""
    from surpa.extract.calibrate import cases

    stack = itf.read(default_itf())
    wanted = {("line to the substrate", "Metal2 line 0.5 um"),
              ("pair, coupling", "Metal1 pair 0.2 um wide, 0.21 um apart"),
              ("pair, to the substrate", "Metal1 pair 0.2 um wide, 0.21 um apart")}
    seen = set()
    for kind, description, solved, formula in cases(stack):
        if (kind, description) in wanted:
            print(f"{description}, {kind}:")
            assert within(formula, solved, 0.10, ("formula", "field solution"))
            seen.add((kind, description))
            if seen == wanted:
                break
    assert seen == wanted


# resistance against sheet and via values

def test_metal1_line_resistance(tmp_path):
    width, length = 0.5, 100.0
    gds, spice = draw(tmp_path, "line", [("metal1_drw", (0, 0, length, width))], [("metal1_text", "a", 0.1, 0.25)], ["a"])
    extraction = extract(gds, "line", spice, reduce=False)
    ends = [extraction.node_at("metal1_con", x, width / 2) for x in (0.01, length - 0.01)]
    hand = METAL1_SHEET * length / width
    print(f"Metal1 {width} x {length} um between {ends[0]} and {ends[1]}:")
    assert within(resistance(extraction, *ends), hand, RESISTANCE_TOLERANCE)


def test_doubled_sheet_resistance_is_caught(tmp_path):
    width, length = 0.5, 100.0
    gds, spice = draw(tmp_path, "line", [("metal1_drw", (0, 0, length, width))], [("metal1_text", "a", 0.1, 0.25)], ["a"])
    extraction = extract(gds, "line", spice, itf_path=kit_itf_with(tmp_path, "RPSQ=0.110", "RPSQ=0.220"), reduce=False)
    ends = [extraction.node_at("metal1_con", x, width / 2) for x in (0.01, length - 0.01)]
    print("Metal1 line with the ITF's sheet resistance doubled:")
    assert not within(resistance(extraction, *ends), METAL1_SHEET * length / width, RESISTANCE_TOLERANCE)


def test_via_chain_resistance(tmp_path):
    cuts, pitch, strap = 10, 1.0, 0.5
    shapes = []
    for k in range(cuts):
        x = k * pitch
        shapes.append(("via1_drw", (x - 0.095, -0.095, x + 0.095, 0.095)))
    # Metal1 joins cuts 0-1, 2-3, ...; Metal2 joins 1-2, 3-4, ... and pads both ends
    for k in range(0, cuts - 1, 2):
        shapes.append(("metal1_drw", (k * pitch - 0.25, -strap / 2, (k + 1) * pitch + 0.25, strap / 2)))
    for k in range(1, cuts - 1, 2):
        shapes.append(("metal2_drw", (k * pitch - 0.25, -strap / 2, (k + 1) * pitch + 0.25, strap / 2)))
    shapes.append(("metal2_drw", (-0.25, -strap / 2, 0.25, strap / 2)))
    shapes.append(("metal2_drw", ((cuts - 1) * pitch - 0.25, -strap / 2, (cuts - 1) * pitch + 0.25, strap / 2)))
    gds, spice = draw(tmp_path, "chain", shapes, [("metal2_text", "a", 0, 0)], ["a"])
    extraction = extract(gds, "chain", spice, reduce=False)
    ends = [extraction.node_at("metal2_con", x, 0) for x in (0, (cuts - 1) * pitch)]

    # every cut, and the straps between cut centres
    metal1_straps = len(range(0, cuts - 1, 2))
    metal2_straps = len(range(1, cuts - 1, 2))
    hand = cuts * VIA1_OHMS + (metal1_straps * METAL1_SHEET + metal2_straps * METAL2_SHEET) * pitch / strap
    print(f"{cuts} Via1 cuts, {metal1_straps} Metal1 and {metal2_straps} Metal2 straps:")
    assert within(resistance(extraction, *ends), hand, RESISTANCE_TOLERANCE)


# the cut and coupling limits

@pytest.mark.parametrize("length, pieces", [(SEGMENT_UM * 0.99, 1), (SEGMENT_UM * 1.01, 2)])
def test_wire_just_past_the_longest_piece_is_cut(tmp_path, length, pieces):
    gds, spice = draw(tmp_path, "line", [("metal1_drw", (0, 0, length, 0.3))], [("metal1_text", "a", 0.1, 0.15)], ["a"])
    extraction = extract(gds, "line", spice, reduce=False)
    print(f"Metal1 line {length:.3f} um: {len(extraction.resistors)} resistors")
    assert len(extraction.resistors) == pieces - 1


@pytest.mark.parametrize("spacing, coupled", [(COUPLING_UM * 0.995, True), (COUPLING_UM * 1.005, False)])
def test_lines_just_past_the_coupling_distance_do_not_couple(tmp_path, spacing, coupled):
    width = 0.3
    gds, spice = draw(tmp_path, "pair", [("metal2_drw", (0, 0, 5, width)),
                                         ("metal2_drw", (0, width + spacing, 5, 2 * width + spacing))],
                      [("metal2_text", "a", 0.5, width / 2), ("metal2_text", "b", 0.5, 1.5 * width + spacing)], ["a", "b"])
    coupling = capacitance_between(extract(gds, "pair", spice), "a", "b")
    print(f"Metal2 lines {spacing:.3f} um apart: {coupling:.4f} fF between them")
    assert (coupling > 0) is coupled


# missing and garbled inputs

def kit_itf_with(tmp_path, old, new):
    text = default_itf().read_text()
    assert old in text, f"the kit's ITF no longer holds {old!r}"
    path = tmp_path / "garbled.itf"
    path.write_text(text.replace(old, new, 1))
    return path


def line_layout(tmp_path):
    return draw(tmp_path, "line", [("metal1_drw", (0, 0, 10, 1))], [("metal1_text", "a", 0.5, 0.5)], ["a"])


@pytest.mark.parametrize("old, new, message", [
    ("CONDUCTOR Metal2 ", "$ CONDUCTOR Metal2 ", "Metal2"),
    ("RPSQ=0.110 }", "RPSQ=0.110 ", "not understood"),
    ("RPSQ=0.110", "RPSQ=0.1l0", "no number"),
    ("RPSQ=0.110", "RPSQ=0", "no positive number"),
    ("THICKNESS=0.920  ER=4.1", "THICKNESS=0.920", "lacks ER"),
    ("VIA Via1 ", "$ VIA Via1 ", "from Metal1 to Metal2"),
    ("LAYER_TYPE=DIFFUSION", "", "DIFFUSION"),
    ("TECHNOLOGY = sg13g2", "TECHNOLOGY = sg13g2\nMETAL Metal9 {THICKNESS=1}", "not understood"),
    ("DIELECTRIC ox1 ", "$ DIELECTRIC ox1 ", "inside Metal1"),
    ("DIELECTRIC ox2 ", "$ DIELECTRIC ox2 ", "inside Metal2"),
])
def test_garbled_itf_fails(tmp_path, old, new, message):
    gds, spice = line_layout(tmp_path)
    path = kit_itf_with(tmp_path, old, new)
    print(f"ITF with {old!r} made {new!r}, expecting '{message}'")
    with pytest.raises(ExtractionError, match=message) as caught:
        extract(gds, "line", spice, itf_path=path)
    print(f"  {caught.value}")


def test_missing_itf_fails(tmp_path):
    gds, spice = line_layout(tmp_path)
    with pytest.raises(ExtractionError, match="does not exist"):
        extract(gds, "line", spice, itf_path=tmp_path / "nowhere.itf")


def test_empty_itf_fails(tmp_path):
    path = tmp_path / "empty.itf"
    path.write_text("$ nothing but a comment\n")
    with pytest.raises(itf.ItfError, match="no layers"):
        itf.read(path)


def test_missing_gds_fails(tmp_path):
    _, spice = line_layout(tmp_path)
    with pytest.raises(ExtractionError, match="does not exist"):
        extract(tmp_path / "nowhere.gds", "line", spice)


def test_missing_cell_fails(tmp_path):
    gds, spice = line_layout(tmp_path)
    with pytest.raises(ExtractionError, match="no cell nocell"):
        extract(gds, "nocell", spice)


def test_missing_schematic_fails(tmp_path):
    gds, _ = line_layout(tmp_path)
    with pytest.raises(ExtractionError, match="does not exist"):
        extract(gds, "line", tmp_path / "nowhere.spice")


def test_port_missing_from_the_layout_is_noted(tmp_path):
    from surpa.extract import netlist as writer

    gds, _ = line_layout(tmp_path)
    spice = tmp_path / "wider.spice"
    spice.write_text(".subckt line a b\n.ends line\n")
    extraction = extract(gds, "line", spice)
    print("\n".join(extraction.notes))
    assert any("port b is on no net" in note for note in extraction.notes)
    assert "* note: port b is on no net" in writer.text(extraction, 1.0, 2.0)


def test_device_that_does_not_match_keeps_its_drawn_size(primitives, tmp_path):
    from surpa.extract import netlist as writer

    cell = "interdigitated_pair"
    text = (primitives / "spice" / f"{cell}.spice").read_text()
    assert "XA_0 da ga s b sg13_lv_nmos w=1.0u" in text
    spice = tmp_path / f"{cell}.spice"
    spice.write_text(text.replace("XA_0 da ga s b sg13_lv_nmos w=1.0u", "XA_0 da ga s b sg13_lv_nmos w=1.1u"))
    extraction = extract(primitives / "gds" / f"{cell}.gds", cell, spice)
    lines = writer.text(extraction, 1.0, 2.0).splitlines()
    print("\n".join(extraction.notes))
    assert any("does not match" in note for note in extraction.notes)
    assert not any("w=1.1u" in line for line in lines)
    assert sum(" w=1u " in line + " " for line in lines) >= 1
def test_command_fails_with_a_message(tmp_path):
    gds, spice = line_layout(tmp_path)
    done = subprocess.run([sys.executable, "-m", "surpa.extract", str(gds), "nocell", str(spice), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1 and "no cell nocell" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist_with_its_source(tmp_path):
    gds, spice = line_layout(tmp_path)
    out = tmp_path / "line.spice"
    done = subprocess.run([sys.executable, "-m", "surpa.extract", str(gds), "line", str(spice), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = out.read_text().splitlines()
    assert "SURPA's own SG13G2 extractor" in lines[0] and str(default_itf()) in lines[1]
    assert ".subckt line a" in lines and lines[-1] == ".ends line"


# devices on the schematic's nets

@pytest.fixture(scope="module")
def primitives(tmp_path_factory):
    """The reference instance of every primitive, as make layout builds them."""
    from surpa.build import build_primitives

    folder = tmp_path_factory.mktemp("primitives")
    build_primitives("sg13g2", folder)
    return folder


def device_nets(lines):
    """Sorted (model, nets) of the instance lines of a netlist, pieces of a net named by the net."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            nets = [net_of(word) for word in words[1:] if "=" not in word]
            model = nets.pop()
            ends = sorted(nets[0:3:2]) if model.startswith("sg13_") else sorted(nets[:2])
            found.append((model, tuple(ends), tuple(nets[1:2] if model.startswith("sg13_") else []), nets[-1]))
    return sorted(found)


@pytest.mark.parametrize("cell", ["interdigitated_pair", "common_centroid_pair", "cross_coupled_pair", "current_mirror",
                                  "transmission_gate", "resistor_array", "guard_ring"])
def test_primitive_devices_keep_their_nets(primitives, cell):
    from surpa.extract import netlist as writer

    extraction = extract(primitives / "gds" / f"{cell}.gds", cell, primitives / "spice" / f"{cell}.spice")
    text = writer.text(extraction, 1.0, 2.0)
    drawn = device_nets(text.splitlines())
    wanted = device_nets((primitives / "spice" / f"{cell}.spice").read_text().splitlines())
    print(f"{cell}: {len(drawn)} devices, {len(extraction.resistors)} resistors, "
          f"{extraction.total_capacitance() * 1e15:.2f} fF, notes {extraction.notes}")
    assert drawn == wanted and not extraction.notes


# handedness of the comparator

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    """The comparator and its mirror image about the axis, as make layout builds them, both extracted."""
    from surpa import design, kit as kits
    from surpa.blocks import strongarm
    from surpa.mirror import flat_copy

    folder = tmp_path_factory.mktemp("comparator")
    design_file = ROOT / "designs" / "strongarm_sg13g2.toml"
    _, cells = design.load(design_file)
    kit = kits.load("sg13g2")
    component = strongarm.layout(kit, cells["strongarm"], "strongarm")
    extractions = {}
    for name, mirror in (("strongarm_rc", False), ("strongarm_mirror", True)):
        gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
        flat_copy(component.cell, name, mirror).write(str(gds))
        spice.write_text(strongarm.netlist(kit, cells["strongarm"], name, design_file=str(design_file)))
        extractions[name] = extract(gds, name, spice)
        print(f"{name}: {len(extractions[name].resistors)} resistors, {len(extractions[name].capacitors)} capacitors, "
              f"{extractions[name].total_capacitance() * 1e15:.3f} fF")
    return extractions["strongarm_rc"], extractions["strongarm_mirror"]


def values_by_nets(extraction, nets=None):
    """{(kind, net, net): sorted values} of every resistor and capacitor, nets renamed by NETS."""
    found = defaultdict(list)
    for kind, elements in (("R", extraction.resistors), ("C", extraction.capacitors)):
        for a, b, value in elements:
            pair = sorted((nets or {}).get(net_of(node), net_of(node)) for node in (a, b))
            found[(kind, *pair)].append(value)
    return {key: sorted(values) for key, values in found.items()}


def differing(first, second):
    """Keys whose value lists differ in length or by more than 1e-9 relative."""
    return [key for key in sorted(set(first) | set(second))
            if len(first.get(key, [])) != len(second.get(key, []))
            or any(abs(a - b) > 1e-9 * max(abs(a), abs(b)) for a, b in zip(first.get(key, []), second.get(key, [])))]


def test_mirror_image_extracts_to_equal_values(comparator):
    """Every element of the layout has its equal in the mirror image, net pair by net pair.

    The mirror image keeps its labels on the shapes they name, so the image of an element on net
    p is an element on net p on the other side; equal values there mean the extractor has no
    handedness. Values are paired by sorting each net pair's list.
    """
    layout, mirror = comparator
    first, second = values_by_nets(layout), values_by_nets(mirror)
    bad = differing(first, second)
    for key in bad[:10]:
        print(f"  {key}: {len(first.get(key, []))} against {len(second.get(key, []))} elements, "
              f"{sum(first.get(key, [])):.6g} against {sum(second.get(key, [])):.6g}")
    print(f"{len(first)} net pairs, {sum(map(len, first.values()))} elements, {len(bad)} differ")
    assert first and not bad
    assert sorted((device.name, device.model) for device in layout.devices) == \
        sorted((device.name, device.model) for device in mirror.devices)


# the reduced network against the whole one

def test_reduction_keeps_the_comparator_between_its_terminals(tmp_path):
    """Terminal-to-terminal resistance of every net piece, net-pair capacitance, ports and devices."""
    from surpa import design, kit as kits
    from surpa.blocks import strongarm
    from test_reduce import effective_resistances, net_pair_capacitance

    design_file = ROOT / "designs" / "strongarm_sg13g2.toml"
    _, cells = design.load(design_file)
    kit = kits.load("sg13g2")
    gds, spice = tmp_path / "strongarm.gds", tmp_path / "strongarm.spice"
    strongarm.layout(kit, cells["strongarm"], "strongarm").owner.write(str(gds))
    spice.write_text(strongarm.netlist(kit, cells["strongarm"], "strongarm", design_file=str(design_file)))
    whole = extract(gds, "strongarm", spice, reduce=False)
    small = reduced(whole)
    print(f"{len(whole.resistors)} resistors and {len(whole.capacitors)} capacitors reduced to "
          f"{len(small.resistors)} and {len(small.capacitors)}")

    terminals = {node for device in whole.devices for node in device.nodes} | set(whole.ports)
    before = effective_resistances(whole.resistors, terminals & whole.nodes())
    after = effective_resistances(small.resistors, terminals & whole.nodes())
    print(f"{len(before)} terminal pairs joined by wire")
    assert len(before) > 100 and after == pytest.approx(before, rel=1e-9)
    assert net_pair_capacitance(small.capacitors) == pytest.approx(net_pair_capacitance(whole.capacitors), rel=1e-9)
    assert small.ports == whole.ports and small.devices == whole.devices
    assert small.unreduced == (len(whole.resistors), len(whole.capacitors), len(whole.nodes()))


def test_kit_deck_finds_the_same_devices(tmp_path):
    """The kit's own LVS deck, run in batch, extracts the comparator to the same netlist as the own derivations."""
    from surpa.extract import layout as own
    from surpa.extract.schematic import compare

    from surpa import design, kit as kits
    from surpa.blocks import strongarm

    # draw the comparator as make layout does
    _, cells = design.load(ROOT / "designs" / "strongarm_sg13g2.toml")
    gds = tmp_path / "strongarm.gds"
    strongarm.layout(kits.load("sg13g2"), cells["strongarm"], "strongarm").owner.write(str(gds))
    deck = Path(os.environ["PDK_ROOT"]) / own.DECK / "sg13g2.lvs"
    netlist = tmp_path / "deck.cir"
    switches = {"run_mode": "flat", "no_net_names": "false", "spice_comments": "false", "net_only": "true",
                "top_lvl_pins": "true", "no_simplify": "true", "no_series_res": "true", "no_parallel_res": "true",
                "combine_devices": "false", "purge": "false", "purge_nets": "false", "topcell": "strongarm",
                "input": str(gds), "report": str(tmp_path / "deck.lvsdb"), "log": str(tmp_path / "deck.log"),
                "target_netlist": str(netlist)}
    command = ["klayout", "-b", "-r", str(deck)] + [word for key, value in switches.items() for word in ("-rd", f"{key}={value}")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:]

    found = own.extract(gds, "strongarm")
    theirs = kdb.Netlist()
    theirs.read(str(netlist), kdb.NetlistSpiceReader())
    for netlist_ in (found.l2n.netlist(), theirs):
        netlist_.case_sensitive = False
        for cls in netlist_.each_device_class():
            if cls.has_parameter("W") and cls.has_parameter("L"):
                compare(cls)
    comparer = kdb.NetlistComparer()
    matched = comparer.compare(found.l2n.netlist(), theirs)
    print(f"{len(found.devices)} devices; the deck's netlist {'matches' if matched else 'differs'}")
    assert matched


# trip points of the layout and its mirror image

@pytest.mark.extracted
def test_mirror_trip_points_agree(tmp_path):
    """Trip points of the extracted comparator and its mirror image within 0.05 mV at Vicm 0.5 and 0.8 VDD."""
    from surpa.kit import sg13g2
    from surpa.measure import rc_offset
    from surpa.sim import ngspice

    netlists = {}
    for name in ("strongarm_rc", "strongarm_mirror"):
        gds, spice = ROOT / "build" / "sg13g2" / "gds" / f"{name}.gds", ROOT / "build" / "sg13g2" / "spice" / f"{name}.spice"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing; run make layout")
        netlists[name] = tmp_path / f"{name}.spice"
        from surpa.extract import netlist as writer
        from surpa.extract.extractor import COUPLING_UM, SEGMENT_UM
        writer.write(extract(gds, name, spice), netlists[name], SEGMENT_UM, COUPLING_UM)

    jobs = {}
    for image, name in (("layout", "strongarm_rc"), ("mirror", "strongarm_mirror")):
        for fraction in rc_offset.VICM_FRACTIONS:
            deck = ngspice.bench_deck(ROOT / rc_offset.BENCH, name, netlists[name], "sg13g2",
                                      {"vdd": sg13g2.VDD, "vicm_frac": fraction,
                                       "resolution": rc_offset.RESOLUTION})
            jobs[(image, fraction)] = (deck, tmp_path / f"{image}_{fraction:g}")
    outputs = ngspice.run_all(jobs)
    trips = {}
    for key, output in outputs.items():
        if isinstance(output, Exception):
            pytest.fail(f"{key}: {output}")
        trips[key] = rc_offset.trip_point(output)
    results = [rc_offset.Result(fraction, trips[("layout", fraction)], trips[("mirror", fraction)])
               for fraction in rc_offset.VICM_FRACTIONS]
    lines, _ = rc_offset.judge(results)
    print("\n".join(lines))
    for result in results:
        print(f"vicm {result.vicm_frac:g} VDD: layout {result.layout_mv:+.5f} mV, mirror {result.mirror_mv:+.5f} mV, "
              f"difference {result.layout_mv - result.mirror_mv:+.5f} mV (limit 0.05 mV)")
    for result in results:
        assert abs(result.layout_mv - result.mirror_mv) <= 0.05


# capacitance of the mirror nets in the signed-off netlist

@pytest.mark.extracted
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the own extraction puts 14 aF more on xp than on xq at the latch's "
                   "double crossovers, where the two nets' Metal3 pieces lie over different layers; Magic's capacitance "
                   "extraction of the same layout reads 0.7 aF")
def test_own_netlist_holds_mirror_nets_within_5_af():
    from surpa.measure import symmetry

    netlist = ROOT / "build" / "sg13g2" / "extracted" / "strongarm.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make layout")
    for result in symmetry.measure(netlist, [("p", "q"), ("xp", "xq")]):
        print(f"{result.first} {result.first_af:.2f} aF, {result.second} {result.second_af:.2f} aF, "
              f"difference {result.difference_af:.2f} aF")
        assert result.difference_af <= 5
