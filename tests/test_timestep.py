"""Bench time steps against 2 ps runs."""

import time
from pathlib import Path

import pytest

from surpa.measure import timestep
from surpa.measure.timestep import TimeStepError, coarsest_step, compare, deck_step
from surpa.sim.ngspice import SimulationError

ROOT = Path(__file__).parents[1]


def output(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def delay_output(td_ns, loser_peak=0.11):
    return output(td_ns=td_ns, loser_peak=f"{loser_peak} at= 6.5e-09")


# tolerances

@pytest.mark.parametrize("coarse, within", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_delay_share_just_inside_and_past_one_percent(coarse, within):
    deviations = compare("delay", delay_output(1.0), delay_output(coarse))
    print(deviations[0])
    assert deviations[0].within is within and deviations[1].within


def test_delay_share_in_both_orders():
    faster = compare("delay", delay_output(0.66), delay_output(0.65))
    slower = compare("delay", delay_output(0.65), delay_output(0.66))
    print(faster[0], slower[0], sep="\n")
    assert not faster[0].within and not slower[0].within
    assert faster[0].amount == pytest.approx(1.515, abs=0.001) and slower[0].amount == pytest.approx(1.538, abs=0.001)


def test_loser_peak_past_one_percent_fails_the_step():
    deviations = compare("delay", delay_output(1.0, 0.110), delay_output(1.0, 0.1088))
    assert [deviation.within for deviation in deviations] == [True, False]


@pytest.mark.parametrize("coarse, within", [(2.6, True), (2.6499, True), (2.6501, False), (2.5501, True), (2.5499, False)])
def test_trip_point_just_inside_and_past_0_05_mv(coarse, within):
    deviation, = compare("offset", output(vos_mv=2.6), output(vos_mv=coarse))
    print(deviation)
    assert deviation.within is within


def test_changed_decision_fails():
    reference = output(wrong=0, loser_peak=0.19, winner_peak=1.8)
    deviations = compare("vicm", reference, output(wrong=1, loser_peak=0.19, winner_peak=1.8))
    assert [deviation.within for deviation in deviations] == [False, True, True]
    deviations = compare("vicm", output(wrong=1, loser_peak=0.19, winner_peak=1.8), reference)
    assert not deviations[0].within


@pytest.mark.parametrize("reference, coarse, message", [
    (output(vos_mv=1.0), output(steps=17), "printed no vos_mv"),
    (output(steps=17), output(vos_mv=1.0), "printed no vos_mv"),
    (output(vos_mv=1.0), output(vos_mv="nan?"), "no number"),
])
def test_missing_or_garbled_figure_fails(reference, coarse, message):
    with pytest.raises(TimeStepError, match=message):
        compare("offset", reference, coarse)


def test_share_of_a_zero_reference_fails():
    deviations = compare("delay", delay_output(0.0), delay_output(0.5))
    with pytest.raises(TimeStepError, match="is 0 in the reference run"):
        deviations[0].within


def test_unknown_bench_fails():
    with pytest.raises(TimeStepError, match="no tolerances"):
        compare("kickback", "", "")


def test_coarsest_step_stops_at_the_first_miss():
    steps = ["5p", "10p", "20p", "50p"]
    assert coarsest_step(steps, [True, True, False, True]) == "10p"
    assert coarsest_step(steps, [True, True, True, True]) == "50p"
    assert coarsest_step(steps, [False, True, True, True]) is None


def test_coarsest_step_of_mismatched_lists_fails():
    with pytest.raises(TimeStepError, match="2 steps against 1 results"):
        coarsest_step(["5p", "10p"], [True])
    with pytest.raises(TimeStepError):
        coarsest_step([], [])


def test_every_bench_sets_its_own_step():
    for bench in timestep.CASES["sky130"]:
        step = deck_step(ROOT / "benches" / f"{bench}.sp")
        print(f"{bench}: {step}")
        assert step.endswith("p")


def test_deck_without_a_step_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* no step\n.param vdd=1.8\n.tran 1p 1n\n.end\n")
    with pytest.raises(TimeStepError, match="on 0 .param lines"):
        deck_step(deck)


# runs of each kit

def test_both_kits_run_the_same_benches():
    assert list(timestep.CASES["sg13g2"]) == list(timestep.CASES["sky130"])
    assert {cell for bench_cases in timestep.CASES["sg13g2"].values() for cell, _ in bench_cases} == {"strongarm"}


def test_trip_points_are_bisected_to_0_01_mv():
    for kit_name, kit_cases in timestep.CASES.items():
        resolutions = {params.get("resolution") for _, params in kit_cases["offset"]}
        print(f"{kit_name}: offset cases bisected to {resolutions} V")
        assert resolutions == {1e-5}


def test_unknown_kit_is_refused(tmp_path):
    print("asking for the made-up kit nokit")
    with pytest.raises(TimeStepError, match="no bench runs known for kit 'nokit'"):
        timestep.cases("nokit")
    with pytest.raises(TimeStepError, match="no bench runs known for kit 'nokit'"):
        timestep.run_cases(["2p"], tmp_path, tmp_path / "work", kit_name="nokit")
    assert not (tmp_path / "work").exists()


def stand_in_netlists(folder):
    for cell in ("strongarm", "strongarm_rc"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} inp inn clk outp outn vdd vss\n.ends\n")


@pytest.mark.parametrize("kit_name, supply, loads", [("sky130", "1.8", ".lib "), ("sg13g2", "1.2", "pre_osdi ")],
                         ids=["sky130", "sg13g2"])
def test_decks_take_the_kit_supply_models_and_netlist(monkeypatch, tmp_path, kit_name, supply, loads):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path)
    decks = timestep.jobs({"delay": ["2p", "10p"]}, tmp_path, tmp_path / "work", ["delay"], kit_name)
    print(f"{kit_name}: {sorted(decks)}")
    assert sorted(decks) == [("delay", 0, "10p"), ("delay", 0, "2p"), ("delay", 1, "10p"), ("delay", 1, "2p")]
    deck, folder = decks[("delay", 1, "10p")]
    assert folder == tmp_path / "work" / "delay_1_10p"
    assert f".param vdd={supply} vid=-0.001 vicm_frac=0.5" in deck.splitlines()
    assert ".param period=4n edge=50p tstep=10p" in deck.splitlines()
    assert loads in deck and f".include {(tmp_path / 'strongarm.spice').resolve()}" in deck


def test_missing_sg13g2_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SimulationError, match="strongarm.spice does not exist"):
        timestep.run_cases(["2p"], tmp_path, tmp_path / "work", ["offset"], kit_name="sg13g2")
    assert not (tmp_path / "work").exists()


