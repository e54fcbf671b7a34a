"""Tests of the guard-ring check."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.blocks import strongarm
from surpa.checks import rings

REPO = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
TAP = KIT.LAYERS[KIT.RING_LAYER]
DIFF = KIT.LAYERS[KIT.DEVICE_LAYER]
POLY = KIT.LAYERS["poly"]
MET2 = KIT.LAYERS["met2"]
RING_WIDTH_UM = 0.27

# the pair cell's box is (0, -0.6) to (4, 2.3) um, its diffusion (0, 0) to (4, 1) um
PAIR_RING = (-0.3, -0.9, 4.3, 2.6)
BLOCK_RING = (-1.5, -2.5, 5.5, 9.0)
LATCH_ROWS = [(0, 4.0, 4, 4.6), (0, 6.0, 4, 6.6), (0, -2.0, 4, -1.5)]


class Block:
    """A top cell named block, drawn in um."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("block")

    def pair_cell(self, name="input_pair"):
        """A pair cell: one diffusion row with its gates, a gate bar below and a track above."""
        cell = self.layout.cell(name) or self.layout.create_cell(name)
        if cell.is_empty():
            cell.shapes(self.layout.layer(*DIFF)).insert(kdb.DBox(0, 0, 4, 1))
            for index in range(6):
                x = 0.4 + index * 0.6
                cell.shapes(self.layout.layer(*POLY)).insert(kdb.DBox(x, -0.6, x + 0.15, 1.13))
            cell.shapes(self.layout.layer(*POLY)).insert(kdb.DBox(0, -0.6, 4, -0.4))
            cell.shapes(self.layout.layer(*MET2)).insert(kdb.DBox(0, 2.0, 4, 2.3))
        return cell

    def place(self, cell, x=0, y=0, parent=None, rotation=0, mirror=False):
        parent = parent or self.top
        parent.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(rotation, mirror, x, y)))

    def device(self, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layout.layer(*DIFF)).insert(kdb.DBox(left, bottom, right, top))

    def ring(self, left, bottom, right, top, gap=False, cell=None):
        """A tap ring whose hole is the given box; a gap cuts its right side."""
        inner = kdb.DBox(left, bottom, right, top)
        frame = kdb.Region(inner.enlarged(RING_WIDTH_UM, RING_WIDTH_UM).to_itype(self.layout.dbu))
        frame -= kdb.Region(inner.to_itype(self.layout.dbu))
        if gap:
            middle = (bottom + top) / 2
            cut = kdb.DBox(right - 0.1, middle - 0.15, right + RING_WIDTH_UM + 0.1, middle + 0.15)
            frame -= kdb.Region(cut.to_itype(self.layout.dbu))
        (cell or self.top).shapes(self.layout.layer(*TAP)).insert(frame)

    def latch_rows(self):
        for row in LATCH_ROWS:
            self.device(*row)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(gds, cell="block", *options):
    """Run the check's command line and return its exit code and printed lines."""
    print(f"check {Path(gds).name} {cell} {' '.join(options)}")
    result = subprocess.run([sys.executable, "-m", "surpa.checks.rings", str(gds), cell, *options],
                            capture_output=True, text=True, cwd=REPO)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def single_pair(tmp_path, name, pair_ring=PAIR_RING, block_ring=True, gap=False):
    block = Block()
    block.place(block.pair_cell())
    block.latch_rows()
    if pair_ring:
        block.ring(*pair_ring, gap=gap)
    if block_ring:
        block.ring(*BLOCK_RING)
    return block.write(tmp_path / f"{name}.gds")


# one pair

def test_closed_ring_around_the_pair_passes(tmp_path):
    code, out, _ = run(single_pair(tmp_path, "closed", block_ring=False))
    assert code == 0
    assert "pass  input_pair: the innermost ring encloses the pair alone (hole 4.600 um x 3.500 um)" in out


def test_closed_ring_inside_the_block_ring_passes(tmp_path):
    code, out, _ = run(single_pair(tmp_path, "nested"))
    assert code == 0
    assert "1 pair, 1 pass, 0 fail" in out


@pytest.mark.parametrize("order", ["pair ring first", "block ring first"])
def test_innermost_of_two_rings_is_picked_in_either_drawing_order(tmp_path, order):
    block = Block()
    block.place(block.pair_cell())
    block.latch_rows()
    boxes = [PAIR_RING, BLOCK_RING] if order == "pair ring first" else [BLOCK_RING, PAIR_RING]
    for box in boxes:
        block.ring(*box)
    verdicts = rings.check(block.write(tmp_path / "order.gds"), "block")
    print(verdicts)
    assert [verdict.passed for verdict in verdicts] == [True]


