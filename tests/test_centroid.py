"""Common-centroid pair and the pair offset bench."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.primitives.centroid import common_centroid_pair, reference
from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.sp"
CASES = ROOT / "tests" / "cases" / "pair"
KIT = kits.load("sky130")

# (layer, via above it) from diffusion up to Metal3
STACK = (("sd", "licon"), ("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", None))


def _pair(w_um=1.0, l_um=0.3, fingers=4, dummies=1):
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    pair = common_centroid_pair(KIT, layout, "pair", w_um, l_um, fingers, dummies)
    pair.owner = layout
    return pair


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def _trace(component):
    """Extract the nets of a drawn pair; returns the netlist extractor and its layers by name."""
    cell = component.cell
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cell.layout(), cell, []))
    layers = {name: extractor.make_layer(cell.layout().layer(*KIT.LAYERS[name]), name)
              for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")}

    # source and drain diffusion end at the gates
    layers["sd"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sd"], "sd")
    for name in ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "sd"):
        extractor.connect(layers[name])
    extractor.connect(layers["poly"], layers["licon"])
    for lower, via in STACK:
        if via:
            upper = STACK[[name for name, _ in STACK].index(lower) + 1][0]
            extractor.connect(layers[lower], layers[via])
            extractor.connect(layers[via], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def _net_area_um2(extractor, layers, port, layer):
    """Area in um2 on LAYER of the net that PORT's box lies on."""
    net = extractor.probe_net(layers[port.layer], port.box.center())
    assert net is not None, f"no net under port {port.name}"
    region = extractor.shapes_of_net(net, layers[layer], True)
    return region.merged().area() * KIT.DATABASE_UNIT ** 2


def test_subcircuit_has_one_instance_a_finger_no_multiplier_and_the_port_order():
    for fingers, dummies in ((4, 1), (8, 2)):
        pair = _pair(fingers=fingers, dummies=dummies)
        devices = _devices(pair.spice)
        header = next(line for line in pair.spice.splitlines() if line.startswith(".subckt")).split()
        print(f"{fingers} fingers, {dummies} dummies: {len(devices)} instances, ports {header[2:]}")
        assert header[2:] == ["da", "db", "ga", "gb", "s", "b"]
        assert not re.search(r"\bm\s*=", pair.spice)
        assert sum(device[1:4] == ["da", "ga", "s"] for device in devices) == fingers
        assert sum(device[1:4] == ["db", "gb", "s"] for device in devices) == fingers
        assert sum(device[1:5] == ["s", "b", "s", "b"] for device in devices) == 4 * dummies
        assert len(devices) == 2 * fingers + 4 * dummies
        assert {"da", "db", "ga", "gb", "s", "b"} <= set(pair.ports)


@pytest.mark.parametrize("fingers, dummies, message", [
    (6, 1, "multiples of 4"),
    (2, 1, "multiples of 4"),
    (0, 1, "multiples of 4"),
    (4, 0, "dummy"),
])
def test_bad_finger_and_dummy_counts_are_refused(fingers, dummies, message):
    print(f"asking for {fingers} fingers and {dummies} dummies")
    with pytest.raises(ValueError, match=message):
        _pair(fingers=fingers, dummies=dummies)


@pytest.mark.parametrize("w_um, l_um, fingers, dummies", [(1.0, 0.3, 4, 1), (1.0, 0.3, 8, 1), (0.6, 0.15, 12, 2)])
def test_drain_and_gate_nets_carry_equal_metal(w_um, l_um, fingers, dummies):
    pair = _pair(w_um, l_um, fingers, dummies)
    extractor, layers = _trace(pair)
    for a, b in (("da", "db"), ("ga", "gb")):
        for layer in ("li", "met1", "met2", "met3"):
            area_a = _net_area_um2(extractor, layers, pair.ports[a], layer)
            area_b = _net_area_um2(extractor, layers, pair.ports[b], layer)
            print(f"{fingers} fingers, {a} against {b} on {layer}: {area_a:.4f} and {area_b:.4f} um2")
            assert area_a == pytest.approx(area_b, abs=1e-9)
        assert _net_area_um2(extractor, layers, pair.ports[a], "met1") > 0
        assert _net_area_um2(extractor, layers, pair.ports[a], "met2") > 0


