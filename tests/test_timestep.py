"""Bench time steps against fine reference runs."""

import time
from pathlib import Path

import pytest

from surpa.measure import timestep
from surpa.measure.timestep import Case, TimeStepError, coarsest_step, compare, deck_step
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
    with pytest.raises(TimeStepError, match="no tolerances for bench nobench"):
        compare("nobench", output(kick_mv=60.0), output(kick_mv=60.0))


# tolerances of the benches added to the ladder: each figure's reference value, a coarse value just
# inside its bound and one just past it
NEW_FIGURES = {
    "icmr": {"icmr_v": (0.99, 0.99, 0.94), "fom_fj_ns": (291.6, 291.6 * 1.0099, 291.6 * 1.0101)},
    "icmr_point": {"wrong": (0, 0, 1), "delay_ns": (1.047, 1.047 * 0.9901, 1.047 * 0.9899)},
    "kickback": {"kick_mv": (59.85, 59.85 * 1.0099, 59.85 * 1.0101)},
    "atten": {"step_error_db": (-0.0060, -0.0060 + 0.0099, -0.0060 + 0.0101), "bw_mhz": (113.7, 113.7 * 0.9901, 113.7 * 0.9899)},
    "atten_decide": {"wrong": (0, 0, 1), "loser_peak": (0.1385, 0.1385 * 1.0099, 0.1385 * 1.0101),
                     "winner_peak": (1.8, 1.8 * 0.9901, 1.8 * 0.9899)},
    "noise": {"high_count": (7, 8, 9), "reset_variance": (6.24e-7, 6.24e-7 * 1.0099, 6.24e-7 * 1.0101)},
}
NEW_CASES = [(figures, name) for figures, values in NEW_FIGURES.items() for name in values]


def test_new_figures_cover_their_tolerances():
    assert {figures: set(values) for figures, values in NEW_FIGURES.items()} == \
        {figures: set(timestep.TOLERANCES[figures]) for figures in NEW_FIGURES}


@pytest.mark.parametrize("figures, name", NEW_CASES, ids=[f"{figures}-{name}" for figures, name in NEW_CASES])
def test_new_figure_just_inside_and_past_its_bound(figures, name):
    reference = {figure: values[0] for figure, values in NEW_FIGURES[figures].items()}
    reference_output = output(**reference)
    for coarse, within in ((NEW_FIGURES[figures][name][1], True), (NEW_FIGURES[figures][name][2], False)):
        deviations = compare(figures, reference_output, output(**dict(reference, **{name: coarse})))
        moved = [deviation for deviation in deviations if deviation.figure == name][0]
        print(moved)
        assert moved.within is within
        assert all(deviation.within for deviation in deviations if deviation.figure != name)


@pytest.mark.parametrize("figures", ["icmr_point", "atten_decide"])
def test_new_decision_count_changed_either_way_fails(figures):
    reference = {figure: values[0] for figure, values in NEW_FIGURES[figures].items()}
    more = compare(figures, output(**reference), output(**dict(reference, wrong=2)))
    fewer = compare(figures, output(**dict(reference, wrong=2)), output(**reference))
    assert not more[0].within and not fewer[0].within


def test_missing_noise_figure_fails():
    with pytest.raises(TimeStepError, match="noise: ngspice printed no reset_variance"):
        compare("noise", output(high_count=7, reset_variance=6.2e-7), output(high_count=7))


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


def test_every_bench_sets_a_step_of_its_ladder():
    for bench in timestep.CASES["sky130"]:
        step, ladder = timestep.bench_step(bench, ROOT / "benches"), timestep.ladder(bench)
        print(f"{bench}: {ladder.parameter} {step}, against {ladder.reference}, ladder {', '.join(ladder.steps)}")
        assert step in ladder.steps


def test_ladders_run_finest_first():
    for bench in timestep.CASES["sky130"]:
        ladder = timestep.ladder(bench)
        if ladder.parameter == "points":
            sizes = [-float(value) for value in (ladder.reference,) + ladder.steps]
        else:
            sizes = [timestep.seconds(value) for value in (ladder.reference,) + ladder.steps]
        assert sizes == sorted(sizes) and len(set(sizes)) == len(sizes), bench


def test_atten_ladder_reads_the_points_a_decade():
    assert timestep.ladder("atten").parameter == "points"
    assert deck_step(ROOT / "benches" / "atten.sp", "points") == "100"


@pytest.mark.parametrize("text, seconds", [("20p", 20e-12), ("1n", 1e-9), ("5e-12", 5e-12), (" 2P ", 2e-12)])
def test_time_steps_are_read(text, seconds):
    assert timestep.seconds(text) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("text", ["20ps", "p", "", "-5p", "1u"])
def test_garbled_time_step_fails(text):
    with pytest.raises(TimeStepError, match="unreadable time step"):
        timestep.seconds(text)


def test_deck_without_a_step_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* no step\n.param vdd=1.8\n.tran 1p 1n\n.end\n")
    with pytest.raises(TimeStepError, match="on 0 .param lines"):
        deck_step(deck)


