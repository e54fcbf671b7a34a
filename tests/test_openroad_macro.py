"""Tests of the comparator's LEF as a macro in an OpenROAD floorplan."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "tests" / "cases" / "openroad" / "place_macro.tcl"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "strongarm"
INSTANCE = "comparator"

# technology LEF, the LEF that defines the site when the technology LEF does not, and the site
KITS = {
    "sky130": (PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef", None, "unithd"),
    "sg13g2": (PDK / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
               PDK / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef", "CoreSite"),
}
DIE_UM, CORE_MARGIN_UM = 70, 5
LOCATION_NM = (20000, 20000)
PLACED = ("PLACED", "FIRM", "LOCKED")
NETLIST = f"""module top (inp, inn, clk, outp, outn);
  input inp, inn, clk;
  output outp, outn;
  {CELL} {INSTANCE} (.inp(inp), .inn(inn), .clk(clk), .outp(outp), .outn(outn));
endmodule
"""


class PlacementError(Exception):
    """OpenROAD did not place the block, or said too little to judge it."""


@dataclass
class Placement:
    status: str
    orient: str
    box: tuple  # nm
    core: tuple  # nm
    pins: dict = field(default_factory=dict)  # name: box in nm


@dataclass
class Macro:
    size: tuple  # nm
    origin: tuple  # nm
    pins: dict  # name: bounding box of its shapes in nm, in the LEF's coordinates


def read_macro(path):
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.M)
    if not size or not origin:
        raise PlacementError(f"{path} has no SIZE or no ORIGIN")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        rects = [[round(float(value) * 1000) for value in rect] for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        pins[name] = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
    nm = [round(float(value) * 1000) for value in (*size.groups(), *origin.groups())]
    return Macro(tuple(nm[:2]), tuple(nm[2:]), pins)


def parse(output):
    """The Placement that the script printed."""
    found, pins = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["pin"] and len(words) == 6:
            pins[words[1]] = tuple(map(int, words[2:]))
        elif words[:1] in (["dbu_per_um"], ["instance"], ["bbox"], ["core"]):
            found[words[0]] = words[1:]
    missing = [key for key in ("dbu_per_um", "instance", "bbox", "core") if key not in found]
    if missing:
        raise PlacementError(f"OpenROAD printed no {', '.join(missing)}")
    if found["dbu_per_um"] != ["1000"]:
        raise PlacementError(f"OpenROAD works in {' '.join(found['dbu_per_um'])} units per um, and this test in nm")
    instance = dict(zip(found["instance"][1::2], found["instance"][2::2]))
    try:
        box, core = tuple(map(int, found["bbox"])), tuple(map(int, found["core"]))
        return Placement(instance["status"], instance["orient"], box, core, pins)
    except (KeyError, ValueError) as error:
        raise PlacementError(f"OpenROAD's report can't be read: {error}") from error


def judge(placement, macro, location):
    """Every way in which PLACEMENT is not MACRO placed with its lower-left at LOCATION inside the core."""
    faults = []
    x, y = location
    wanted = (x, y, x + macro.size[0], y + macro.size[1])
    if placement.status not in PLACED:
        faults.append(f"the instance is {placement.status}")
    if placement.box != wanted:
        faults.append(f"the instance lies at {placement.box}, not at {wanted} as the LEF's size gives")
    left, bottom, right, top = placement.box
    core = placement.core
    if left < core[0] or bottom < core[1] or right > core[2] or top > core[3]:
        faults.append(f"the instance {placement.box} is not inside the core {core}")
    for name, (pin_left, pin_bottom, pin_right, pin_top) in macro.pins.items():
        shift = (x + macro.origin[0], y + macro.origin[1])
        expected = (pin_left + shift[0], pin_bottom + shift[1], pin_right + shift[0], pin_top + shift[1])
        if placement.pins.get(name) != expected:
            faults.append(f"pin {name} lies at {placement.pins.get(name)}, not at {expected}")
    return faults


def place(kit_name, block_lef, work, location=LOCATION_NM):
    """Run the script on BLOCK_LEF in WORK and return the Placement."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PlacementError("openroad is not on the PATH")
    tech_lef, site_lef, site = KITS[kit_name]
    netlist = work / "top.v"
    netlist.write_text(NETLIST)
    environment = dict(os.environ, TECH_LEF=str(tech_lef), SITE_LEF=str(site_lef or ""), BLOCK_LEF=str(block_lef),
                       NETLIST=str(netlist), SITE=site, TOP="top", INSTANCE=INSTANCE, DIE_UM=str(DIE_UM),
                       CORE_MARGIN_UM=str(CORE_MARGIN_UM), X_UM=str(location[0] / 1000), Y_UM=str(location[1] / 1000))
    command = [openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    print(f"running {' '.join(command)} on {block_lef} ({kit_name}, site {site})")
    done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / "openroad.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise PlacementError(f"openroad exited with {done.returncode}: {tail}")
    return parse(done.stdout)


@pytest.mark.parametrize("kit_name", KITS)
def test_the_block_is_placed_inside_the_core_with_its_lef_size(tmp_path, kit_name):
    block_lef = REPO / "views" / kit_name / f"{CELL}.lef"
    macro = read_macro(block_lef)
    placement = place(kit_name, block_lef, tmp_path)
    print(f"{kit_name}: {placement.status} {placement.orient} at {placement.box} nm in the core {placement.core} nm")
    assert set(placement.pins) == set(macro.pins)
    assert judge(placement, macro, LOCATION_NM) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_a_missing_lef_fails(tmp_path, kit_name):
    with pytest.raises(PlacementError, match="does not exist"):
        place(kit_name, tmp_path / "missing.lef", tmp_path)


def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlacementError, match="openroad is not on the PATH"):
        place("sky130", REPO / "views" / "sky130" / f"{CELL}.lef", tmp_path)


