"""Bare distances in block and primitive code."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCANNED = ("surpa/blocks", "surpa/primitives")


def _is_binary(parent, *operators):
    return isinstance(parent, ast.BinOp) and isinstance(parent.op, operators)


def _is_step(node, parent):
    if isinstance(parent, ast.Slice):
        return parent.step is node
    return (isinstance(parent, ast.Call) and isinstance(parent.func, ast.Name) and parent.func.id == "range"
            and len(parent.args) == 3 and parent.args[2] is node)


def _is_finger_bound(parent):
    if not isinstance(parent, ast.Compare):
        return False
    left = parent.left
    return (isinstance(left, ast.Name) and left.id == "fingers") or (isinstance(left, ast.Attribute) and left.attr == "fingers")


def _is_gate_count(node, parent):
    if not (isinstance(parent, ast.Call) and isinstance(parent.func, ast.Attribute)):
        return False
    position = {"row_width": 1, "mos_row": 4}.get(parent.func.attr)
    return position is not None and len(parent.args) > position and parent.args[position] is node


# numbers that are no distance, each with its reason
ALLOWED = (
    ("zero, signs and unit steps", lambda number, node, parent, function: number in (0, 1)),
    ("doubling and halving", lambda number, node, parent, function:
        number == 2 and _is_binary(parent, ast.Mult, ast.FloorDiv, ast.Div)),
    ("finger parity and multiples of 4 (% 2, % 4)", lambda number, node, parent, function:
        number in (2, 4) and _is_binary(parent, ast.Mod)),
    ("every other column or finger (range or slice step 2)", lambda number, node, parent, function:
        number == 2 and _is_step(node, parent)),
    ("least finger counts (fingers < 2, fingers < 4)", lambda number, node, parent, function:
        number in (2, 4) and _is_finger_bound(parent)),
    ("gate counts passed to row_width and mos_row", lambda number, node, parent, function:
        isinstance(number, int) and _is_gate_count(node, parent)),
    ("grid rounding to 10 nm in _grid", lambda number, node, parent, function: number == 10 and function == "_grid"),
)


def bare_numbers(source, filename):
    """Numeric literals in SOURCE that no allowance covers, as (filename, line, value)."""
    tree = ast.parse(source, filename)
    parents, functions = {}, {}
    for node in ast.walk(tree):
        for child in ast.iter_child_nodes(node):
            parents[child] = node
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for inner in ast.walk(node):
                functions.setdefault(inner, node.name)
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Constant) or isinstance(node.value, bool):
            continue
        if not isinstance(node.value, (int, float)):
            continue
        parent, function = parents.get(node), functions.get(node, "")
        if not any(check(node.value, node, parent, function) for _, check in ALLOWED):
            found.append((filename, node.lineno, node.value))
    return sorted(found, key=lambda entry: entry[1])


def test_made_up_source_with_a_bare_distance_is_caught():
    source = ("def strap(kit, draw, x, fingers):\n"
              "    half = kit.STRAP // 2\n"
              "    for index in range(0, fingers, 2):\n"
              "        draw.rect('met1', x - half, 0, x + half, 2 * kit.TRACK)\n"
              "    draw.rect('met2', x - 185, 0, x + 185, fingers % 4)\n")
    found = bare_numbers(source, "made_up.py")
    print(f"made-up source: {found}")
    assert found == [("made_up.py", 5, 185), ("made_up.py", 5, 185)]


def test_block_and_primitive_code_draws_with_kit_distances():
    print("allowed numbers:")
    for reason, _ in ALLOWED:
        print(f"  {reason}")
    found = []
    for folder in SCANNED:
        for path in sorted((ROOT / folder).glob("*.py")):
            name = str(path.relative_to(ROOT))
            hits = bare_numbers(path.read_text(), name)
            print(f"scanned {name}: {len(hits)} bare numbers")
            found += hits
    assert not found, "bare distances, take them from the kit:\n" + "\n".join(
        f"  {name}:{line}: {value}" for name, line, value in found)
