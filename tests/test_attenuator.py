"""Attenuator: subcircuit, tap ratios, layout and its sizes."""

import dataclasses
import functools
import re
from fractions import Fraction

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.blocks import attenuator

KITS = ("sky130", "sg13g2")
PORTS = ["inp", "inn", "outp", "outn", "vcm", "s0", "s1", "vdd", "vss"]
METALS = ("met1", "met2", "met3")
SIDES = {"p": ("inp", "outp"), "n": ("inn", "outn")}


def _sizes(kit_name):
    _, cells = design.load(f"designs/strongarm_{kit_name}.toml")
    return cells["attenuator"]


@functools.lru_cache(maxsize=None)
def _layout(kit_name):
    print(f"{kit_name}: drawing the attenuator")
    return attenuator.layout(kits.load(kit_name), _sizes(kit_name))


def _instances(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def _unit_value(words):
    """A resistor instance's value in squares, from its w and l or from the width in its model's name."""
    fields = dict(word.split("=", 1) for word in words if "=" in word)
    length = float(fields["l"].rstrip("u"))
    if "w" in fields:
        width = float(fields["w"].rstrip("u"))
    else:
        width = float(re.search(r"_(\d+)p(\d+)$", words[4]).group(0)[1:].replace("p", "."))
    return Fraction(length).limit_denominator(10000) / Fraction(width).limit_denominator(10000)


def _ratios(spice, side):
    """The fraction of (input - vcm) that reaches the side's output at each step, by switch-level evaluation."""
    instances = _instances(spice)
    input_net, output_net = SIDES[side]
    ladder = [words for words in instances if words[0].startswith(f"XR{side}_")]

    # resistance from vcm up the ladder to each node
    above = {"vcm": Fraction(0)}
    for words in sorted(ladder, key=lambda words: int(words[0].split("_")[1])):
        assert words[1] in above, f"{words[0]} does not continue the string from vcm"
        above[words[2]] = above[words[1]] + _unit_value(words)
    total = above[input_net]

    # the nMOS of every gate of this side, each conducting when its gate net is high
    switches = [words[1:4] for words in instances if re.fullmatch(rf"XN{side}[A-F]_\d+", words[0])]
    ratios = []
    for step in range(4):
        levels = {"s0": step & 1, "s1": step >> 1}
        levels.update({f"{signal}b": 1 - value for signal, value in list(levels.items())})
        node, seen = output_net, set()
        while node not in above:
            seen.add(node)
            nexts = {a if b == node else b for a, gate, b in switches if levels[gate] and node in (a, b)} - seen
            assert len(nexts) == 1, f"step {step}: {node} leads on to {sorted(nexts)}"
            node = nexts.pop()
        ratios.append(above[node] / total)
    return ratios


def _unlabelled(kit, component):
    """Ports with no label in the top cell that sits on drawn metal of its layer."""
    layout, cell = component.owner, component.cell
    missing = []
    for port in PORTS:
        found = False
        for metal in METALS:
            texts = [shape.text for shape in cell.shapes(layout.layer(*kit.LAYERS[f"{metal}.label"])).each()
                     if shape.is_text() and shape.text.string == port]
            metal_region = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[metal]))).merged()
            for text in texts:
                point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
                if not (kdb.Region(point) & metal_region).is_empty():
                    found = True
        if not found:
            missing.append(port)
    return missing


@pytest.mark.parametrize("kit_name", KITS)
def test_subcircuit_has_the_fixed_port_order(kit_name):
    spice = attenuator.netlist(kits.load(kit_name), _sizes(kit_name))
    header = [line for line in spice.splitlines() if line.startswith(".subckt")]
    print(header[0])
    assert header[0].split()[1:] == ["attenuator"] + PORTS


@pytest.mark.parametrize("kit_name", KITS)
def test_one_instance_a_finger_and_no_multiplier(kit_name):
    sizes = _sizes(kit_name)
    spice = attenuator.netlist(kits.load(kit_name), sizes)
    count = len(_instances(spice))
    print(f"{kit_name}: {count} instances")
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)
    assert count == 2 * 2 + 2 * (8 + 2) + 2 * 6 * 2 * sizes.gate.fingers


@pytest.mark.parametrize("kit_name", KITS)
def test_taps_give_one_half_quarter_and_eighth(kit_name):
    spice = attenuator.netlist(kits.load(kit_name), _sizes(kit_name))
    for side in SIDES:
        ratios = _ratios(spice, side)
        print(f"{kit_name} {side}: {[str(ratio) for ratio in ratios]}")
        assert ratios == [1, Fraction(1, 2), Fraction(1, 4), Fraction(1, 8)]


