"""Reduced against whole own extraction: bounds and broken runs."""

from pathlib import Path

import pytest

from surpa.measure import reduction
from surpa.measure.reduction import RELATIVE, TRIP_MV, Comparison, ReductionCheckError


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_figure_just_past_its_bound(share, passed, sign):
    comparison = Comparison("delay", "ns", 0.6, 0.6 * (1 + sign * share * RELATIVE), relative=RELATIVE)
    print(comparison.line())
    assert comparison.passed is passed


@pytest.mark.parametrize("difference, passed", [(0.999 * TRIP_MV, True), (1.001 * TRIP_MV, False),
                                                 (-0.999 * TRIP_MV, True), (-1.001 * TRIP_MV, False)])
def test_trip_point_just_past_its_bound(difference, passed):
    comparison = Comparison("trip point", "mV", 0.36, 0.36 + difference, absolute=TRIP_MV)
    print(comparison.line())
    assert comparison.passed is passed


def test_relative_bound_follows_the_whole_network():
    # 0.6% of the reduced figure but 0.4% of the whole one passes
    comparison = Comparison("bandwidth", "MHz", 1000.0, 1004.0, relative=RELATIVE)
    assert comparison.passed and "+0.400%" in comparison.line()


@pytest.mark.parametrize("deck, count", [("foreach step 1 2\n", 0), ("foreach step 0 1 2 3\n" * 2, 2)])
def test_edit_that_does_not_match_one_line_fails(deck, count):
    with pytest.raises(ReductionCheckError, match=f"matches {count} lines"):
        reduction.edited(deck, [(r"^foreach step 0 1 2 3$", "foreach step 1")])


def test_run_that_printed_no_figure_fails():
    with pytest.raises(ReductionCheckError, match="printed no td_ns"):
        reduction.figure({"delay": "tclk = 1e-9\n"}, "delay", "td_ns")


def test_failed_run_fails(tmp_path):
    deck = "* a deck that ngspice refuses\nR1 a\n.end\n"
    with pytest.raises(ReductionCheckError, match="broken"):
        reduction.run({"broken": (deck, tmp_path)}, workers=1)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ReductionCheckError, match="strongarm"):
        reduction.write_netlists(tmp_path, ["strongarm"], build=tmp_path / "absent")


def test_command_reports_a_missing_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reduction, "BUILD", Path(tmp_path / "absent"))
    monkeypatch.setattr(reduction.measure, "__defaults__", (None, Path(tmp_path / "absent")))
    assert reduction.main(["--work", str(tmp_path / "work")]) == 1
    assert "error: strongarm" in capsys.readouterr().err


# the full comparison's values

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},layout\n" for line in lines))
    return path


def test_values_are_compared_row_by_row(tmp_path):
    whole = reduction.read_values(write_values(tmp_path / "whole.csv", ["delay,tt,0.6,ns", "offset,tt,0.361,mV"]))
    small = reduction.read_values(write_values(tmp_path / "small.csv", ["offset,tt,0.382,mV", "delay,tt,0.6029,ns"]))
    found = {comparison.name: comparison.passed for comparison in reduction.compare_values(whole, small)}
    print(found)
    assert found == {"delay at tt": True, "offset at tt": False}


@pytest.mark.parametrize("value, passed", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_millivolt_figure_near_zero_keeps_its_floor(tmp_path, value, passed):
    whole = {("offset", "tt"): (0.0, "mV")}
    comparison, = reduction.compare_values(whole, {("offset", "tt"): (value, "mV")})
    assert comparison.passed is passed


def test_value_that_one_run_lacks_fails():
    found = reduction.compare_values({("delay", "tt"): (0.6, "ns")}, {("delay", "ss_cold"): (0.9, "ns")})
    print([comparison.line() for comparison in found])
    assert [comparison.passed for comparison in found] == [False, False]
    text = reduction.record(found, "python -m surpa.measure.reduction --full record.md", "abc1234",
                            ["whole network, atten_decide tt: ngspice had not finished after 30 minutes"])
    print(text)
    assert "| delay at tt | 0.6 | no value | | | not compared |" in text
    assert "0 of 0 compared values within their bounds, and 2 of 2 not compared" in text
    assert "- whole network, atten_decide tt: ngspice had not finished after 30 minutes" in text


def test_runs_without_a_value_are_read_from_the_log():
    log = ("atten_decide tt: ngspice had not finished after 30 minutes (patience = 3); see run.log\n"
           "row atten_decision, not measured: 3 of 3 runs gave no value: at tt, ngspice had not finished\n"
           "resarray tt: resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring\n"
           "atten ss_cold: corner_hz=1.039e+08..1.1743e+08, step_error_db=0.0019621, bw_mhz=103.9\n"
           "row delay, met: 0.877 ns (at most 1.5) at ss_cold\n")
    assert reduction.unrun(log) == ["atten_decide tt: ngspice had not finished after 30 minutes (patience = 3); "
                                    "see run.log",
                                    "resarray tt: resistor_array.spice is not an extraction of this cell: it holds "
                                    "3.358 fF of wiring"]


@pytest.mark.parametrize("lines, message", [([], "holds no values"), (["delay,tt,fast,ns"], "can't be read")])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(ReductionCheckError, match=message):
        reduction.read_values(write_values(tmp_path / "values.csv", lines))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReductionCheckError, match="No such file"):
        reduction.read_values(tmp_path / "absent.csv")


def test_relative_work_folder_is_resolved(tmp_path, monkeypatch):
    # the noise decks run in their own folders, so a relative header path would not be found there
    seen = {}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(reduction, "write_netlists", lambda work, cells, build: seen.setdefault("work", work) and {})
    with pytest.raises(KeyError):
        reduction.measure(Path("build/reduction"))
    assert seen["work"] == tmp_path / "build" / "reduction"
