"""Tests of the SG13G2 latch-up and wide-metal spacing check."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.checks import ihp_rules

REPO = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")
STEP = 0.005

# wide-metal rules of the SG13G2 Layout Rules: (role, line width, space, parallel run, neighbour width) in um
WIDE = {
    "M1.e": ("li", 0.30, 0.22, 1.0, 0.2),
    "M1.f": ("li", 10.0, 0.60, 10.0, 1.0),
    "M2.e": ("met1", 0.39, 0.24, 1.0, 0.2),
    "M2.f": ("met1", 10.0, 0.60, 10.0, 1.0),
    "M3.e": ("met2", 0.39, 0.24, 1.0, 0.2),
    "M3.f": ("met2", 10.0, 0.60, 10.0, 1.0),
    "M4.e": ("met3", 0.39, 0.24, 1.0, 0.2),
    "M4.f": ("met3", 10.0, 0.60, 10.0, 1.0),
    "M5.e": ("met4", 0.39, 0.24, 1.0, 0.2),
    "M5.f": ("met4", 10.0, 0.60, 10.0, 1.0),
    "TM2.bR": ("topmetal2", 5.0, 5.0, 50.0, 2.0),
}
# the wide line and the neighbour as drawn, turned so that the wide line is on each side
SIDES = {
    "wide below": kdb.DTrans.R0,
    "wide above": kdb.DTrans.M0,
    "wide left": kdb.DTrans.R270,
    "wide right": kdb.DTrans.R90,
}
TIE = (0, 0, 1, 1)


class Drawing:
    """A top cell named top, drawn in um on the kit's layers."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, role, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layout.layer(*KIT.LAYERS[role])).insert(kdb.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        """A substrate tie, Activ under pSD."""
        self.box("diff", left, bottom, right, top)
        self.box("psdm", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def verdict(gds, rule):
    """The verdict on RULE of the check on cell top of GDS."""
    found = {item.rule: item for item in ihp_rules.check(gds, "top")}
    print(f"{'pass' if found[rule].passed else 'FAIL'} {rule}: {found[rule].message}")
    return found[rule]


def run(gds, cell="top"):
    """Run the check's command line and return its exit code and printed text."""
    print(f"check {Path(gds).name} {cell}")
    result = subprocess.run([sys.executable, "-m", "surpa.checks.ihp_rules", str(gds), cell],
                            capture_output=True, text=True, cwd=REPO)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def wide_pair(path, rule, width=None, space=None, run_length=None, side="wide below"):
    """A wide line and a narrow neighbour beside it; the values left out are just past the rule's limits."""
    role, width_limit, space_limit, run_limit, neighbour = WIDE[rule]
    width = width_limit + STEP if width is None else width
    space = space_limit - STEP if space is None else space
    run_length = run_limit + STEP if run_length is None else run_length
    drawing = Drawing()
    drawing.box(role, 0, 0, run_length + 2 * width_limit + 2, width)
    drawing.box(role, width_limit + 1, width + space, width_limit + 1 + run_length, width + space + neighbour)
    drawing.top.transform(kdb.DTrans(SIDES[side]))
    print(f"{rule}: line {width:g} um wide, neighbour {space:g} um away over {run_length:g} um, {side}")
    return drawing.write(path)


def test_rule_values_follow_the_layout_rules():
    for rule in ihp_rules.WIDE_RULES:
        print(f"{rule.name} on {rule.layer}: wider than {rule.width} um, space {rule.space} um, run above {rule.run} um")
        role, width, space, run_limit, _ = WIDE[rule.name]
        assert (rule.role, rule.width, rule.space, rule.run) == (role, width, space, run_limit)
    assert sorted(rule.name for rule in ihp_rules.WIDE_RULES) == sorted(WIDE)
    assert ihp_rules.LU_B_DISTANCE == 20.0


def test_kit_maps_the_checked_layers():
    expected = {"li": (8, 0), "met1": (10, 0), "met2": (30, 0), "met3": (50, 0), "met4": (67, 0),
                "topmetal2": (134, 0), "diff": (1, 0), "nwell": (31, 0), "psdm": (14, 0),
                "nsd.block": (7, 21), "pwell.block": (46, 21), "ind": (27, 0)}
    for role, spec in expected.items():
        print(f"{role}: {KIT.LAYERS[role]}")
        assert KIT.LAYERS[role] == spec


# wide-metal spacing: each limit 5 nm either side, and at the limit itself

@pytest.mark.parametrize("rule", WIDE)
def test_every_limit_just_past_fails(tmp_path, rule):
    assert not verdict(wide_pair(tmp_path / "past.gds", rule), rule).passed


@pytest.mark.parametrize("rule", WIDE)
@pytest.mark.parametrize("delta", [-STEP, 0])
def test_line_not_wider_than_the_limit_passes(tmp_path, rule, delta):
    gds = wide_pair(tmp_path / "narrow.gds", rule, width=WIDE[rule][1] + delta)
    assert verdict(gds, rule).passed


@pytest.mark.parametrize("rule", WIDE)
@pytest.mark.parametrize("delta", [-STEP, 0])
def test_run_not_above_the_limit_passes(tmp_path, rule, delta):
    gds = wide_pair(tmp_path / "short.gds", rule, run_length=WIDE[rule][3] + delta)
    assert verdict(gds, rule).passed


@pytest.mark.parametrize("rule", WIDE)
@pytest.mark.parametrize("delta", [STEP, 0])
def test_space_at_or_past_the_limit_passes(tmp_path, rule, delta):
    gds = wide_pair(tmp_path / "apart.gds", rule, space=WIDE[rule][2] + delta)
    assert verdict(gds, rule).passed


@pytest.mark.parametrize("rule", WIDE)
@pytest.mark.parametrize("side", SIDES)
def test_wide_line_on_either_side(tmp_path, rule, side):
    assert not verdict(wide_pair(tmp_path / "close.gds", rule, side=side), rule).passed
    gds = wide_pair(tmp_path / "apart.gds", rule, space=WIDE[rule][2] + STEP, side=side)
    assert verdict(gds, rule).passed


@pytest.mark.parametrize("rule", ["M1.e", "M2.e"])
def test_stepped_neighbour_fails(tmp_path, rule):
    # two steps of 0.9 um, each closer than the space, make one run of 1.8 um; the kit's deck
    # measures each polygon edge alone and passes this
    role, width, space, _, neighbour = WIDE[rule]
    drawing = Drawing()
    drawing.box(role, 0, 0, 5, 0.5)
    drawing.box(role, 1, 0.5 + space - STEP, 1.9, 0.5 + space + neighbour)
    drawing.box(role, 1.9, 0.5 + space - 2 * STEP, 2.8, 0.5 + space + neighbour)
    gds = drawing.write(tmp_path / "stepped.gds")
    assert not verdict(gds, rule).passed


@pytest.mark.parametrize("rule", ["M1.e", "M2.e"])
def test_two_short_neighbours_apart_pass(tmp_path, rule):
    role, width, space, _, neighbour = WIDE[rule]
    drawing = Drawing()
    drawing.box(role, 0, 0, 5, 0.5)
    drawing.box(role, 1, 0.5 + space - STEP, 1.9, 0.5 + space + neighbour)
    drawing.box(role, 2.2, 0.5 + space - STEP, 3.1, 0.5 + space + neighbour)
    gds = drawing.write(tmp_path / "pieces.gds")
    assert verdict(gds, rule).passed


@pytest.mark.parametrize("delta", [-STEP, STEP])
def test_run_counts_only_beside_the_wide_part(tmp_path, delta):
    # a line 0.2 um wide widens to 0.5 um over 1 um +- 5 nm, flush on the side of a long neighbour
    drawing = Drawing()
    drawing.box("met1", 0, 0.3, 6, 0.5)
    drawing.box("met1", 2, 0, 3 + delta, 0.5)
    drawing.box("met1", 0, 0.735, 6, 0.935)
    print(f"wide part {1 + delta:g} um long beside a neighbour 6 um long")
    assert verdict(drawing.write(tmp_path / "section.gds"), "M2.e").passed == (delta < 0)


def test_two_wide_lines_count_once(tmp_path):
    # the kit's deck passes two wide lines side by side
    drawing = Drawing()
    drawing.box("li", 0, 0, 5, 0.5)
    drawing.box("li", 0, 0.715, 5, 1.215)
    result = verdict(drawing.write(tmp_path / "both.gds"), "M1.e")
    assert not result.passed
    assert result.message.startswith("1 violation ")
    assert "(2.500, 0.607)" in result.message


def test_notch_of_one_shape_fails(tmp_path):
    drawing = Drawing()
    drawing.box("met1", 0, 0, 5, 0.5)
    drawing.box("met1", 4.8, 0, 5, 0.935)
    drawing.box("met1", 0, 0.735, 5, 0.935)
    assert not verdict(drawing.write(tmp_path / "notch.gds"), "M2.e").passed


def test_lines_drawn_in_pieces_are_merged(tmp_path):
    # two abutting 0.2 um strips make one line 0.4 um wide
    drawing = Drawing()
    drawing.box("met2", 0, 0, 5, 0.2)
    drawing.box("met2", 0, 0.2, 5, 0.4)
    drawing.box("met2", 1, 0.635, 2.005, 0.835)
    assert not verdict(drawing.write(tmp_path / "pieces.gds"), "M3.e").passed


def test_wide_line_in_a_placed_cell(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("strap")
    drawing.box("met3", 0, 0, 5, 0.4, cell=child)
    drawing.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DTrans.R90, 10, 0)))
    drawing.box("met3", 10.235, 1, 10.435, 2.005)
    assert not verdict(drawing.write(tmp_path / "placed.gds"), "M4.e").passed