def test_ratio_evaluation_sees_a_miswired_tap():
    spice = attenuator.netlist(kits.load("sky130"), _sizes("sky130"))
    miswired = re.sub(r"^(XNpD_\d+) pt1 ", r"\1 pt3 ", spice, flags=re.MULTILINE)
    miswired = re.sub(r"^(XPpD_\d+) pt1 ", r"\1 pt3 ", miswired, flags=re.MULTILINE)
    ratios = _ratios(miswired, "p")
    print(f"pD on t3: {[str(ratio) for ratio in ratios]}")
    assert ratios[3] == Fraction(3, 8)


def test_ratio_evaluation_refuses_a_broken_string():
    spice = attenuator.netlist(kits.load("sky130"), _sizes("sky130"))
    broken = re.sub(r"^XRp_3 pt3 pt4 ", "XRp_3 px pt4 ", spice, flags=re.MULTILINE)
    with pytest.raises(AssertionError, match="does not continue"):
        _ratios(broken, "p")


@pytest.mark.parametrize("kit_name", KITS)
def test_layout_labels_every_port_on_metal(kit_name):
    component = _layout(kit_name)
    print(f"{kit_name}: {component.area_um2:.1f} um2")
    assert set(component.ports) == set(PORTS)
    assert _unlabelled(kits.load(kit_name), component) == []


def test_label_check_sees_a_missing_label():
    kit = kits.load("sky130")
    component = attenuator.layout(kit, _sizes("sky130"))
    layer = component.owner.layer(*kit.LAYERS["met2.label"])
    shapes = component.cell.shapes(layer)
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "vcm"]:
        shapes.erase(shape)
    assert _unlabelled(kit, component) == ["vcm"]


@pytest.mark.parametrize("kit_name, field, value, message", [
    ("sky130", "resistor", {"w_um": 1.0}, "no model"),
    ("sg13g2", "resistor", {"w_um": 0.4}, "under the kit"),
    ("sky130", "gate", {"wn_um": 1.003}, "off the kit's 5 nm grid"),
    ("sg13g2", "gate", {"wp_um": 2.0025}, "off the kit's 5 nm grid"),
    ("sky130", "inverter_n", {"fingers": 2}, "one finger"),
])
def test_bad_sizes_are_refused(kit_name, field, value, message):
    kit = kits.load(kit_name)
    sizes = _sizes(kit_name)
    sizes = dataclasses.replace(sizes, **{field: dataclasses.replace(getattr(sizes, field), **value)})
    print(f"{kit_name}: {field} {value}")
    with pytest.raises(ValueError, match=message):
        attenuator.netlist(kit, sizes)
    with pytest.raises(ValueError, match=message):
        attenuator.layout(kit, sizes)


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        kits.load("nokit")


def test_design_file_gives_the_attenuator_beside_the_comparators():
    kit_name, cells = design.load("designs/strongarm_sky130.toml")
    assert isinstance(cells["attenuator"], design.Attenuator)
    assert set(cells["strongarm"]) == set(design.STRONGARM_DEVICES)
    assert set(cells["strongarm_hand"]) == set(design.STRONGARM_DEVICES)


@pytest.mark.parametrize("table, message", [
    ("resistor = { w_um = 2.85, l_um = 0.55 }", "needs"),
    ("resistor = { w_um = 2.85 }\ngate = { wn_um = 1.0, wp_um = 1.0, l_um = 0.15, fingers = 1 }\n"
     "inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }\ninverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }",
     "resistor: needs"),
    ("resistor = { w_um = 2.85, l_um = -0.55 }\ngate = { wn_um = 1.0, wp_um = 1.0, l_um = 0.15, fingers = 1 }\n"
     "inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }\ninverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }",
     "positive"),
    ("resistor = { w_um = 2.85, l_um = 0.55 }\ngate = { wn_um = 1.0, wp_um = 1.0, l_um = 0.15, fingers = \"two\" }\n"
     "inverter_n = { w_um = 0.42, l_um = 0.15, fingers = 1 }\ninverter_p = { w_um = 0.84, l_um = 0.15, fingers = 1 }",
     "gate"),
])
def test_bad_attenuator_tables_are_refused(tmp_path, table, message):
    path = tmp_path / "design.toml"
    path.write_text(f'kit = "sky130"\n\n[attenuator]\n{table}\n')
    with pytest.raises(design.DesignError, match=message):
        design.load(path)
