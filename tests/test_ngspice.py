"""Run decks built from the benches, and figures read from ngspice's output."""

from pathlib import Path

import pytest

from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure, model_header

ROOT = Path(__file__).parents[1]
TRIP = ROOT / "benches" / "trip.sp"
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
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        model_header("sky130")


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
