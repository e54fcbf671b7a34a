"""Run decks built from the benches, and figures read from ngspice's output."""

import os
from pathlib import Path

import pytest

from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure, model_header

ROOT = Path(__file__).parents[1]
TRIP = ROOT / "benches" / "offset.sp"
CELL = Path(__file__).parent / "cases" / "trip" / "offset_half_mv.spice"


def test_deck_renames_the_device_under_test_and_sets_parameters():
    deck = bench_deck(TRIP, "strongarm_mirror", CELL, None, {"vicm_frac": 0.8, "tstep": "7p"})
    lines = deck.splitlines()
    print("\n".join(lines[:6]))
    assert lines[0].startswith("* StrongARM trip point")
    assert lines[1] == f".include {CELL.resolve()}"
    assert "Xdut inp inn clk outp outn vdd vss strongarm_mirror" in lines
    assert ".param vdd=1.8 vicm_frac=0.8" in lines
    assert ".param period=4n edge=50p tstep=7p" in lines


def test_deck_loads_the_kit_models_first(monkeypatch, tmp_path):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = bench_deck(TRIP, "strongarm", CELL, "sky130").splitlines()
    assert lines[1:4] == [f".lib {library} tt", ".temp 27", f".include {CELL.resolve()}"]


def test_unknown_parameter_fails():
    with pytest.raises(SimulationError, match="sets vbias on 0 .param lines"):
        bench_deck(TRIP, "strongarm", CELL, None, {"vbias": 0.3})


def test_bench_without_one_device_under_test_fails(tmp_path):
    bench = tmp_path / "two.sp"
    bench.write_text("* two duts\nXdut a b c\nXdut d e f\n.end\n")
    with pytest.raises(SimulationError, match="exactly one Xdut line, found 2"):
        bench_deck(bench, "strongarm", CELL, None)