# runs of each kit

def test_both_kits_run_the_same_benches():
    assert list(timestep.CASES["sg13g2"]) == list(timestep.CASES["sky130"])
    for kit_name, kit_cases in timestep.CASES.items():
        cells = {cell for bench_cases in kit_cases.values() for case in bench_cases for cell in (case.cell, *case.cells)}
        print(f"{kit_name}: {sorted(cells)}")
        assert cells <= {"strongarm", "strongarm_rc", "attenuator"}


def test_trip_points_are_bisected_to_0_01_mv():
    for kit_name, kit_cases in timestep.CASES.items():
        resolutions = {case.params.get("resolution") for case in kit_cases["offset"]}
        print(f"{kit_name}: offset cases bisected to {resolutions} V")
        assert resolutions == {1e-5}


def test_make_checks_runs_one_case_of_each_new_bench():
    for kit_name in timestep.CASES:
        selected = timestep.cases(kit_name, checks_only=True)
        every = timestep.cases(kit_name)
        for bench in ("delay", "energy", "vicm", "offset"):
            assert selected[bench] == every[bench]
        for bench in ("icmr", "kickback", "atten", "atten_decide", "noise"):
            print(f"{kit_name} {bench}: make checks runs case {[index for index, _ in selected[bench]]} "
                  f"of {len(every[bench])}")
            assert len(selected[bench]) == 1


def test_unknown_kit_is_refused(tmp_path):
    print("asking for the made-up kit nokit")
    with pytest.raises(TimeStepError, match="no bench runs known for kit 'nokit'"):
        timestep.cases("nokit")
    with pytest.raises(TimeStepError, match="no bench runs known for kit 'nokit'"):
        timestep.run_cases(["2p"], tmp_path, tmp_path / "work", kit_name="nokit")
    assert not (tmp_path / "work").exists()


def stand_in_netlists(folder, cells=("strongarm", "strongarm_rc", "attenuator")):
    for cell in cells:
        ports = "inp inn outp outn vcm s0 s1 vdd vss" if cell == "attenuator" else "inp inn clk outp outn vdd vss"
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")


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


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_edit_fits_the_benches(monkeypatch, tmp_path, kit_name):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path)
    benches = [bench for bench in timestep.CASES[kit_name] if bench != "noise"]
    steps = {bench: [timestep.ladder(bench).reference, timestep.bench_step(bench)] for bench in benches}
    decks = timestep.jobs(steps, tmp_path, tmp_path / "work", benches, kit_name)
    print(f"{kit_name}: {len(decks)} decks")
    assert len(decks) == 2 * sum(len(timestep.CASES[kit_name][bench]) for bench in benches)
    assert not (tmp_path / "work").exists()


def test_icmr_point_runs_one_vicm_and_stops(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path)
    decks = timestep.jobs({"icmr": ["10p"]}, tmp_path, tmp_path / "work", ["icmr"], "sky130")
    whole, point = decks[("icmr", 0, "10p")][0].splitlines(), decks[("icmr", 1, "10p")][0].splitlines()
    assert "let index = 0" in whole and "let index = 1" in point
    echo = next(index for index, line in enumerate(point) if line.strip().startswith('echo "icmr point:'))
    assert [line.strip() for line in point[echo + 1:echo + 3]] == ["print wrong delay_ns", "quit"]
    assert ".param period=4n edge=50p tstep=10p" in point


@pytest.mark.parametrize("fraction, index", [(0.5, 0), (0.45, 1), (0.3, 4), (0.0, 10), (0.55, 11), (1.0, 20)])
def test_icmr_points_follow_the_sweep(fraction, index):
    assert timestep.icmr_point(fraction)[0][1] == f"let index = {index}"


@pytest.mark.parametrize("fraction", [0.42, 1.05, -0.05])
def test_vicm_off_the_icmr_sweep_fails(fraction):
    with pytest.raises(TimeStepError, match="no point of the icmr sweep"):
        timestep.icmr_point(fraction)


def test_attenuator_cases_run_one_step(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path)
    decks = timestep.jobs({"atten": ["100"], "atten_decide": ["10p"]}, tmp_path, tmp_path / "work",
                          ["atten", "atten_decide"], "sg13g2")
    sweep = decks[("atten", 1, "100")][0].splitlines()
    assert "foreach step 1" in sweep and ".param fstart=1k fstop=100g points=100" in sweep
    assert "foreach step 0 1 2 3" in decks[("atten", 0, "100")][0].splitlines()

    # the comparator's netlist follows the attenuator's, and the code is held at step 2
    decision = decks[("atten_decide", 1, "10p")][0].splitlines()
    includes = [line for line in decision if line.startswith(".include /") and line.endswith(".spice")]
    assert includes[-2:] == [f".include {(tmp_path / cell).resolve()}.spice" for cell in ("attenuator", "strongarm")]
    assert {"Vs0 s0 0 {vdd*0}", "Vs1 s1 0 {vdd*1}", ".tran {tstep} {3*period} 0 {tstep}", "foreach k 3"} <= set(decision)