# each bench at its own step against 2 ps, on each kit's extracted netlists at tt

@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def runs(request):
    kit_name = request.param
    steps = {bench: deck_step(ROOT / "benches" / f"{bench}.sp") for bench in timestep.CASES[kit_name]}
    ladder = {bench: [timestep.REFERENCE_STEP, step] for bench, step in steps.items()}
    started = time.monotonic()
    outputs = timestep.run_cases(ladder, ROOT / timestep.EXTRACTED[kit_name], ROOT / timestep.WORK[kit_name],
                                 kit_name=kit_name)
    print(f"{kit_name}: {len(outputs)} runs took {time.monotonic() - started:.1f} s")
    return kit_name, steps, outputs


@pytest.mark.extracted
@pytest.mark.parametrize("bench", list(timestep.CASES["sky130"]))
def test_bench_step_keeps_its_figures(runs, bench):
    kit_name, steps, outputs = runs
    failures = []
    for index in range(len(timestep.CASES[kit_name][bench])):
        for deviation in compare(bench, outputs[(bench, index, timestep.REFERENCE_STEP)], outputs[(bench, index, steps[bench])]):
            print(f"{kit_name} {bench} case {index} at {steps[bench]}: {deviation}")
            if not deviation.within:
                failures.append(str(deviation))
    assert not failures, failures