def test_top_metal_in_an_inductor_is_exempt(tmp_path):
    gds = wide_pair(tmp_path / "ind.gds", "TM2.bR")
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*KIT.LAYERS["ind"])).insert(kdb.DBox(-10, -10, 80, 20))
    layout.write(str(gds))
    print("IND over both lines")
    assert verdict(gds, "TM2.bR").passed


# LU.b

@pytest.mark.parametrize("delta", [-STEP, 0, STEP])
def test_strip_end_at_the_latch_up_distance(tmp_path, delta):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 5, 0, 21 + delta, 1)
    print(f"N+ strip ends {20 + delta:g} um from the tie")
    assert verdict(drawing.write(tmp_path / "strip.gds"), "LU.b").passed == (delta <= 0)


@pytest.mark.parametrize("side", ["left", "right", "above", "below"])
def test_strip_starting_near_a_tie_and_running_past_fails(tmp_path, side):
    # the kit's deck passes this strip, because part of it comes within 20 um of the tie
    drawing = Drawing()
    drawing.tie(*TIE)
    strip = {"right": (10, 0, 40, 1), "left": (-39, 0, -9, 1), "above": (0, 10, 1, 40), "below": (0, -39, 1, -9)}[side]
    drawing.box("diff", *strip)
    print(f"N+ strip {strip} um, {side} {'the tie' if side in ('above', 'below') else 'of the tie'}")
    result = verdict(drawing.write(tmp_path / "past.gds"), "LU.b")
    assert not result.passed
    assert "1 part " in result.message


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_two_strips_the_far_one_on_either_side(tmp_path, far_side):
    drawing = Drawing()
    drawing.tie(*TIE)
    near, far = (5, 0, 15, 1), (5, 0, 25, 1)
    for side, (left, bottom, right, top) in (("right", near if far_side == "left" else far),
                                             ("left", far if far_side == "left" else near)):
        if side == "left":
            left, right = 1 - right, 1 - left
        drawing.box("diff", left, bottom, right, top)
    print(f"strips on both sides of the tie, the one on the {far_side} running past 20 um")
    assert not verdict(drawing.write(tmp_path / "both.gds"), "LU.b").passed


