"""Tests of the mirror-net capacitance measurement."""

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "symmetry"

# Put the repository on the path, because surpa is not installed in the venv
sys.path.insert(0, str(REPO))

from surpa.measure import symmetry  # noqa: E402


def run(name, *options):
    return symmetry.main([str(CASES / name), *options])


def test_balanced_totals_count_coupling_in_both():
    print("balanced netlist, p-q coupling 82.4 aF")
    totals, _ = symmetry.net_totals_af(CASES / "balanced.spice")
    print({net: str(value) for net, value in totals.items()})
    assert totals["p"] == Decimal("799.5")
    assert totals["q"] == Decimal("799.5")
    assert totals["xp"] == Decimal("823.5")
    assert totals["xq"] == Decimal("823.5")
    assert run("balanced.spice") == 0


@pytest.mark.parametrize("name, heavy", [("p_heavy_10af.spice", "p"), ("q_heavy_10af.spice", "q")])
def test_known_10af_imbalance(name, heavy, capsys):
    print(f"{name}: 10 aF more on {heavy}")
    first, second = symmetry.measure(CASES / name)
    print(first, second)
    assert float(first.difference_af) == pytest.approx(10.0, abs=0.01)
    assert second.difference_af == 0
    assert (first.first_af > first.second_af) == (heavy == "p")
    assert run(name, "--limit-af", "5") == 1
    assert "difference 10.00 aF" in capsys.readouterr().out


@pytest.mark.parametrize("side", ["p", "q"])
@pytest.mark.parametrize("imbalance, expected", [("4p9", 0), ("5p1", 1)])
def test_limit(side, imbalance, expected, capsys):
    name = f"{side}_heavy_{imbalance}af.spice"
    print(f"{name} against 5 aF")
    assert run(name, "--limit-af", "5") == expected
    print(capsys.readouterr().out)


def test_exact_limit_passes():
    assert run("p_heavy_10af.spice", "--limit-af", "10") == 0


def test_latch_output_pair_checked(capsys):
    print("xq carries 10 aF more than xp, p and q balanced")
    assert run("xq_heavy_10af.spice") == 1
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert lines[-2].endswith("pass")
    assert lines[-1].startswith("xp 823.50 aF, xq 833.50 aF") and lines[-1].endswith("FAIL")


def test_given_pairs_only():
    assert run("xq_heavy_10af.spice", "--pair", "p:q") == 0
    assert run("xq_heavy_10af.spice", "--pair", "p:q", "--pair", "xq:xp") == 1


def test_units_and_continuations():
    print("nine 1 aF capacitors in different notations")
    totals, _ = symmetry.net_totals_af(CASES / "units.spice")
    print({net: str(value) for net, value in totals.items()})
    for net in "abcdefghi":
        assert totals[net] == 1, net
    assert totals["vsubs"] == 9


@pytest.mark.parametrize("text, expected_af", [
    ("0.001f", "1"), ("1e-18", "1"), ("1a", "1"), ("0.35f", "350"), ("1.2e-15", "1200"),
    ("2p", "2000000"), ("1.5fF", "1500"), (".5f", "500"), ("3n", "3E9"), ("1u", "1E12"), ("1m", "1E15"),
])
def test_parse_capacitance(text, expected_af):
    assert symmetry.parse_capacitance_af(text) == Decimal(expected_af)


@pytest.mark.parametrize("text", ["0.35x", "f", "1..2f", "0.35ff2", "1e-15q", "", "nan", "1,5f"])
def test_parse_capacitance_garbled(text):
    with pytest.raises(symmetry.SymmetryError):
        symmetry.parse_capacitance_af(text)


def test_case_and_prefix():
    print("P and p are one net, x1_p is another")
    first, second = symmetry.measure(CASES / "case_prefix.spice")
    print(first, second)
    assert first.first_af == first.second_af == Decimal(600)
    assert second.first_af == second.second_af == Decimal(300)
    assert run("case_prefix.spice", "--pair", "P:Q", "--pair", "XP:XQ") == 0


def test_prefixed_nets_not_taken_for_bare_names(capsys):
    assert run("prefix_only.spice") == 1
    error = capsys.readouterr().err
    print(error)
    assert "net p never appears" in error and "x1_p" in error
    assert run("prefix_only.spice", "--pair", "x1_p:x1_q") == 0


def test_net_on_devices_only(capsys):
    assert run("missing_q.spice") == 1
    assert "net q appears on no capacitor" in capsys.readouterr().err


def test_net_never_appears(capsys):
    assert run("balanced.spice", "--pair", "p:nosuch") == 1
    assert "net nosuch never appears" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["empty.spice", "no_caps.spice"])
def test_no_capacitors(name, capsys):
    assert run(name) == 1
    assert "holds no capacitors" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["garbled_value.spice", "missing_value.spice"])
def test_garbled_capacitor(name, capsys):
    assert run(name) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{name}:" in error


def test_not_flat(capsys):
    assert run("not_flat.spice") == 1
    assert "not flat" in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    assert symmetry.main([str(tmp_path / "none.spice")]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


@pytest.mark.parametrize("options", [["--pair", "p"], ["--pair", "p:p"], ["--pair", "p:q:r"], ["--limit-af", "-1"],
                                     ["--limit-af", "five"]])
def test_bad_options(options):
    with pytest.raises(SystemExit) as exit_info:
        run("balanced.spice", *options)
    assert exit_info.value.code == 2


def test_command_line():
    print("python -m surpa.measure.symmetry on the 10 aF case")
    command = [sys.executable, "-m", "surpa.measure.symmetry", str(CASES / "p_heavy_10af.spice"), "--limit-af", "5"]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "p 809.50 aF, q 799.50 aF, difference 10.00 aF, limit 5 aF, FAIL" in result.stdout


def test_pieces_of_a_net_fold_into_it(capsys):
    print("p and q in two pieces each, q__1 10 aF heavier, a cap across each net's own pieces")
    totals, _ = symmetry.net_totals_af(CASES / "pieces.spice")
    assert totals["p"] == Decimal("382.4") and totals["q"] == Decimal("392.4")
    assert "p__1" not in totals and "q__1" not in totals
    assert run("pieces.spice", "--pair", "p:q", "--limit-af", "9.9") == 1
    assert run("pieces.spice", "--pair", "p:q", "--limit-af", "10") == 0
