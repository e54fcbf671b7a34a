"""RC offset check: trip points of a layout and its mirror image."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa.measure import rc_offset
from surpa.measure.rc_offset import RcOffsetError, Result, judge, trip_point
from surpa.mirror import flat_copy

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "trip"


def bisection_output(vos_mv=None, bracket=1, undecided=0, unread=0):
    lines = [f"steps = 1.700000e+01", f"bracket = {bracket:e}", f"undecided = {undecided:e}", f"unread = {unread:e}"]
    if vos_mv is not None:
        lines.append(f"vos_mv = {vos_mv}")
    return "\n".join(lines) + "\n"


# reading one bisection

def test_trip_point_is_read():
    assert trip_point(bisection_output("2.792358e-01")) == pytest.approx(0.2792358)


@pytest.mark.parametrize("output, message", [
    (bisection_output(None), "no vos_mv"),
    (bisection_output("nan-ish"), "no number"),
    (bisection_output("1.0", bracket=0), "never bracketed"),
    (bisection_output("1.0", undecided=1), "undecided"),
    (bisection_output("1.0", unread=1), "no output level"),
    ("", "did not finish"),
    ("bracket = 1\n", "did not finish"),
])
def test_unreadable_or_failed_bisection_fails(output, message):
    print(f"expecting '{message}'")
    with pytest.raises(RcOffsetError, match=message):
        trip_point(output)


# half sum and half difference

def test_unequal_trip_points_in_both_orders():
    first = Result(0.8, 2.6, -2.5)
    second = Result(0.8, -2.5, 2.6)
    assert first.offset_mv == pytest.approx(0.05) and second.offset_mv == pytest.approx(0.05)
    assert first.handedness_mv == pytest.approx(2.55) and second.handedness_mv == pytest.approx(-2.55)
    lines, passed = judge([first, second])
    print("\n".join(lines))
    assert passed


@pytest.mark.parametrize("layout_mv, mirror_mv, passes", [
    (2.8, -2.2, True),          # +0.300
    (2.8, -2.198, False),       # +0.301
    (-2.2, 2.8, True),          # +0.300, other order
    (-2.198, 2.8, False),
    (-2.8, 2.2, True),          # -0.300
    (-2.8, 2.198, False),       # -0.301
    (2.198, -2.8, False),       # -0.301, other order
])
def test_offset_limit(layout_mv, mirror_mv, passes):
    lines, passed = judge([Result(0.5, layout_mv, mirror_mv)])
    print(lines[0])
    assert passed is passes


def test_one_offset_outside_fails_the_whole_check():
    lines, passed = judge([Result(0.5, 0.1, 0.1), Result(0.8, 0.4, 0.3)])
    print("\n".join(lines))
    assert not passed
    lines, passed = judge([Result(0.5, 0.4, 0.3), Result(0.8, 0.1, 0.1)])
    assert not passed


def test_no_results_fail():
    with pytest.raises(RcOffsetError, match="no trip points"):
        judge([])


# the bisection deck on ideal comparators

def measure_cells(tmp_path, layout, mirror):
    return rc_offset.measure(CASES / layout, CASES / mirror, tmp_path, kit_name=None, fractions=(0.5,))


def test_bisection_finds_a_known_trip_point(tmp_path):
    results = measure_cells(tmp_path, "offset_half_mv.spice", "offset_half_mv.spice")
    print(f"trip points {results[0].layout_mv} and {results[0].mirror_mv} mV, against 0.5 mV")
    assert results[0].layout_mv == pytest.approx(0.5, abs=0.01)
    lines, passed = judge(results)
    assert not passed


def test_bisection_that_never_brackets_fails(tmp_path):
    with pytest.raises(RcOffsetError, match="never bracketed"):
        measure_cells(tmp_path, "offset_minus_200mv.spice", "offset_half_mv.spice")


def test_undecided_outputs_fail(tmp_path):
    with pytest.raises(RcOffsetError, match="undecided"):
        measure_cells(tmp_path, "offset_half_mv.spice", "undecided.spice")


def test_output_that_stops_mid_bisection_fails(tmp_path):
    with pytest.raises(RcOffsetError, match="no output level"):
        measure_cells(tmp_path, "stops_near_zero.spice", "offset_half_mv.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RcOffsetError, match="does not exist"):
        measure_cells(tmp_path, "offset_half_mv.spice", "absent.spice")


def test_netlist_with_two_cells_fails(tmp_path):
    with pytest.raises(RcOffsetError, match="2 subcircuits"):
        measure_cells(tmp_path, "two_cells.spice", "offset_half_mv.spice")


def test_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "surpa.measure.rc_offset", str(tmp_path / "absent.spice"),
                             str(CASES / "offset_half_mv.spice"), "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


# the decks on each kit

@pytest.mark.parametrize("kit_name, supply, loads", [("sky130", "1.8", ".lib "), ("sg13g2", "1.2", "pre_osdi ")],
                         ids=["sky130", "sg13g2"])
def test_runs_take_the_kit_supply_and_the_fine_resolution(monkeypatch, tmp_path, kit_name, supply, loads):
    monkeypatch.chdir(ROOT)
    decks = {}

    def bisect(jobs, workers=None):
        decks.update(jobs)
        return {key: bisection_output("0.25") for key in jobs}

    monkeypatch.setattr(rc_offset.ngspice, "run_all", bisect)
    results = rc_offset.measure(CASES / "offset_half_mv.spice", CASES / "offset_half_mv.spice", tmp_path, kit_name)
    print(f"{kit_name}: {sorted(decks)}")
    assert sorted(decks) == [("layout", 0.5), ("layout", 0.8), ("mirror", 0.5), ("mirror", 0.8)]
    assert [result.offset_mv for result in results] == [0.25, 0.25]
    for (image, fraction), (deck, folder) in decks.items():
        lines = deck.splitlines()
        assert f".param vdd={supply} vicm_frac={fraction}" in lines
        assert ".param span=0.15 resolution=1e-05" in lines
        assert loads in deck
        assert folder == tmp_path / f"{image}_vicm_{fraction:g}"


def test_unknown_kit_is_refused(tmp_path):
    print("asking for the made-up kit nokit")
    result = subprocess.run([sys.executable, "-m", "surpa.measure.rc_offset", str(CASES / "offset_half_mv.spice"),
                             str(CASES / "offset_half_mv.spice"), "--work", str(tmp_path / "work"), "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "nokit" in result.stderr
    assert not (tmp_path / "work").exists()


# the mirror image

def test_mirrored_cell_keeps_labels_on_their_shapes():
    layout = kdb.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("child")
    metal, label = layout.layer(68, 20), layout.layer(68, 5)
    child.shapes(metal).insert(kdb.Box(1000, 0, 3000, 500))
    child.shapes(label).insert(kdb.Text("inp", kdb.Trans(2000, 250)))
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(500, 100)))
    top.shapes(metal).insert(kdb.Box(-400, 0, -200, 200))

    mirrored = flat_copy(top, "top_mirror", mirror=True)
    cell = mirrored.cell("top_mirror")
    print(f"cells in the copy: {[each.name for each in mirrored.each_cell()]}")
    assert [each.name for each in mirrored.each_cell()] == ["top_mirror"]

    boxes = sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                   for shape in cell.shapes(mirrored.layer(68, 20)).each())
    assert boxes == [(-3500, 100, -1500, 600), (200, 0, 400, 200)]
    texts = [shape.text for shape in cell.shapes(mirrored.layer(68, 5)).each()]
    assert [text.string for text in texts] == ["inp"]
    position = texts[0].trans.disp
    print(f"label inp at {position}")
    assert (position.x, position.y) == (-2500, 350)
    assert kdb.Box(-3500, 100, -1500, 600).contains(position)


def test_flat_copy_without_mirror_keeps_places():
    layout = kdb.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(kdb.Box(100, 0, 300, 50))
    copy = flat_copy(top, "top_rc")
    boxes = [shape.box for shape in copy.cell("top_rc").shapes(copy.layer(68, 20)).each()]
    assert boxes == [kdb.Box(100, 0, 300, 50)]
