"""A specification row run on an own netlist in signoff's place."""

import subprocess
import sys
from pathlib import Path

import pytest

from surpa.measure import standin
from surpa.measure.standin import StandInError

ROOT = Path(__file__).parents[1]
CASES = Path("tests/cases/standin")
CONFIG = CASES / "divider.toml"
ROW = {"name": "divider_ratio", "min": 0.2, "max": 0.3, "unit": ""}


def write_config(tmp_path, limits):
    """A configuration in TMP_PATH that includes LIMITS by its whole path, which joins the project's root unchanged."""
    (tmp_path / "limits.toml").write_text(limits)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n'
                      f'[[bench]]\nname = "divider"\ndeck = "{CASES / "divider.sp"}"\n')
    return config


def limits_with(old, new):
    text = (ROOT / CASES / "divider.limits.toml").read_text()
    assert old in text
    return text.replace(old, new)


# limits and the worst corner

@pytest.mark.parametrize("value, passed", [(0.2999, True), (0.3001, False), (0.2001, True), (0.1999, False)])
def test_value_just_past_a_limit(value, passed):
    lines, met = standin.judge(ROW, {"tt": value})
    print("\n".join(lines))
    assert met is passed


@pytest.mark.parametrize("values", [{"tt": 0.29, "ss_cold": 0.22}, {"ss_cold": 0.22, "tt": 0.29}])
def test_worst_corner_is_nearest_a_limit_in_either_order(values):
    lines, met = standin.judge(ROW, values)
    print(lines[-1])
    assert met and lines[-1].startswith("divider_ratio: worst 0.29 at tt")


def test_no_values_fail():
    with pytest.raises(StandInError, match="no value"):
        standin.judge(ROW, {})


# the configuration

def test_row_corners_and_deck_are_read():
    kit, corners, row, deck = standin.load(ROOT / CONFIG, "divider_ratio")
    assert kit == "sg13g2" and [corner["name"] for corner in corners] == ["tt", "ss_cold"]
    assert row["max"] == 0.3 and deck == ROOT / CASES / "divider.sp"


def test_header_sets_the_passive_corners_and_supply():
    _, corners, _, _ = standin.load(ROOT / CONFIG, "divider_ratio")
    lines = standin.header("sg13g2", corners[1])
    print(lines)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert f" {section}\n" in lines
    assert ".temp -40\n" in lines and lines.endswith(".param vdd=1.08\n")


@pytest.mark.parametrize("old, new, message", [
    ('name = "divider_ratio"', 'name = "other_row"', "0 rows named divider_ratio"),
    ("min = 0.2\nmax = 0.3\n", "", "no limit"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "names no kit"),
    ('about = "division ratio"', 'about = "division ratio"\ncorners = ["tt", "ff_hot"]', "of which 1 are defined"),
    ('figure = "divider.ratio"', 'figure = "absent.ratio"', "which has no deck"),
    ('kind = "analog"', 'kind = "analog', "Expected|Illegal|Unterminated|string"),
])
def test_garbled_configuration_fails(tmp_path, old, new, message):
    with pytest.raises(StandInError, match=message):
        standin.load(write_config(tmp_path, limits_with(old, new)), "divider_ratio")


def test_corner_without_a_temperature_fails(tmp_path):
    config = write_config(tmp_path, limits_with("temp = -40\n", ""))
    _, corners, _, _ = standin.load(config, "divider_ratio")
    with pytest.raises(StandInError, match="ss_cold has no 'temp'"):
        standin.header("sg13g2", corners[1])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(StandInError, match="No such file"):
        standin.load(tmp_path / "absent.toml", "divider_ratio")


# runs