def test_strip_wholly_within_passes(tmp_path):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 3, -5, 15, 6)
    assert verdict(drawing.write(tmp_path / "within.gds"), "LU.b").passed


@pytest.mark.parametrize("offset, passes", [(14.14, True), (14.15, False)])
def test_distance_is_measured_across_a_corner(tmp_path, offset, passes):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", offset, offset, 1 + offset, 1 + offset)
    print(f"N+ square whose far corner is {offset * 2 ** 0.5:.3f} um from the tie's corner")
    assert verdict(drawing.write(tmp_path / "corner.gds"), "LU.b").passed == passes


def test_nplus_in_nwell_is_not_counted(tmp_path):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 10, 0, 60, 1)
    drawing.box("nwell", 9, -1, 61, 2)
    assert verdict(drawing.write(tmp_path / "nwell.gds"), "LU.b").passed


@pytest.mark.parametrize("block", ["nsd.block", "pwell.block"])
def test_blocked_activ_is_not_counted(tmp_path, block):
    # under nSD:block Activ is no N+Activ, and under PWell:block there is no PWell
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 10, 0, 60, 1)
    drawing.box(block, 9, -1, 61, 2)
    assert verdict(drawing.write(tmp_path / "blocked.gds"), "LU.b").passed


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.box("nwell", -1, -1, 2, 2)
    drawing.box("diff", 5, 0, 10, 1)
    result = verdict(drawing.write(tmp_path / "pmos.gds"), "LU.b")
    assert not result.passed
    assert "(0 ties)" in result.message


