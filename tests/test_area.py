"""Tests of the bounding-box area cross-check."""

import json
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

REPO = Path(__file__).resolve().parents[1]

# Put the repository on the path, because surpa is not installed in the venv
sys.path.insert(0, str(REPO))

from surpa.checks import area  # noqa: E402

MET1 = (68, 20)
MET1_LABEL = (68, 5)


def write_layout(path, boxes_um=(), texts_um=()):
    """Write a one-cell GDS named top with the given boxes and texts in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    shapes = layout.layer(*MET1)
    labels = layout.layer(*MET1_LABEL)
    for left, bottom, right, top_edge in boxes_um:
        top.shapes(shapes).insert(kdb.DBox(left, bottom, right, top_edge))
    for text, x, y in texts_um:
        top.shapes(labels).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def write_report(path, figures):
    path.write_text(json.dumps(figures))
    return path


@pytest.fixture
def box_100um2(tmp_path):
    return write_layout(tmp_path / "box.gds", boxes_um=[(0, 0, 12.5, 8)], texts_um=[("vdd", 1, 1)])


def test_box_of_known_size(box_100um2, capsys):
    print("box 12.5 um x 8 um")
    areas, spread_um2, passed = area.check(box_100um2, "top")
    print(areas)
    assert areas["gdstk"] == pytest.approx(100.0, abs=1e-9)
    assert areas["klayout"] == pytest.approx(100.0, abs=1e-9)
    assert passed
    assert area.main([str(box_100um2), "top"]) == 0
    assert "100.0000 um2" in capsys.readouterr().out


def test_two_boxes_and_far_label(tmp_path):
    print("boxes spanning 30 um x 20 um, label at (500, 500)")
    gds = write_layout(
        tmp_path / "two.gds",
        boxes_um=[(0, 0, 10, 5), (20, 10, 30, 20)],
        texts_um=[("far", 500, 500)],
    )
    areas, _, passed = area.check(gds, "top")
    print(areas)
    assert areas["gdstk"] == pytest.approx(600.0, abs=1e-9)
    assert areas["klayout"] == pytest.approx(600.0, abs=1e-9)
    assert passed


def test_labels_in_hierarchy_left_out(tmp_path):
    print("text far out in an arrayed, rotated child cell and in the top cell")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    shapes = layout.layer(*MET1)
    labels = layout.layer(*MET1_LABEL)
    child.shapes(shapes).insert(kdb.DBox(0, 0, 2, 1))
    child.shapes(labels).insert(kdb.DText("p", 40, 0))
    child.shapes(shapes).insert(kdb.DPath([kdb.DPoint(0, 3), kdb.DPoint(2, 3)], 0.5, 0.25, 0.25))
    array = kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DTrans.R90, 10, 0),
                               kdb.DVector(0, 5), kdb.DVector(6, 0), 2, 3)
    top.insert(array)
    top.shapes(labels).insert(kdb.DText("q", -300, 0))
    gds = tmp_path / "hier.gds"
    layout.write(str(gds))

    # Show that both libraries' own boxes count texts
    naive_klayout = layout.cell("top").dbbox()
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds), unit=1e-6).cells}
    naive_gdstk = cells["top"].bounding_box()
    naive_klayout_um2 = naive_klayout.width() * naive_klayout.height()
    (left, bottom), (right, top_edge) = naive_gdstk
    naive_gdstk_um2 = (right - left) * (top_edge - bottom)
    print(f"own boxes: klayout {naive_klayout_um2:.4f} um2, gdstk {naive_gdstk_um2:.4f} um2")

    # Shapes span x 6.75 to 22 um and y -0.25 to 7.25 um
    areas, _, passed = area.check(gds, "top")
    print(areas)
    assert passed
    assert areas["klayout"] == pytest.approx(15.25 * 7.5, abs=1e-9)
    assert areas["gdstk"] == pytest.approx(areas["klayout"], abs=1e-6)
    assert naive_klayout_um2 > areas["klayout"] + 1000
    assert naive_gdstk_um2 > areas["gdstk"] + 1000


@pytest.mark.parametrize("style", ["mapping", "list"])
@pytest.mark.parametrize("report_um2, expected", [(100.011, 1), (100.009, 0), (99.989, 1), (99.991, 0)])
def test_report_figure_at_tolerance(box_100um2, tmp_path, capsys, style, report_um2, expected):
    print(f"report {report_um2} um2 as a {style}, tolerance 0.01 um2")
    if style == "mapping":
        figures = {"figures": {"top.area_um2": report_um2, "strongarm.area_um2": 100.0}}
    else:
        figures = {"figures": [{"name": "strongarm.area_um2", "value": 100.0},
                               {"name": "top.area_um2", "value": report_um2}]}
    report = write_report(tmp_path / "report.json", figures)
    assert area.main([str(box_100um2), "top", "--report", str(report), "--tolerance-um2", "0.01"]) == expected
    assert f"{report_um2:.4f} um2" in capsys.readouterr().out


def test_report_as_top_level_list(box_100um2, tmp_path):
    report = write_report(tmp_path / "report.json", [{"name": "top.area_um2", "value": 100.0}])
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 0


def test_zero_tolerance_exact_agreement(box_100um2):
    print("a zero tolerance still passes exact agreement")
    assert area.main([str(box_100um2), "top", "--tolerance-um2", "0"]) == 0


@pytest.mark.parametrize("reader", ["gdstk_area_um2", "klayout_area_um2"])
@pytest.mark.parametrize("offset_um2, expected", [(0.011, 1), (-0.011, 1), (0.009, 0), (-0.009, 0)])
def test_readers_disagree(box_100um2, monkeypatch, reader, offset_um2, expected):
    print(f"{reader} moved by {offset_um2} um2")
    measured = getattr(area, reader)(box_100um2, "top")
    monkeypatch.setattr(area, reader, lambda gds, cell_name: measured + offset_um2)
    assert area.main([str(box_100um2), "top"]) == expected


def test_missing_gds(tmp_path, capsys):
    assert area.main([str(tmp_path / "none.gds"), "top"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    assert area.main([str(gds), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_truncated_gds(box_100um2, tmp_path, capsys):
    data = box_100um2.read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(data[: len(data) // 2])
    assert area.main([str(gds), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_cell(box_100um2, capsys):
    assert area.main([str(box_100um2), "strongarm"]) == 1
    assert "no cell strongarm" in capsys.readouterr().err


def test_layout_with_labels_only(tmp_path, capsys):
    gds = write_layout(tmp_path / "labels.gds", texts_um=[("vdd", 0, 0), ("vss", 10, 10)])
    assert area.main([str(gds), "top"]) == 1
    assert "holds no shapes" in capsys.readouterr().err


def test_report_without_figure(box_100um2, tmp_path, capsys):
    report = write_report(tmp_path / "report.json", {"figures": {"strongarm.area_um2": 100.0}})
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 1
    assert "no figure top.area_um2" in capsys.readouterr().err

    report = write_report(tmp_path / "report.json", {"figures": [{"name": "strongarm.area_um2", "value": 100.0}]})
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 1


def test_report_without_figures_key(box_100um2, tmp_path, capsys):
    report = write_report(tmp_path / "report.json", {"rows": [], "commit": "abc"})
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "top-level keys: commit, rows" in error


@pytest.mark.parametrize("value", ["100.0", None, True, float("nan")])
def test_report_figure_not_a_number(box_100um2, tmp_path, value):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"top.area_um2": value}}))
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 1


def test_missing_and_garbled_report(box_100um2, tmp_path):
    assert area.main([str(box_100um2), "top", "--report", str(tmp_path / "none.json")]) == 1
    report = tmp_path / "report.json"
    report.write_text("{figures: ")
    assert area.main([str(box_100um2), "top", "--report", str(report)]) == 1


def test_command_line(box_100um2, tmp_path):
    print("python -m surpa.checks.area on the 100 um2 box")
    command = [sys.executable, "-m", "surpa.checks.area", str(box_100um2), "top"]
    passed = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(passed.stdout)
    assert passed.returncode == 0
    assert "gdstk" in passed.stdout and "klayout" in passed.stdout

    report = write_report(tmp_path / "report.json", {"figures": {"top.area_um2": 101.0}})
    failed = subprocess.run(command + ["--report", str(report)], cwd=REPO, capture_output=True, text=True)
    print(failed.stdout)
    assert failed.returncode == 1
    assert "FAIL" in failed.stdout