def test_divider_reads_its_hand_ratio_at_every_corner(tmp_path):
    # 1 kOhm under 3 kOhm divides by four at every corner
    row, values = standin.measure(ROOT / CONFIG, "divider_ratio", "divider", ROOT / CASES / "divider.spice", tmp_path)
    print(values)
    assert values == pytest.approx({"tt": 0.25, "ss_cold": 0.25}, rel=1e-9)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StandInError, match="does not exist"):
        standin.measure(ROOT / CONFIG, "divider_ratio", "divider", tmp_path / "absent.spice", tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 3k\n.ends other\n")
    with pytest.raises(StandInError, match="tt|ss_cold"):
        standin.measure(ROOT / CONFIG, "divider_ratio", "divider", netlist, tmp_path)


def test_command_fails_on_a_missed_row(tmp_path):
    netlist = tmp_path / "wide.spice"
    netlist.write_text(".subckt divider a b\nR1 a b 1k\nR2 b 0 1k\n.ends divider\n")
    done = subprocess.run([sys.executable, "-m", "surpa.measure.standin", str(CONFIG), "divider_ratio", "divider",
                           str(netlist), "--work", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "FAIL divider_ratio at tt: 0.5" in done.stdout


# a second simulation of the row

@pytest.mark.extracted
def test_resistor_array_reads_as_signoff_reads_its_schematic(tmp_path):
    """The stand-in on the array's schematic against signoff sim of the same row and netlist at two corners."""
    schematic = ROOT / "build" / "sg13g2" / "spice" / "resistor_array.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing; run make layout")
    _, values = standin.measure(ROOT / "signoff" / "primitives_sg13g2.toml", "resarray_ratio", "resistor_array",
                                schematic, tmp_path / "standin")
    out = tmp_path / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/primitives_sg13g2.toml", "resarray", "--corner", "tt,ss_hot",
                           "--schematic", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-2000:], done.stderr[-2000:])
    assert done.returncode == 0
    for corner in ("tt", "ss_hot"):
        output = (out / "spec" / "resarray" / corner / "run.log").read_text()
        theirs = float(output.split("ratio_error_pct = ")[-1].split()[0])
        print(f"{corner}: stand-in {values[corner]:.6g} %, signoff {theirs:.6g} %")
        assert values[corner] == pytest.approx(theirs, rel=1e-6, abs=1e-9)


# includes

def test_list_of_includes_is_read_in_turn(tmp_path):
    # the configuration includes a file of corners and the divider's own configuration, which includes its limits
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "ff_hot"\nprocess = "ff"\nvdd = 1.32\ntemp = 125\nres = "bcs"\n')
    config = tmp_path / "crossing.toml"
    config.write_text(f'include = ["{CONFIG}", "{corners}"]\n')
    kit, found, row, _ = standin.load(config, "divider_ratio")
    print([corner["name"] for corner in found])
    assert kit == "sg13g2" and [corner["name"] for corner in found] == ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("include, message", [("3", "neither a path"), ('"config.toml"', "includes itself")])
def test_garbled_include_fails(tmp_path, include, message):
    config = tmp_path / "config.toml"
    config.write_text(f"include = {include}\n".replace('"config.toml"', f'"{config}"'))
    with pytest.raises(StandInError, match=message):
        standin.load(config, "divider_ratio")


def test_deck_takes_the_corner_supply_on_its_own_param_line():
    # the divider deck sets vdd=1.8 itself, which would override a header's value
    _, corners, _, deck = standin.load(ROOT / CONFIG, "divider_ratio")
    text = standin.deck_at(deck, "divider", ROOT / CASES / "divider.spice", "sg13g2", corners[1])
    print(text)
    assert ".param vdd=1.08\n" in text and "vdd=1.8" not in text


def test_edit_that_matches_no_line_fails():
    _, corners, _, deck = standin.load(ROOT / CONFIG, "divider_ratio")
    with pytest.raises(StandInError, match="matches 0 lines"):
        standin.deck_at(deck, "divider", ROOT / CASES / "divider.spice", "sg13g2", corners[0], [(r"^\.tran .*$", "")])
