"""Xschem symbols: pin order through xschem's netlister, the pin table and the committed views."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from surpa import build
from surpa.primitives import reference
from surpa.views import symbol
from surpa.views.symbol import IN, OUT, SUPPLY_BOTTOM, SUPPLY_TOP, SymbolError

ROOT = Path(__file__).resolve().parents[1]

# folder of each kit below $PDK_ROOT, which the kit's xschemrc also reads from $PDK
PDK_NAMES = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}
CASES = [(kit_name, cell) for kit_name in PDK_NAMES for cell in symbol.CELLS]

# the label placed on a symbol pin of each direction, one that drives an input
LABELS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
NET_PREFIX = "n_"


class Mismatch(Exception):
    """A symbol whose netlisted instance does not match its subcircuit."""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Netlists of both kits, built from source into a temporary folder."""
    folder = tmp_path_factory.mktemp("build")
    for kit_name in PDK_NAMES:
        print(f"building the {kit_name} netlists")
        build.build(kit_name, folder / kit_name, ROOT / "designs")
        build.build_primitives(kit_name, folder / kit_name, ROOT / "designs")
    return folder


def _pins(path):
    """Name, direction and centre of every B 5 pin box of a symbol, in file order."""
    if not Path(path).is_file():
        raise Mismatch(f"symbol {path} does not exist")
    pins = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if match:
            left, top, right, bottom = map(float, match.group(1, 2, 3, 4))
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
            pins.append((fields["name"], fields["dir"], (left + right) / 2, (top + bottom) / 2))
    return pins