@pytest.mark.parametrize("step, s0, s1", [(0, 0, 0), (1, 1, 0), (2, 0, 1), (3, 1, 1)])
def test_decision_step_sets_the_code(step, s0, s1):
    edits = dict(timestep.decision_step(step))
    assert edits[r"^Vs0 s0 0 .*$"] == f"Vs0 s0 0 {{vdd*{s0}}}" and edits[r"^Vs1 s1 0 .*$"] == f"Vs1 s1 0 {{vdd*{s1}}}"


def test_edit_that_misses_the_deck_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path)
    case = Case("attenuator", edits=(("^foreach step 0 1 2$", "foreach step 1"),))
    with pytest.raises(TimeStepError, match="matches 0 lines, not one"):
        timestep.case_deck("atten", case, tmp_path, "sky130", {"points": "100"})
    with pytest.raises(TimeStepError, match="matches 2 lines, not one"):
        timestep.edited("Vs0 s0 0 0\nVs0 s0 0 0\n", ((r"^Vs0 .*$", "Vs0 s0 0 1"),))


def test_missing_comparator_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    stand_in_netlists(tmp_path, ("attenuator",))
    with pytest.raises(SimulationError, match="strongarm.spice does not exist"):
        timestep.jobs({"atten_decide": ["10p"]}, tmp_path, tmp_path / "work", ["atten_decide"], "sky130")


def test_missing_sg13g2_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SimulationError, match="strongarm.spice does not exist"):
        timestep.run_cases(["2p"], tmp_path, tmp_path / "work", ["offset"], kit_name="sg13g2")
    assert not (tmp_path / "work").exists()


def test_noise_step_coarser_than_its_samples_fails(tmp_path):
    stand_in_netlists(tmp_path)
    case = timestep.CASES["sky130"]["noise"][0]
    with pytest.raises(TimeStepError, match="can't step by 50p, coarser than its noise samples"):
        timestep.noise_decks(case, ["1p", "50p"], tmp_path, tmp_path / "work", "sky130")
    assert not (tmp_path / "work").exists()


def test_missing_noise_netlist_fails(tmp_path):
    case = timestep.CASES["sg13g2"]["noise"][0]
    with pytest.raises(SimulationError, match="strongarm.spice does not exist"):
        timestep.noise_decks(case, ["1p", "20p"], tmp_path, tmp_path / "work", "sg13g2")


def test_noise_run_that_stopped_or_left_no_samples_fails(tmp_path):
    case = timestep.CASES["sky130"]["noise"][0]
    with pytest.raises(TimeStepError, match="timestep too small"):
        timestep.noise_figures("doAnalyses: TRAN:  Timestep too small; time = 2.005e-09\n", tmp_path, case, 1.8)
    with pytest.raises(TimeStepError, match="noise: "):
        timestep.noise_figures("ngspice-45 done\n", tmp_path, case, 1.8)
    (tmp_path / "point.raw").write_bytes(b"Title: garbled\nNo. Variables: x\n")
    with pytest.raises(TimeStepError, match="noise: "):
        timestep.noise_figures("ngspice-45 done\n", tmp_path, case, 1.8)


# each bench at its own step against its reference, on each kit's sign-off netlists at tt; a bench
# whose runs can't be set up fails alone

@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def runs(request):
    kit_name = request.param
    steps = {bench: timestep.bench_step(bench, ROOT / "benches") for bench in timestep.CASES[kit_name]}
    decks, errors = {}, {}
    for bench, step in steps.items():
        try:
            decks.update(timestep.jobs({bench: [timestep.ladder(bench).reference, step]}, ROOT / timestep.EXTRACTED[kit_name],
                                       ROOT / timestep.WORK[kit_name], [bench], kit_name, checks_only=True))
        except (TimeStepError, SimulationError) as error:
            errors[bench] = error
    print(f"{kit_name}: running {len(decks)} bench runs", flush=True)
    started = time.monotonic()
    outputs = timestep.run_decks(decks, kit_name)
    print(f"{kit_name}: {len(outputs)} runs took {time.monotonic() - started:.1f} s")
    return kit_name, steps, outputs, errors


@pytest.mark.extracted
@pytest.mark.parametrize("bench", list(timestep.CASES["sky130"]))
def test_bench_step_keeps_its_figures(runs, bench):
    kit_name, steps, outputs, errors = runs
    if bench in errors:
        pytest.fail(f"{kit_name} {bench}: {errors[bench]}")
    reference, step = timestep.ladder(bench).reference, steps[bench]
    failures = []
    for index, _ in timestep.cases(kit_name, checks_only=True)[bench]:
        for key in ((bench, index, reference), (bench, index, step)):
            if isinstance(outputs[key], Exception):
                pytest.fail(f"{kit_name} {key}: {outputs[key]}")
        for deviation in timestep.deviations(kit_name, bench, index, outputs, reference, step):
            print(f"{kit_name} {bench} case {index} at {step} against {reference}: {deviation}")
            if not deviation.within:
                failures.append(str(deviation))
    assert not failures, failures
