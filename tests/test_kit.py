"""Kit loading, rule table and MOS drawing."""

import klayout.db as kdb
import pytest

from surpa import kit as kits


def test_unknown_kit_is_refused():
    print("loading the made-up kit nokit")
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_sky130_loads_with_its_models():
    kit = kits.load("sky130")
    assert kit.NFET == "sky130_fd_pr__nfet_01v8"
    assert kit.PFET == "sky130_fd_pr__pfet_01v8"


def test_rule_values_sit_on_the_grid():
    kit = kits.load("sky130")
    for name, value in kit.RULES.items():
        if "area" in name or name in ("li.6", "m1.6", "m2.6", "m3.6", "nsd.10b"):
            continue
        assert kit.rule(name) % kit.GRID == 0, name


def test_off_grid_rectangle_is_refused():
    kit = kits.load("sky130")
    layout = kdb.Layout()
    drawing = kit.Drawing(layout.create_cell("off_grid"))
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        drawing.rect("met1", 0, 0, 142, 500)


def test_mos_row_refuses_widths_under_the_rule():
    kit = kits.load("sky130")
    layout = kdb.Layout()
    drawing = kit.Drawing(layout.create_cell("narrow"))
    print("drawing a 0.41 um finger, just under difftap.2")
    with pytest.raises(ValueError, match="under the kit"):
        kit.mos_row(drawing, "n", 0.41, 0.15, 2, 0, 0)
    with pytest.raises(ValueError, match="under the kit"):
        kit.mos_row(drawing, "n", 0.42, 0.145, 2, 0, 0)


def test_mos_row_columns_follow_the_pitch():
    kit = kits.load("sky130")
    layout = kdb.Layout()
    drawing = kit.Drawing(layout.create_cell("row"))
    row = kit.mos_row(drawing, "n", 1.0, 0.15, 4, 0, 0)
    pitch = 150 + 2 * kit.rule("licon.11") + kit.CONTACT
    assert [b - a for a, b in zip(row.columns, row.columns[1:])] == [pitch] * 4
    assert row.x1 - row.x0 == kit.row_width(0.15, 4)
    # every gate sits half a pitch from its left column
    assert all(gate - column == pitch // 2 for gate, column in zip(row.gates, row.columns))


def test_contacts_fill_a_column():
    kit = kits.load("sky130")
    assert len(kit.column_contacts(420)) == 1
    assert len(kit.column_contacts(1000)) == 3
    for width in (420, 550, 840, 1000, 1500):
        contacts = kit.column_contacts(width)
        assert contacts[0] - kit.CONTACT // 2 >= kit.rule("licon.5a")
        assert width - contacts[-1] - kit.CONTACT // 2 >= kit.rule("licon.5a")