def test_p_plus_is_no_nplus(tmp_path):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.tie(30, 0, 40, 1)
    drawing.tie(100, 0, 110, 1)
    assert verdict(drawing.write(tmp_path / "ptaps.gds"), "LU.b").passed


# command line

def test_command_line_prints_every_rule(tmp_path):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 10, 0, 40, 1)
    drawing.box("li", 0, 10, 5, 10.5)
    drawing.box("li", 1, 10.715, 2.005, 10.915)
    code, out, _ = run(drawing.write(tmp_path / "two.gds"))
    lines = out.splitlines()
    assert code == 1
    assert len(lines) == len(WIDE) + 2
    assert lines[0].startswith("FAIL  LU.b") and "(30.500, 0.500)" in lines[0]
    assert lines[1].startswith("FAIL  M1.e") and "(1.502, 10.607)" in lines[1]
    assert "pass  M2.e    no Metal2" in out
    assert "pass  TM2.bR  no TopMetal2" in out
    assert lines[-1] == "top: 12 rules, 10 pass, 2 fail"


def test_command_line_passes_a_clean_layout(tmp_path):
    drawing = Drawing()
    drawing.tie(*TIE)
    drawing.box("diff", 10, 0, 20, 1)
    drawing.box("met1", 0, 10, 5, 10.5)
    drawing.box("met1", 1, 10.74, 4, 10.94)
    code, out, _ = run(drawing.write(tmp_path / "clean.gds"))
    assert code == 0
    assert out.splitlines()[-1] == "top: 12 rules, 12 pass, 0 fail"


def test_layout_without_the_layers_passes_each_rule_with_a_line(tmp_path):
    drawing = Drawing()
    drawing.box("met2", 0, 0, 1, 0.2)
    code, out, _ = run(drawing.write(tmp_path / "bare.gds"))
    assert code == 0
    assert "pass  LU.b    no Activ" in out
    assert "pass  M1.e    no Metal1" in out
    assert "pass  M3.e    no Metal3 line wider than 0.39 um" in out


def test_missing_file_fails(tmp_path):
    code, _, err = run(tmp_path / "absent.gds")
    assert code != 0
    assert "does not exist" in err


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file" * 8)
    code, _, err = run(garbled)
    assert code != 0
    assert "cannot read" in err


def test_missing_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.box("li", 0, 0, 1, 1)
    code, _, err = run(drawing.write(tmp_path / "cell.gds"), "nocell")
    assert code != 0
    assert "no cell nocell" in err