def test_bench_without_title_fails(tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text("Xdut a b c\n.end\n")
    with pytest.raises(SimulationError, match="no title line"):
        bench_deck(bench, "strongarm", CELL, None)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        bench_deck(TRIP, "strongarm", tmp_path / "absent.spice", None)


def test_unknown_kit_and_missing_pdk_root_fail(monkeypatch):
    print("asking for the made-up kit nokit")
    with pytest.raises(SimulationError, match="no models known for kit 'nokit'"):
        model_header("nokit")
    with pytest.raises(SimulationError, match="no models known for kit 'nokit'"):
        bench_deck(TRIP, "strongarm", CELL, "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        model_header("sky130")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        model_header("sg13g2")


# SG13G2 models

SG13G2_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
SG13G2_LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def test_sg13g2_header_names_the_kit_files_and_they_exist():
    header = model_header("sg13g2", 27).splitlines()
    print("\n".join(header))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = [kit / "osdi" / f"{name}.osdi" for name in SG13G2_OSDI]
    libraries = [f".lib {kit / 'models' / library} {section}" for library, section in SG13G2_LIBRARIES]
    assert header == ([".control"] + [f"pre_osdi {path}" for path in osdi] + [".endc"] + libraries
                      + [f".include {kit / 'models' / 'sg13g2_bondpad.lib'}", ".temp 27"])
    named = [Path(line.split()[1]) for line in header if line.startswith(("pre_osdi ", ".lib ", ".include "))]
    assert len(named) == 11 and all(path.is_file() for path in named)

    # every compiled model of the kit is loaded, exactly once
    assert sorted(path.name for path in (kit / "osdi").glob("*.osdi")) == sorted(path.name for path in osdi)


@pytest.mark.parametrize("kit_name, process, mismatch, section", [
    ("sky130", "ss", False, "sky130.lib.spice ss"), ("sky130", "tt", True, "sky130.lib.spice tt_mm"),
    ("sg13g2", "ss", False, "cornerMOSlv.lib mos_ss"), ("sg13g2", "ff", True, "cornerMOSlv.lib mos_ff_mismatch")])
def test_header_takes_the_process_corner_and_mismatch(kit_name, process, mismatch, section):
    header = model_header(kit_name, -40, process, mismatch)
    print(header)
    assert section + "\n" in header and ".temp -40" in header
    if kit_name == "sg13g2":
        assert "cornerMOShv.lib mos_" + process + "\n" in header and "res_typ" in header


def test_unknown_process_fails():
    with pytest.raises(SimulationError, match="no process corner 'xx'"):
        model_header("sky130", 27, "xx")


def test_sg13g2_header_is_placed_after_the_title():
    lines = bench_deck(TRIP, "strongarm", CELL, "sg13g2", temp=-40).splitlines()
    assert lines[0].startswith("* StrongARM trip point")
    assert lines[1] == ".control" and lines[2].startswith("pre_osdi ")
    assert lines[14:16] == [".temp -40", f".include {CELL.resolve()}"]


def fake_sg13g2(root, missing):
    kit = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    files = [kit / "osdi" / f"{name}.osdi" for name in SG13G2_OSDI]
    files += [kit / "models" / library for library, _ in SG13G2_LIBRARIES] + [kit / "models" / "sg13g2_bondpad.lib"]
    for path in files:
        if path.name != missing:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* stand-in\n")


@pytest.mark.parametrize("missing, message", [
    ("psp103.osdi", "OSDI model .*/osdi/psp103.osdi does not exist"),
    ("r3_cmc.osdi", "OSDI model .*/osdi/r3_cmc.osdi does not exist"),
    ("cornerMOSlv.lib", "model library .*/models/cornerMOSlv.lib does not exist"),
    ("cornerDIO.lib", "model library .*/models/cornerDIO.lib does not exist"),
    ("sg13g2_bondpad.lib", "model file .*/models/sg13g2_bondpad.lib does not exist"),
])
def test_missing_sg13g2_model_file_fails(monkeypatch, tmp_path, missing, message):
    fake_sg13g2(tmp_path, missing)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"kit without {missing}")
    with pytest.raises(SimulationError, match=message):
        model_header("sg13g2")


def test_stand_in_sg13g2_kit_gives_a_header(monkeypatch, tmp_path):
    fake_sg13g2(tmp_path, None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model_header("sg13g2").count("pre_osdi ") == 4


def test_sg13g2_models_run_in_batch_mode(tmp_path):
    deck = ("* one SG13G2 nMOS at 1.2 V\n" + model_header("sg13g2")
            + "Vd d 0 1.2\nVg g 0 1.2\nXn d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            + ".control\nset num_threads=1\nop\nlet id_ua = -i(vd) * 1e6\nprint id_ua\n.endc\n.end\n")
    current = figure(ngspice.run(deck, tmp_path), "id_ua")
    print(f"drain current {current:.1f} uA")
    assert 100 < current < 2000


def test_figures_are_read_with_and_without_the_time_of_an_extreme():
    output = "td_ns               =  6.67042e-01\nloser_peak          =  1.100994e-01 at=  6.545000e-09\n"
    assert figure(output, "td_ns") == pytest.approx(0.667042)
    assert figure(output, "loser_peak") == pytest.approx(0.1100994)


def test_last_of_repeated_figures_counts():
    assert figure("wrong = 1\nwrong = 0\n", "wrong") == 0


@pytest.mark.parametrize("output, message", [
    ("td_ns = failed\n", "no number"),
    ("td_ns = 1.0 extra words\n", "no number"),
    ("td_ns =\n", "no number"),
    ("other = 1\n", "printed no td_ns"),
    ("xtd_ns = 1\n", "printed no td_ns"),
    ("td_ns = nan\n", "no finite number"),
    ("td_ns = -inf\n", "no finite number"),
])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(SimulationError, match=message):
        figure(output, "td_ns")


def test_failed_run_raises_and_keeps_its_log(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        ngspice.run("* broken deck\nV1 a 0 dc 1\nR1 a 0 {undefined_parameter}\n.op\n.end\n", tmp_path)
    assert (tmp_path / "run.log").is_file()


def test_parallel_runs_return_output_or_error(tmp_path):
    good = "* good deck\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    bad = "* bad deck\nV1 a 0 dc 1\nR1 a 0 {undefined_parameter}\n.op\n.end\n"
    results = ngspice.run_all({"good": (good, tmp_path / "good"), "bad": (bad, tmp_path / "bad")})
    print(results["bad"])
    assert figure(results["good"], "level") == pytest.approx(1.0)
    assert isinstance(results["bad"], SimulationError)


# passive corners

def test_sg13g2_header_takes_the_passive_corners():
    header = ngspice.model_header("sg13g2", -40, "ss", passives={"res": "wcs", "cap": "wcs", "hbt": "wcs"})
    print(header)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert f" {section}\n" in header


def test_sg13g2_header_keeps_typical_passives_by_default():
    header = ngspice.model_header("sg13g2", 27, "sf")
    for section in ("res_typ", "cap_typ", "hbt_typ", "dio_tt"):
        assert f" {section}\n" in header


@pytest.mark.parametrize("kit, passives, message", [
    ("sg13g2", {"res": "slow"}, "typ, wcs or bcs"),
    ("sg13g2", {"ind": "wcs"}, "res, cap and hbt"),
    ("sky130", {"res": "wcs"}, "no passive corners"),
])
def test_passive_corner_that_the_kit_lacks_fails(kit, passives, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.model_header(kit, 27, "tt", passives=passives)


# deck edits

@pytest.mark.parametrize("text, count", [("foreach k 3 5\n", 0), ("foreach k 3 5 7\nforeach k 3 5 7\n", 2)])
def test_edit_that_does_not_match_one_line_fails(text, count):
    with pytest.raises(SimulationError, match=f"matches {count} lines, not one"):
        ngspice.edited(text, [(r"^foreach k 3 5 7$", "foreach k 3")])


def test_edits_apply_in_turn():
    assert ngspice.edited("a 1\nb 2\n", [(r"^a 1$", "a 3"), (r"^a 3$", "a 4")]) == "a 4\nb 2\n"