def test_trace_sees_a_strap_lengthened_on_one_side():
    pair = _pair()
    row = pair.geometry["rows"]["lower"]
    x, y = row.columns[2], row.strap[0]
    pair.cell.shapes(pair.cell.layout().layer(*KIT.LAYERS["met1"])).insert(
        kdb.Box(x - KIT.STRAP // 2, y - KIT.GRID, x + KIT.STRAP // 2, y))
    extractor, layers = _trace(pair)
    area_a = _net_area_um2(extractor, layers, pair.ports["da"], "met1")
    area_b = _net_area_um2(extractor, layers, pair.ports["db"], "met1")
    print(f"one drain strap 5 nm longer: da {area_a:.4f}, db {area_b:.4f} um2 of met1")
    assert area_a != pytest.approx(area_b, abs=1e-9)


def test_traced_nets_are_apart():
    pair = _pair()
    extractor, layers = _trace(pair)
    nets = {name: extractor.probe_net(layers[pair.ports[name].layer], pair.ports[name].box.center())
            for name in ("da", "db", "ga", "gb", "s")}
    names = {name: net.cluster_id for name, net in nets.items()}
    print(f"net clusters: {names}")
    assert len(set(names.values())) == len(names)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_both_devices_share_one_centroid(fingers):
    pair = _pair(fingers=fingers)
    extractor, layers = _trace(pair)
    gates = layers["poly"] & layers["diff"]
    centres = {}
    for name in ("ga", "gb"):
        port = pair.ports[name]
        net = extractor.probe_net(layers[port.layer], port.box.center())
        region = extractor.shapes_of_net(net, layers["poly"], True) & gates
        shapes = list(region.merged().each())
        area = sum(shape.area() for shape in shapes)
        x = sum(shape.area() * shape.bbox().center().x for shape in shapes) / area
        y = sum(shape.area() * shape.bbox().center().y for shape in shapes) / area
        centres[name] = (len(shapes), x, y)
    print(f"{fingers} fingers: gate count and centroid in nm {centres}")
    assert centres["ga"][0] == centres["gb"][0] == fingers
    assert centres["ga"][1:] == pytest.approx(centres["gb"][1:], abs=1e-6)

    # the kept gate centres agree with the trace
    kept = {net: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for net, points in pair.geometry["gates"].items()}
    assert kept["a"] == pytest.approx(centres["ga"][1:], abs=1e-6)
    assert kept["b"] == pytest.approx(centres["gb"][1:], abs=1e-6)


def test_rows_read_abba_over_baab():
    pair = _pair(fingers=8)
    nets = pair.geometry["nets"]
    print(f"units, lower row {nets['lower']}, upper row {nets['upper']}")
    assert "".join(nets["lower"]) == "abba"
    assert "".join(nets["upper"]) == "baab"


def test_reference_names_its_pair_cell_as_a_pair_and_rings_it():
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    top = reference(KIT, layout, "common_centroid_pair", 1.0, 0.3, 4, 1)
    children = [layout.cell(index).name for index in top.cell.each_child_cell()]
    print(f"top cell {top.cell.name} holds {children}")
    assert children == ["common_centroid_pair_core_pair"]
    tap = kdb.Region(top.cell.begin_shapes_rec(layout.layer(*KIT.LAYERS["tap"])))
    diffusion = kdb.Region(top.cell.begin_shapes_rec(layout.layer(*KIT.LAYERS["diff"])))
    holes = list(tap.merged().holes().each())
    assert len(holes) == 1 and diffusion.inside(kdb.Region(holes[0])).count() == diffusion.count()


def _offset(case, tmp_path):
    deck = ngspice.bench_deck(BENCH, "interdigitated_pair", CASES / case, None)
    output = ngspice.run(deck, tmp_path / case.removesuffix(".spice"))
    return ngspice.figure(output, "vos_mv")


@pytest.mark.parametrize("case, planted_mv", [("planted_plus.spice", 3.21), ("planted_minus.spice", -1.87)])
def test_bench_finds_a_planted_offset(case, planted_mv, tmp_path):
    measured = _offset(case, tmp_path)
    print(f"{case}: planted {planted_mv} mV, bench reads {measured} mV")
    assert measured == pytest.approx(planted_mv, abs=1e-3)


def test_offset_outside_the_sweep_gives_no_figure(tmp_path):
    far = tmp_path / "planted_far.spice"
    far.write_text((CASES / "planted_plus.spice").read_text().replace("3.21m", "150m"))
    print("offset planted at 150 mV, outside the +-100 mV sweep")
    deck = ngspice.bench_deck(BENCH, "interdigitated_pair", far, None)
    output = ngspice.run(deck, tmp_path / "far")
    with pytest.raises(SimulationError, match="printed no vos_mv"):
        ngspice.figure(output, "vos_mv")


@pytest.mark.parametrize("output", ["vos_mv = failed\n", "vos_mv =\n", "vos_mv = 1.2 mV at 3\n", ""])
def test_garbled_or_missing_output_fails(output):
    print(f"parsing {output!r}")
    with pytest.raises(SimulationError):
        ngspice.figure(output, "vos_mv")