def test_ring_with_a_gap_fails(tmp_path):
    code, out, _ = run(single_pair(tmp_path, "gap", block_ring=False, gap=True))
    assert code == 1
    assert "FAIL  input_pair: no closed guard ring of its own; no closed ring encloses all of its diffusion" in out


def test_no_ring_fails(tmp_path):
    block = Block()
    block.place(block.pair_cell())
    block.ring(-1, -3, 5, -2, gap=True)
    code, out, _ = run(block.write(tmp_path / "none.gds"))
    assert code == 1
    assert "input_pair: no closed guard ring of its own" in out


def test_ring_inside_the_pair_fails(tmp_path):
    block = Block()
    pair = block.pair_cell()
    block.ring(1.0, 1.3, 3.0, 1.7, cell=pair)
    block.place(pair)
    code, out, _ = run(block.write(tmp_path / "inside.gds"))
    assert code == 1
    assert "input_pair: no closed guard ring of its own; no closed ring encloses all of its diffusion" in out


def test_ring_around_half_the_pair_fails(tmp_path):
    code, out, _ = run(single_pair(tmp_path, "half", pair_ring=(-0.3, -0.9, 2.0, 2.6), block_ring=False))
    assert code == 1
    assert "no closed ring encloses all of its diffusion" in out


def test_block_ring_present_pair_ring_missing_fails(tmp_path):
    code, out, _ = run(single_pair(tmp_path, "dr2", pair_ring=None))
    assert code == 1
    assert ("FAIL  input_pair: no closed guard ring of its own; "
            f"the innermost ring around it also encloses {len(LATCH_ROWS)} other devices") in out


def test_pair_ring_holding_another_device_fails(tmp_path):
    block = Block()
    block.place(block.pair_cell())
    block.device(4.6, 0, 5.2, 1)
    block.ring(-0.3, -0.9, 5.5, 2.6)
    code, out, _ = run(block.write(tmp_path / "shared.gds"))
    assert code == 1
    assert "the innermost ring around it also encloses 1 other device" in out


@pytest.mark.parametrize("left_um, passed", [(4.300, True), (4.295, False)])
def test_device_at_the_hole_edge(tmp_path, left_um, passed):
    print(f"device from x = {left_um} um, hole edge at 4.3 um")
    block = Block()
    block.place(block.pair_cell())
    block.device(left_um, 0, 5.0, 1)
    block.ring(*PAIR_RING)
    verdicts = rings.check(block.write(tmp_path / "edge.gds"), "block")
    print(verdicts)
    assert verdicts[0].passed is passed


@pytest.mark.parametrize("right_um, passed", [(4.000, True), (3.995, False)])
def test_pair_diffusion_at_the_hole_edge(tmp_path, right_um, passed):
    print(f"hole to x = {right_um} um, pair diffusion to 4.0 um")
    path = single_pair(tmp_path, "pair_edge", pair_ring=(-0.3, -0.9, right_um, 2.6), block_ring=False)
    verdicts = rings.check(path, "block")
    print(verdicts)
    assert verdicts[0].passed is passed


# placement and hierarchy

def test_pair_deep_and_rotated_is_found_where_it_is_placed(tmp_path):
    block = Block()
    core = block.layout.create_cell("core")
    block.place(block.pair_cell(), 10, 1, parent=core, rotation=1, mirror=True)
    block.place(core, 3, 2)
    flat = kdb.Region(block.top.begin_shapes_rec(block.layout.layer(*DIFF))).bbox().to_dtype(0.001)
    print(f"pair diffusion flattened to {flat}")
    block.ring(flat.left - 0.3, flat.bottom - 0.3, flat.right + 0.3, flat.top + 0.3)
    block.ring(-0.3, -0.9, 4.3, 2.6)
    verdicts = rings.check(block.write(tmp_path / "deep.gds"), "block")
    print(verdicts)
    assert [verdict.passed for verdict in verdicts] == [True]


def test_ring_at_the_unplaced_position_fails(tmp_path):
    block = Block()
    core = block.layout.create_cell("core")
    block.place(block.pair_cell(), 10, 1, parent=core)
    block.place(core, 3, 2)
    block.ring(*PAIR_RING)
    verdicts = rings.check(block.write(tmp_path / "unplaced.gds"), "block")
    print(verdicts)
    assert [verdict.passed for verdict in verdicts] == [False]