def _schematic(cell, pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (name, direction, x, y) in enumerate(pins, start=1):
        lines.append(f"C {{{LABELS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index} lab={NET_PREFIX}{name}}}")
    return "\n".join(lines) + "\n"


def _instance_nets(netlist, cell):
    """Nets on the line of instance x1 of CELL in an xschem netlist."""
    lines = [line.split() for line in netlist.splitlines() if line.split()[:1] == ["x1"]]
    if len(lines) != 1:
        raise Mismatch(f"the netlist has {len(lines)} lines of instance x1, not one")
    if lines[0][-1] != cell:
        raise Mismatch(f"x1 instances {lines[0][-1]}, not {cell}")
    return lines[0][1:-1]


def run_xschem(schematic, library, kit_name, folder):
    """Netlist SCHEMATIC with xschem in batch mode, LIBRARY first on its path; returns the netlist."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise Mismatch("xschem is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Mismatch("PDK_ROOT is not set, so the kit's xschemrc can't be found")
    rcfile = Path(root) / PDK_NAMES[kit_name] / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise Mismatch(f"xschemrc {rcfile} does not exist")

    # empty home with its .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # netlist with the library first on the path and no bespice listener
    tcl = (f'set undo_type memory; set bespice_listen_port {{}}; '
           f'set XSCHEM_LIBRARY_PATH "{library}:$XSCHEM_LIBRARY_PATH"')
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
               "--netlist_path", str(folder), str(schematic)]
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=root, PDK=PDK_NAMES[kit_name])
    start = time.monotonic()
    result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(f"{kit_name} {Path(schematic).name}: xschem took {time.monotonic() - start:.2f} s, exit {result.returncode}")
    if result.returncode != 0:
        raise Mismatch(f"xschem exited with {result.returncode}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    netlist = folder / f"{Path(schematic).stem}.spice"
    if not netlist.is_file():
        raise Mismatch(f"xschem wrote no netlist {netlist}")
    return netlist.read_text()


def netlist_instance(symbol_path, kit_name, folder):
    """Place SYMBOL_PATH alone with a label on each pin, netlist it with xschem, return x1's nets."""
    symbol_path = Path(symbol_path).resolve()
    cell = symbol_path.stem
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"top_{cell}.sch"
    schematic.write_text(_schematic(cell, _pins(symbol_path)))
    text = run_xschem(schematic, symbol_path.parent, kit_name, folder)

    # an empty .subckt from the symbol would shadow the built one in ngspice
    if re.search(rf"^\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
        raise Mismatch(f"the netlist defines .subckt {cell} itself")
    return _instance_nets(text, cell)


def compare(symbol_path, netlist_path, kit_name, folder):
    """Hold the nets of the netlisted symbol against the .subckt ports of its cell, in order."""
    cell = Path(symbol_path).stem
    ports = symbol.subckt_ports(netlist_path, cell)
    nets = netlist_instance(symbol_path, kit_name, folder)
    print(f"{kit_name} {cell}: x1 {' '.join(nets)}")
    expected = [NET_PREFIX + port for port in ports]
    if nets != expected:
        raise Mismatch(f"{cell}: x1 connects {' '.join(nets)}, the subcircuit's order is {' '.join(expected)}")


def _fresh(kit_name, built, folder):
    symbol.write(kit_name, built / kit_name / "spice", folder)
    return folder


# pin order through xschem

@pytest.mark.parametrize("kit_name, cell", CASES)
def test_committed_symbol_netlists_in_the_subcircuit_order(kit_name, cell, built, tmp_path):
    view = ROOT / "views" / kit_name / f"{cell}.sym"
    compare(view, built / kit_name / "spice" / f"{cell}.spice", kit_name, tmp_path)


@pytest.mark.parametrize("kit_name", PDK_NAMES)
def test_symbol_with_two_pins_swapped_fails(kit_name, built, tmp_path):
    fresh = _fresh(kit_name, built, tmp_path / "views")
    path = fresh / "strongarm.sym"
    text = path.read_text()
    text = text.replace("name=inp dir=in sim_pinnumber=1", "name=inp dir=in sim_pinnumber=2", 1)
    text = text.replace("name=inn dir=in sim_pinnumber=2", "name=inn dir=in sim_pinnumber=1", 1)
    path.write_text(text)
    print("inp and inn swapped in sim_pinnumber")
    with pytest.raises(Mismatch, match="subcircuit's order"):
        compare(path, built / kit_name / "spice" / "strongarm.spice", kit_name, tmp_path / "run")


def test_xschem_honours_sim_pinnumber_over_the_order_of_the_pin_boxes(built, tmp_path):
    fresh = _fresh("sky130", built, tmp_path / "views")
    path = fresh / "strongarm.sym"
    lines = path.read_text().splitlines()
    boxes = [line for line in lines if line.startswith("B 5")]
    others = [line for line in lines if not line.startswith("B 5")]
    path.write_text("\n".join(others + boxes[::-1]) + "\n")
    print("pin boxes written in reverse order")
    compare(path, built / "sky130" / "spice" / "strongarm.spice", "sky130", tmp_path / "run")


def test_missing_symbol_fails(built, tmp_path):
    with pytest.raises(Mismatch, match="does not exist"):
        compare(tmp_path / "strongarm.sym", built / "sky130" / "spice" / "strongarm.spice", "sky130", tmp_path)


def test_schematic_whose_symbol_xschem_cannot_find_fails(tmp_path):
    schematic = tmp_path / "top_nosymbol.sch"
    schematic.write_text(_schematic("nosymbol", [("inp", "in", -100, -20)]))
    netlist = run_xschem(schematic, tmp_path, "sky130", tmp_path)
    print(netlist)
    with pytest.raises(Mismatch, match="0 lines of instance x1"):
        _instance_nets(netlist, "nosymbol")


def test_missing_netlist_fails(built, tmp_path):
    fresh = _fresh("sky130", built, tmp_path / "views")
    with pytest.raises(SymbolError, match="does not exist"):
        compare(fresh / "strongarm.sym", tmp_path / "strongarm.spice", "sky130", tmp_path / "run")


def test_missing_xschem_fails(built, tmp_path, monkeypatch):
    fresh = _fresh("sky130", built, tmp_path / "views")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(Mismatch, match="xschem is not on PATH"):
        compare(fresh / "strongarm.sym", built / "sky130" / "spice" / "strongarm.spice", "sky130", tmp_path / "run")


def test_netlisted_symbol_defines_no_subcircuit_of_its_own(built, tmp_path):
    fresh = _fresh("sky130", built, tmp_path / "views")
    path = fresh / "current_mirror.sym"
    path.write_text(re.sub(r'^spice_sym_def=.*\n', "", path.read_text(), flags=re.MULTILINE))
    print("spice_sym_def removed, so xschem writes an empty .subckt")
    with pytest.raises(Mismatch, match="defines .subckt current_mirror"):
        compare(path, built / "sky130" / "spice" / "current_mirror.spice", "sky130", tmp_path / "run")


# committed views

def stale_views(committed, fresh):
    """Names of the symbols in FRESH that COMMITTED lacks or holds in another version, and of any extra."""
    names = sorted({path.name for path in Path(committed).glob("*.sym")} | {path.name for path in fresh.glob("*.sym")})
    return [name for name in names if not (Path(committed) / name).is_file() or not (fresh / name).is_file()
            or (Path(committed) / name).read_text() != (fresh / name).read_text()]


@pytest.mark.parametrize("kit_name", PDK_NAMES)
def test_committed_views_equal_fresh_ones(kit_name, built, tmp_path):
    fresh = _fresh(kit_name, built, tmp_path)
    print(f"{kit_name}: {len(list(fresh.glob('*.sym')))} fresh symbols")
    stale = stale_views(ROOT / "views" / kit_name, fresh)
    assert not stale, f"views/{kit_name} differs from python -m surpa.views.symbol in: {' '.join(stale)}"


def test_stale_missing_and_extra_views_are_found(built, tmp_path):
    fresh = _fresh("sky130", built, tmp_path / "fresh")
    committed = tmp_path / "committed"
    shutil.copytree(fresh, committed)
    assert stale_views(committed, fresh) == []
    path = committed / "strongarm.sym"
    path.write_text(path.read_text().replace("sim_pinnumber=7", "sim_pinnumber=8"))
    (committed / "guard_ring.sym").unlink()
    (committed / "old_cell.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    stale = stale_views(committed, fresh)
    print(stale)
    assert stale == ["guard_ring.sym", "old_cell.sym", "strongarm.sym"]


def test_first_comment_names_the_command(built, tmp_path):
    fresh = _fresh("sg13g2", built, tmp_path)
    lines = (fresh / "transmission_gate.sym").read_text().splitlines()
    print(lines[:2])
    assert lines[0].startswith("v {xschem version=")
    assert lines[1] == "* Written by python -m surpa.views.symbol --kit sg13g2 --out views/sg13g2; do not edit."


# pin table and placement

def test_table_covers_every_block_and_every_primitive_reference():
    assert set(symbol.CELLS) == {"strongarm", "attenuator", *reference.REFERENCES}


@pytest.mark.parametrize("kit_name, cell", CASES)
def test_pins_sit_on_their_sides_of_the_box(kit_name, cell, built):
    ports = symbol.subckt_ports(built / kit_name / "spice" / f"{cell}.spice", cell)
    text = symbol.symbol(kit_name, cell, ports)
    box = [float(value) for value in re.search(r"^P 4 5 (.*) \{\}$", text, re.MULTILINE).group(1).split()]
    left, top, right, bottom = box[0], box[1], box[2], box[5]
    placed = dict(symbol.pins(cell, ports))
    for name, direction, x, y in _pins_of_text(text):
        side = placed[name].side
        assert x % 10 == 0 and y % 10 == 0, f"{name} is off the 10-unit grid"
        assert {"left": x < left, "right": x > right, "top": y < top, "bottom": y > bottom}[side], name
        assert direction == ("inout" if placed[name].direction == "supply" else placed[name].direction)
    print(f"{kit_name} {cell}: box {right - left:g} x {bottom - top:g}")


def _pins_of_text(text):
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)", text, re.MULTILINE):
        left, top, right, bottom = map(float, match.group(1, 2, 3, 4))
        pins.append((match.group(5), match.group(6), (left + right) / 2, (top + bottom) / 2))
    return pins


@pytest.mark.parametrize("table", [{"input_with_a_long_name": IN, "o": OUT}, {"i": IN, "output_with_a_long_name": OUT}])
def test_box_widens_for_the_longest_label_on_either_side(table, monkeypatch):
    monkeypatch.setitem(symbol.PINS, "probe", table)
    text = symbol.symbol("sky130", "probe", list(table))
    box = [float(value) for value in re.search(r"^P 4 5 (.*) \{\}$", text, re.MULTILINE).group(1).split()]
    width = box[2] - box[0]
    label = max(len(port) for port in table) * symbol.CHARACTER_WIDTH * symbol.LABEL_SCALE
    title = len("probe") * symbol.CHARACTER_WIDTH * symbol.TITLE_SCALE
    print(f"longest label {label:g}, title {title:g}, box {width:g}")
    assert width >= label + title + 2 * symbol.MARGIN


def test_vdd_is_placed_above_and_vss_below(built):
    ports = symbol.subckt_ports(built / "sky130" / "spice" / "strongarm.spice", "strongarm")
    placed = {name: (x, y) for name, _, x, y in _pins_of_text(symbol.symbol("sky130", "strongarm", ports))}
    assert placed["vdd"][1] < placed["inp"][1] < placed["vss"][1]
    assert dict(symbol.pins("strongarm", ports))["vdd"] == SUPPLY_TOP
    assert dict(symbol.pins("strongarm", ports))["vss"] == SUPPLY_BOTTOM


def test_port_without_a_table_entry_fails():
    with pytest.raises(SymbolError, match="port extra matches 0 entries"):
        symbol.pins("current_mirror", ["din", "dout", "s", "b", "extra"])


def test_table_port_missing_from_the_netlist_fails():
    with pytest.raises(SymbolError, match="lacks port s"):
        symbol.pins("current_mirror", ["din", "dout", "b"])


def test_unknown_cell_fails():
    with pytest.raises(SymbolError, match="no pin table for cell 'strongarm_hand'"):
        symbol.pins("strongarm_hand", ["inp"])


# .subckt parsing

def test_subckt_line_with_continuation_and_parameters(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other x y\n.ends\n.SUBCKT cell a b\n+ c d w=1 l=2\nR1 a b 1k\n.ends cell\n")
    ports = symbol.subckt_ports(path, "cell")
    print(ports)
    assert ports == ["a", "b", "c", "d"]


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit\nR1 a b 1k\n", "0 .subckt lines"),
    (".subckt cell a b\n.ends\n.subckt cell a b\n.ends\n", "2 .subckt lines"),
    (".subckt cell w=1\n.ends\n", "has no ports"),
    (".subckt cell a b a\n.ends\n", "repeats a"),
    ("\x00\xff garbage", "0 .subckt lines"),
])
def test_garbled_netlist_fails(text, message, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(SymbolError, match=message):
        symbol.subckt_ports(path, "cell")


def test_unreadable_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt cell a b\n")
    with pytest.raises(SymbolError, match="cannot read"):
        symbol.subckt_ports(path, "cell")


# command line

def _cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "surpa.views.symbol", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    return result


def test_cli_writes_every_symbol(built, tmp_path):
    result = _cli("--kit", "sg13g2", "--out", str(tmp_path), "--spice", str(built / "sg13g2" / "spice"))
    assert result.returncode == 0
    assert sorted(path.stem for path in tmp_path.glob("*.sym")) == sorted(symbol.CELLS)


def test_cli_refuses_an_unknown_kit(built, tmp_path):
    result = _cli("--kit", "nokit", "--out", str(tmp_path), "--spice", str(built / "sky130" / "spice"))
    assert result.returncode != 0 and "unknown kit 'nokit'" in result.stderr
    assert not list(tmp_path.glob("*.sym"))


def test_cli_fails_on_a_missing_netlist_and_writes_nothing(built, tmp_path):
    spice = tmp_path / "spice"
    shutil.copytree(built / "sky130" / "spice", spice)
    (spice / "guard_ring.spice").unlink()
    result = _cli("--kit", "sky130", "--out", str(tmp_path / "out"), "--spice", str(spice))
    assert result.returncode != 0 and "guard_ring.spice does not exist" in result.stderr
    assert not list((tmp_path / "out").glob("*.sym"))