def test_a_short_report_fails():
    output = "dbu_per_um 1000\ninstance comparator master strongarm status PLACED orient R0\ncore 0 0 60000 60000\n"
    with pytest.raises(PlacementError, match="printed no bbox"):
        parse(output)
    with pytest.raises(PlacementError, match="can't be read"):
        parse(output + "bbox 20000 20000 x 39470\n")
    with pytest.raises(PlacementError, match="2000 units per um"):
        parse(output.replace("1000", "2000") + "bbox 20000 20000 31310 39470\n")


def test_the_judge_takes_a_placement_just_past_each_limit():
    macro = Macro((10000, 20000), (5000, 1000), {"inp": (-4000, 2000, -3800, 2200)})
    pins = {"inp": (21000, 23000, 21200, 23200)}
    good = Placement("PLACED", "R0", (20000, 20000, 30000, 40000), (20000, 20000, 30000, 40000), pins)
    assert judge(good, macro, (20000, 20000)) == []

    # one nm past each side of the core
    for side, shift in ((0, 1), (1, 1), (2, -1), (3, -1)):
        core = list(good.core)
        core[side] += shift
        faults = judge(Placement("PLACED", "R0", good.box, tuple(core), pins), macro, (20000, 20000))
        print(f"core {core}: {faults}")
        assert faults and "not inside the core" in faults[0]

    # 5 nm too wide, unplaced, and a pin 5 nm off
    wide = Placement("PLACED", "R0", (20000, 20000, 30005, 40000), (0, 0, 60000, 60000), pins)
    assert any("LEF's size" in fault for fault in judge(wide, macro, (20000, 20000)))
    unplaced = Placement("UNPLACED", "R0", good.box, good.core, pins)
    assert judge(unplaced, macro, (20000, 20000)) == ["the instance is UNPLACED"]
    moved = Placement("PLACED", "R0", good.box, good.core, {"inp": (21005, 23000, 21205, 23200)})
    assert judge(moved, macro, (20000, 20000)) == ["pin inp lies at (21005, 23000, 21205, 23200), not at (21000, 23000, 21200, 23200)"]