def test_latch_cells_are_not_pairs(tmp_path):
    block = Block()
    block.place(block.pair_cell("strongarm_input_pair"))
    for name, y in (("strongarm_latch_n", 4), ("strongarm_latch_p", 6)):
        latch = block.layout.create_cell(name)
        block.device(0, 0, 4, 0.6, cell=latch)
        block.place(latch, 0, y)
    block.ring(*PAIR_RING)
    block.ring(*BLOCK_RING)
    code, out, _ = run(block.write(tmp_path / "latch.gds"))
    assert code == 0
    assert out.count("pass  ") == 1 and "strongarm_input_pair" in out


# two pairs

def two_pairs(tmp_path, rings_at, same_cell=False):
    block = Block()
    left = block.pair_cell("left_pair")
    right = left if same_cell else block.pair_cell("right_pair")
    block.place(left, 0, 0)
    block.place(right, 8, 0)
    block.device(0, 5, 12, 5.6)
    for x in rings_at:
        block.ring(PAIR_RING[0] + x, PAIR_RING[1], PAIR_RING[2] + x, PAIR_RING[3])
    block.ring(-1.5, -2.5, 13.5, 7)
    return block.write(tmp_path / "two.gds")


def test_two_pairs_each_in_its_own_ring_pass(tmp_path):
    code, out, _ = run(two_pairs(tmp_path, [0, 8]))
    assert code == 0
    assert "2 pairs, 2 pass, 0 fail" in out


@pytest.mark.parametrize("missing", ["left", "right"])
def test_one_of_two_pair_rings_missing_fails(tmp_path, missing):
    code, out, _ = run(two_pairs(tmp_path, [8] if missing == "left" else [0]))
    assert code == 1
    kept = "right" if missing == "left" else "left"
    assert f"pass  {kept}_pair: the innermost ring encloses the pair alone" in out
    assert (f"FAIL  {missing}_pair: no closed guard ring of its own; "
            "the innermost ring around it also encloses 2 other devices") in out


@pytest.mark.parametrize("missing_x", [0, 8])
def test_two_instances_of_one_pair_cell_are_told_apart(tmp_path, missing_x):
    code, out, _ = run(two_pairs(tmp_path, [8 - missing_x], same_cell=True))
    assert code == 1
    assert f"FAIL  left_pair at ({missing_x:.3f}, 0.000) um: no closed guard ring of its own" in out
    assert f"pass  left_pair at ({8 - missing_x:.3f}, 0.000) um" in out


# unusable input

def test_missing_file_fails(tmp_path):
    code, _, err = run(tmp_path / "absent.gds")
    assert code == 2
    assert "does not exist" in err


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout" * 10)
    code, _, err = run(garbled)
    assert code == 2
    assert "cannot read" in err


def test_truncated_file_fails(tmp_path):
    whole = single_pair(tmp_path, "whole").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    code, _, err = run(truncated)
    assert code == 2
    assert "error:" in err


def test_missing_cell_fails(tmp_path):
    code, _, err = run(single_pair(tmp_path, "cell"), "strongarm")
    assert code == 2
    assert "no cell strongarm" in err


def test_missing_ring_layer_fails(tmp_path):
    block = Block()
    block.place(block.pair_cell())
    code, _, err = run(block.write(tmp_path / "no_tap.gds"))
    assert code == 2
    assert "no shapes on tap (65/44)" in err


def test_no_pair_fails(tmp_path):
    block = Block()
    block.latch_rows()
    block.ring(*BLOCK_RING)
    code, _, err = run(block.write(tmp_path / "no_pair.gds"))
    assert code == 2
    assert "no instance of a cell named *_pair" in err


def test_unknown_kit_fails(tmp_path):
    code, _, err = run(single_pair(tmp_path, "kit"), "block", "--kit", "nokit")
    assert code == 2
    assert "unknown kit 'nokit'" in err


# the comparator

def test_comparator_passes(tmp_path):
    kit_name, cells = design.load(REPO / "designs" / "strongarm_sky130.toml")
    component = strongarm.layout(kits.load(kit_name), cells["strongarm"], "strongarm")
    gds = tmp_path / "strongarm.gds"
    component.owner.write(str(gds))
    code, out, _ = run(gds, "strongarm")
    assert code == 0
    assert "pass  strongarm_input_pair:" in out
