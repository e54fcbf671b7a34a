"""Design files and the build."""

import re

import pytest

from surpa import design, kit as kits
from surpa.blocks import strongarm
from surpa.build import build

CASES = "tests/cases/designs"


def test_project_design_loads():
    kit_name, cells = design.load("designs/strongarm_sky130.toml")
    assert kit_name == "sky130"
    assert set(cells["strongarm"]) == set(design.STRONGARM_DEVICES)


@pytest.mark.parametrize("case, message", [
    ("odd_input_fingers.toml", "even finger count"),
    ("missing_reset.toml", "missing"),
    ("garbled.toml", "Expected"),
    ("no_kit.toml", "no kit"),
    ("negative_width.toml", "positive"),
])
def test_bad_design_files_are_refused(case, message):
    print(f"loading {case}")
    with pytest.raises(design.DesignError, match=message):
        design.load(f"{CASES}/{case}")


def test_missing_design_file_is_refused():
    with pytest.raises(design.DesignError):
        design.load(f"{CASES}/does_not_exist.toml")


def test_netlist_carries_every_finger_and_no_multiplier():
    kit = kits.load("sky130")
    _, cells = design.load("designs/strongarm_sky130.toml")
    devices = cells["strongarm"]
    text = strongarm.netlist(kit, devices)
    assert not re.search(r"\bm\s*=", text)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    expected = (devices["tail"].fingers + 2 * devices["input"].fingers + 2 * devices["input"].dummies
                + 2 * devices["latch_n"].fingers + 2 * devices["latch_p"].fingers + 4 * devices["reset"].fingers
                + 2 * devices["inverter_n"].fingers + 2 * devices["inverter_p"].fingers)
    assert count == expected
    assert text.splitlines()[2] == ".subckt strongarm inp inn clk outp outn vdd vss"


def test_build_writes_both_views(tmp_path):
    build("sky130", tmp_path)
    assert (tmp_path / "spice" / "strongarm.spice").stat().st_size > 0
    assert (tmp_path / "gds" / "strongarm.gds").stat().st_size > 0


def test_layout_is_a_mirror_image_outside_the_crossovers(tmp_path):
    import klayout.db as kdb
    build("sky130", tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "strongarm.gds"))
    top = layout.top_cell()
    # diffusion, poly and contacts carry the devices, which must mirror exactly
    for spec in ((65, 20), (66, 20), (66, 44)):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))
        region.merge()
        assert (region ^ region.transformed(kdb.Trans(kdb.Trans.M90))).is_empty(), spec
