"""Area search: its space, targets, a short run and its failures."""

import json
import math
import sys
import types
from pathlib import Path

import optuna
import pytest

import surpa.sizing
from surpa import design, kit as kits
from surpa.blocks import strongarm
from surpa.sizing import search
from surpa.sim import ngspice

ROOT = Path(__file__).parents[1]
KITS = ("sky130", "sg13g2")

# figures that meet every target exactly
MET = {"area_um2": 200.0, "offset_mv": 32.0, "noise_mv": 1.05, "delay_ns": 1.2, "delay_low_ns": 1.5,
       "energy_fj": 220.0, "wrong": 0, "wrong_low": 0}


def stand_in(monkeypatch, offsets_mv=(20.0,), noise_mv=0.8):
    """Stand-ins for the delay model and the mismatch fit; the offsets are given in turn, the last repeated."""
    calls = []
    model = types.ModuleType("surpa.sizing.model")
    model.estimate = lambda kit_name, devices, **options: types.SimpleNamespace(
        preamp_gain=5.0, noise_sigma_mv=noise_mv, delay_ns=0.5)
    mismatch = types.ModuleType("surpa.sizing.mismatch")

    def offset_estimate_mv(kit_name, devices, preamp_gain, fit=None):
        calls.append(kit_name)
        return offsets_mv[min(len(calls), len(offsets_mv)) - 1]

    mismatch.offset_estimate_mv = offset_estimate_mv
    for name, module in (("model", model), ("mismatch", mismatch)):
        monkeypatch.setitem(sys.modules, f"surpa.sizing.{name}", module)
        monkeypatch.setattr(surpa.sizing, name, module, raising=False)
    return calls


def sampled_points(kit_name, count, seed=3):
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=seed))
    fixed = search.fixed_devices(kit_name)
    for _ in range(count):
        trial = study.ask()
        yield search.draw(trial, kit_name, fixed)
        study.tell(trial, 0.0)


def bound_points(kit_name, end):
    """Every device at the least (END 0) or the greatest (END 1) of its bounds."""
    kit_space = search.space(kit_name)
    fixed = search.fixed_devices(kit_name)
    devices = dict(fixed)
    for name, bounds in kit_space.devices.items():
        devices[name] = design.Device(bounds.w_nm[end] / 1000, bounds.l_nm[end] / 1000, bounds.fingers[end],
                                      fixed[name].dummies)
    return devices


# the search space

@pytest.mark.parametrize("kit_name", KITS)
def test_every_sampled_point_builds_on_the_grid(kit_name):
    kit = kits.load(kit_name)
    grid_nm = search.space(kit_name).grid_nm
    points = list(sampled_points(kit_name, 30)) + [bound_points(kit_name, 0), bound_points(kit_name, 1)]
    for number, devices in enumerate(points):
        for name, device in devices.items():
            for size in (device.w_um, device.l_um):
                assert round(size * 1000) % grid_nm == 0 and abs(size * 1000 - round(size * 1000)) < 1e-6, (name, size)
            if kit_name == "sg13g2":
                assert device.w_um >= 0.3, (name, device)
        assert devices["input"].fingers % 4 == 0 and devices["tail"].fingers % 4 == 0
        assert devices["latch_n"].fingers in (2, 4) and devices["latch_p"].fingers in (2, 4)
        area = strongarm.layout(kit, devices).area_um2
        print(f"{kit_name} point {number}: {area:.1f} um2")
    assert grid_nm == {"sky130": 10, "sg13g2": 10}[kit_name]


def test_unknown_kit_is_refused(capsys):
    with pytest.raises(search.SearchError, match="no search space for kit 'nokit'"):
        search.space("nokit")
    with pytest.raises(search.SearchError, match="nokit"):
        search.fixed_devices("nokit")
    assert search.main(["run", "--kit", "nokit", "--trials", "1"]) == 1
    assert "nokit" in capsys.readouterr().err


# targets

def test_figures_on_every_target_are_feasible():
    constraints, misses = search.judge(MET)
    print(constraints)
    assert not misses
    assert all(value <= 0 for value in constraints)


@pytest.mark.parametrize("name, over", [
    ("offset_mv", 32.01), ("noise_mv", 1.051), ("delay_ns", 1.201), ("delay_low_ns", 1.501),
    ("energy_fj", 220.1), ("wrong", 1), ("wrong_low", 1), ("delay_ns", math.inf), ("delay_low_ns", math.inf),
])
def test_figure_just_past_its_target_is_infeasible(name, over):
    constraints, misses = search.judge(dict(MET, **{name: over}))
    print(name, over, misses)
    assert len(misses) == 1 and misses[0].startswith(name)
    assert constraints[search.CONSTRAINTS.index(name)] > 0


def test_trial_that_got_further_ranks_ahead():
    stopped = dict(MET, offset_mv=33.0)
    for name in ("delay_ns", "delay_low_ns", "energy_fj", "wrong", "wrong_low"):
        del stopped[name]
    undecided = dict(MET, delay_low_ns=math.inf)
    del undecided["energy_fj"], undecided["wrong"], undecided["wrong_low"]
    faster, slower = dict(undecided, delay_ns=0.6), dict(undecided, delay_ns=1.1)
    decided = dict(MET, energy_fj=400.0, wrong=2)
    scores = [sum(value for value in search.judge(figures)[0] if value > 0)
              for figures in (stopped, slower, faster, decided)]
    print(scores)
    assert scores == sorted(scores, reverse=True) and len(set(scores)) == 4


def test_build_error_is_infeasible():
    constraints, misses = search.judge({}, "ValueError: off the grid")
    assert constraints[0] == 1.0 and misses == ["layout: ValueError: off the grid"]


def trial_result(runs, offset_mv=20.0, noise_mv=0.8):
    return search.Result(0, {}, area_um2=200.0, offset_mv=offset_mv, noise_mv=noise_mv, runs=runs)


FULL_RUNS = {"delay_p1": 1.0, "delay_m1": 1.0, "delay_low_p1": 1.4, "delay_low_m1": 1.4, "wrong_0.5": 0,
             "wrong_0.8": 0, "wrong_low_0.5": 0, "wrong_low_0.8": 0, "energy": 150.0}


@pytest.mark.parametrize("first, second", [(1.19, 1.21), (1.21, 1.19), (1.0, math.inf), (math.inf, 1.0)])
def test_worse_delay_sign_is_held_to_the_target(first, second):
    result = trial_result(dict(FULL_RUNS, delay_p1=first, delay_m1=second))
    print(first, second, result.summary()["delay_ns"], result.judged()[1])
    assert result.summary()["delay_ns"] == max(first, second)
    assert not result.feasible


@pytest.mark.parametrize("first, second", [(1.49, 1.51), (1.51, 1.49)])
def test_worse_low_supply_delay_is_held_to_the_target(first, second):
    result = trial_result(dict(FULL_RUNS, delay_low_p1=first, delay_low_m1=second))
    assert result.summary()["delay_low_ns"] == 1.51 and not result.feasible


@pytest.mark.parametrize("run, name", [("wrong_0.5", "wrong"), ("wrong_0.8", "wrong"), ("wrong_low_0.5", "wrong_low"),
                                       ("wrong_low_0.8", "wrong_low")])
def test_one_wrong_decision_anywhere_is_infeasible(run, name):
    result = trial_result(dict(FULL_RUNS, **{run: 1}))
    assert result.summary()[name] == 1 and not result.feasible


def test_held_apart_figures_are_recorded_but_gate_nothing():
    held = search.HELD_APART["sky130"]
    missed = dict(MET, delay_low_ns=math.inf, wrong_low=3)
    constraints, misses = search.judge(missed, held=held)
    print(constraints, misses)
    assert not misses and all(value <= 0 for value in constraints)
    assert [line.split()[0] for line in search.judge(missed)[1]] == ["delay_low_ns", "wrong_low"]

    # a held kit still holds every binding target
    for name, over in (("energy_fj", 220.1), ("delay_ns", 1.201), ("wrong", 1)):
        assert search.judge(dict(missed, **{name: over}), held=held)[1][0].startswith(name)
    runs = dict(FULL_RUNS, delay_low_p1=math.inf, **{"wrong_low_0.5": 2})
    assert search.Result(0, {}, area_um2=200.0, offset_mv=20.0, noise_mv=0.8, runs=runs, held=held).feasible
    assert not trial_result(runs).feasible


def test_full_runs_within_targets_are_feasible_and_missing_runs_are_not():
    assert trial_result(dict(FULL_RUNS)).feasible
    partial = dict(FULL_RUNS)
    del partial["energy"]
    assert not trial_result(partial).feasible
    assert not trial_result(dict(FULL_RUNS), offset_mv=None).feasible


# ngspice output

DELAY_OUTPUT = "tclk = 6.025e-09\ntd_ns = 1.02018\nloser_peak = 0.01 at= 8e-09\n"
UNDECIDED = ("td_ns = failed\n\nError: measure  twin  when(WHEN) : out of interval\n"
             " .meas tran twin when v(win)= 9.0e-01 rise= last from= 6.0e-09 to= 8.0e-09 failed!\n")


def test_delay_is_read_and_an_undecided_run_is_infinite():
    assert search.read_delay(DELAY_OUTPUT) == pytest.approx(1.02018)
    assert search.read_delay(UNDECIDED) == math.inf


@pytest.mark.parametrize("reader, output", [
    (search.read_delay, ""),
    (search.read_delay, "td_ns = failed\n"),
    (search.read_delay, "td_ns = 1.2.3\n"),
    (search.read_delay, "td_ns = nan\n"),
    (search.read_wrong, "wrong = 0.5\n"),
    (search.read_wrong, "loser_peak = 0.1\n"),
    (search.read_energy, "e_fj = -3\n"),
    (search.read_energy, "e_fj = garbled\n"),
])
def test_missing_or_garbled_output_fails(reader, output):
    with pytest.raises(ngspice.SimulationError):
        reader(output)


@pytest.mark.parametrize("output", ["", "td_ns = garbled\n", "wrong = 1e\n"])
def test_trial_with_garbled_output_fails_loudly(monkeypatch, tmp_path, capsys, output):
    stand_in(monkeypatch)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: output)
    study = search.search("sky130", 1, 1, 1, f"sqlite:///{tmp_path / 'study.db'}", "garbled", folder=tmp_path,
                          log=lambda line: None)
    trial = study.trials[0]
    print(trial.user_attrs.get("error"))
    assert trial.state == optuna.trial.TrialState.FAIL
    assert "delay" in trial.user_attrs["error"] and not trial.user_attrs["feasible"]
    assert "FAILED" in capsys.readouterr().err
    assert search.ranking(study) == [] and len(search.failed(study)) == 1


def test_trial_whose_ngspice_exits_with_an_error_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch)

    def crash(deck, folder):
        raise ngspice.SimulationError(f"ngspice exited with 1 in {folder}; see run.log")

    monkeypatch.setattr(ngspice, "run", crash)
    result = search.evaluate("sky130", [(0, search.fixed_devices("sky130"), tmp_path)], 1)[0]
    assert "exited with 1" in result.error and not result.feasible


def test_trial_missing_an_estimate_stops_before_ngspice(monkeypatch, tmp_path):
    stand_in(monkeypatch, offsets_mv=(32.5,))
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: pytest.fail("ngspice ran"))
    result = search.evaluate("sky130", [(0, search.fixed_devices("sky130"), tmp_path)], 1)[0]
    assert result.runs == {} and result.judged()[1] == ["offset_mv 32.5 over 32"]


# a short search with ngspice

# sizes that reach every run at ss_cold on SKY130; they miss only the energy target
REACHES_EVERY_RUN = {"input_w_10nm": 300, "input_l_10nm": 15, "input_fingers": 4, "tail_w_10nm": 100,
                     "tail_fingers": 4, "latch_n_w_10nm": 80, "latch_n_l_10nm": 15, "latch_n_fingers": 2,
                     "latch_p_w_10nm": 100, "latch_p_l_10nm": 15, "latch_p_fingers": 2, "reset_w_10nm": 50}


def test_short_search_on_sky130(monkeypatch, tmp_path):
    # only the first trial's estimates meet the targets, so that one trial runs ngspice
    stand_in(monkeypatch, offsets_mv=(20.0, 40.0))
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    optuna.create_study(storage=storage, study_name="short").enqueue_trial(REACHES_EVERY_RUN)
    study = search.search("sky130", 3, 1, 2, storage, "short", folder=tmp_path)
    assert len(study.trials) == 3
    first = study.trials[0]
    print(first.user_attrs)
    assert set(first.user_attrs["runs"]) == set(FULL_RUNS)
    assert all(key in first.user_attrs["figures"] for key in MET)
    assert set(first.constraints) == set(search.CONSTRAINTS) and first.constraints["delay_low_ns"] <= 0
    assert first.constraints["energy_fj"] > 0
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in study.trials)
    assert all(not trial.user_attrs["feasible"] for trial in study.trials[1:])

    # the ranking holds the feasible trials alone
    ranked = search.write_ranking(study, tmp_path / "ranking.toml", "test", "sky130")
    data = search.read_ranking(tmp_path / "ranking.toml")
    assert data["trials"] == 3 and data["feasible"] == len(ranked) == len(data.get("trial", []))
    assert data["closest"][0]["number"] == 0 and data["closest"][0]["misses"][0].startswith("energy_fj")


def test_ranking_lists_feasible_trials_least_area_first(tmp_path):
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=1), study_name="ranked")
    fixed = search.fixed_devices("sg13g2")
    drawn = {}
    for area, runs in ((250.0, FULL_RUNS), (180.0, FULL_RUNS), (120.0, dict(FULL_RUNS, energy=230.0)), (210.0, FULL_RUNS)):
        trial = study.ask()
        devices = search.draw(trial, "sg13g2", fixed)
        result = search.Result(trial.number, devices, area_um2=area, offset_mv=20.0, noise_mv=0.8, runs=runs)
        search._tell(study, trial, result)
        drawn[trial.number] = devices
    search.write_ranking(study, tmp_path / "ranking.toml", "python -m surpa.sizing.search run --kit sg13g2", "sg13g2")
    text = (tmp_path / "ranking.toml").read_text()
    print(text[:400])
    data = search.read_ranking(tmp_path / "ranking.toml")
    assert text.startswith("# python -m surpa.sizing.search run")
    assert [trial["number"] for trial in data["trial"]] == [1, 3, 0]
    assert [trial["area_um2"] for trial in data["trial"]] == [180.0, 210.0, 250.0]
    for trial in data["trial"]:
        assert search.devices_of(trial["strongarm"]) == drawn[trial["number"]]
        assert trial["energy_fj"] == 150.0 and trial["wrong"] == 0 and isinstance(trial["wrong"], int)


# design files

@pytest.mark.parametrize("kit_name", KITS)
def test_design_table_round_trips(tmp_path, kit_name):
    points = [search.fixed_devices(kit_name), bound_points(kit_name, 0), next(sampled_points(kit_name, 1, seed=5))]
    for devices in points:
        path = tmp_path / "strongarm.toml"
        path.write_text(f'kit = "{kit_name}"\n\n' + search.design_table(devices))
        loaded_kit, cells = design.load(path)
        assert loaded_kit == kit_name and cells["strongarm"] == devices


def test_sizes_replace_only_the_strongarm_table():
    head = '# StrongARM comparator\nkit = "sg13g2"\n\n'
    table = search.design_table(search.fixed_devices("sg13g2"))
    tail = "\n# Hand baseline\n[strongarm_hand]\n" + table.split("\n", 1)[1]
    devices = bound_points("sg13g2", 1)
    replaced = search.with_sizes(head + table + tail, devices)
    print(replaced)
    assert replaced == head + search.design_table(devices) + tail
    with pytest.raises(search.SearchError, match="no \\[strongarm\\] table"):
        search.with_sizes(head + tail, devices)


def test_wiring_is_added_on_each_net_and_the_imbalance_on_p_alone():
    devices = search.fixed_devices("sky130")
    plain = search.wired_netlist("sky130", devices)
    skewed = search.wired_netlist("sky130", devices, 0.03)
    for net in search.WIRED_NETS:
        assert f"Cwire_{net} {net} vss" in plain
    assert "Cwire_xp_xq xp xq 2.570f" in plain and "Cimbalance" not in plain
    assert "Cimbalance p vss 0.030f" in skewed
    assert skewed.index("Cimbalance") < skewed.index(".ends strongarm")
    with pytest.raises(Exception, match="nokit"):
        search.wired_netlist("nokit", devices)


def test_coupling_folds_the_pieces_of_a_net(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(".subckt cut p q\nC1 p__1 q 1f\nC2 q__3 p 0.5f\nC3 p vss 2f\n.ends cut\n")
    totals = search._coupling_af(netlist)
    assert float(totals[frozenset(("p", "q"))]) == pytest.approx(1500)


# confirmation

LOW_MET = {"delay_low_supply": 1.45, "decision_low_supply": 0}

def report(statuses):
    items = [{"name": name, "status": status, "text": f"{name} text"} for name, status in statuses.items()]
    figures = {f"spec.{name}": 1.0 for name in statuses}
    return json.dumps({"checks": {"spec": {"items": items}}, "figures": figures})


@pytest.mark.parametrize("kit_name", KITS)
def test_confirmation_needs_every_binding_row(tmp_path, kit_name):
    limits = ROOT / "signoff" / f"strongarm_{kit_name}.limits.toml"
    path = tmp_path / "report.json"
    rc = (True, ["rc offset: pass"]) if kit_name == "sky130" else None

    path.write_text(report({name: "pass" for name in search.BINDING_ROWS}))
    rows = search.binding_rows(path, limits)
    print(rows)
    assert search.problems_of(kit_name, rows, rc, LOW_MET) == []
    assert rows["delay"][1] == "at most 1.5 ns"

    path.write_text(report({name: "fail" if name == "noise" else "pass" for name in search.BINDING_ROWS}))
    assert search.problems_of(kit_name, search.binding_rows(path, limits), rc, LOW_MET) == ["noise: fail, noise text"]

    path.write_text(report({name: "pass" for name in search.BINDING_ROWS if name != "area"}))
    assert "area: missing" in search.problems_of(kit_name, search.binding_rows(path, limits), rc, LOW_MET)[0]

    path.write_text("{ garbled")
    with pytest.raises(search.SearchError):
        search.binding_rows(path, limits)


def test_confirmation_on_sky130_needs_the_rc_offset_check():
    rows = {name: (1.0, "", "pass", "") for name in search.BINDING_ROWS}
    assert search.problems_of("sky130", rows, None, LOW_MET) == ["the RC offset check did not run"]
    assert search.problems_of("sky130", rows, (False, ["rc offset: FAIL"]), LOW_MET) == ["the RC offset check did not pass"]
    assert search.problems_of("sg13g2", rows, None, LOW_MET) == []


@pytest.mark.parametrize("stretch, problem", [
    ({"delay_low_supply": 1.5, "decision_low_supply": 0}, None),
    ({"delay_low_supply": 1.5015, "decision_low_supply": 0}, "delay_low_supply: 1.502 over"),
    ({"delay_low_supply": 1.2, "decision_low_supply": 1}, "decision_low_supply: 1 over"),
    ({"delay_low_supply": 1.2}, "decision_low_supply: no figure"),
    (None, "delay_low_supply: no figure"),
])
def test_confirmation_holds_the_low_supply_targets(stretch, problem):
    rows = {name: (1.0, "", "pass", "") for name in search.BINDING_ROWS}
    problems = search.problems_of("sg13g2", rows, None, stretch)
    print(problems)
    assert (problems == []) if problem is None else any(line.startswith(problem) for line in problems)

    # SKY130 holds them apart, so they keep no trial from being confirmed there
    assert search.problems_of("sky130", rows, (True, ["rc offset: pass"]), stretch) == []


def test_confirmation_says_whether_the_design_file_holds_the_sizes():
    fixed = search.fixed_devices("sg13g2")
    other = dict(fixed, reset=design.Device(fixed["reset"].w_um + 0.01, fixed["reset"].l_um, 1))
    rows = {name: (1.0, "at most 2", "pass", "") for name in search.BINDING_ROWS}
    for devices, line in ((fixed, "These sizes are the [strongarm] table of designs/strongarm_sg13g2.toml."),
                          (other, "The sizes below are not yet in the design file.")):
        record = {"trial": 7, "devices": devices, "folder": "confirm_7", "commands": ["signoff run"], "rows": rows,
                  "rc": None, "passed": True, "problems": [], "estimates": {}}
        text = search.confirmation_text("sg13g2", [record], "confirm", "run", {}, "abc1234", fixed)
        print(text)
        assert line in text.splitlines()


@pytest.mark.parametrize("kit_name", KITS)
def test_study_can_start_from_the_design_file(kit_name):
    fixed = search.fixed_devices(kit_name)
    study = optuna.create_study()
    study.enqueue_trial(search.parameters_of(kit_name, fixed))
    assert search.draw(study.ask(), kit_name, fixed) == fixed

    # sizes off the grid or past a bound are no start
    off_grid = dict(fixed, latch_n=design.Device(fixed["latch_n"].w_um + 0.005, fixed["latch_n"].l_um, 2))
    wide = dict(fixed, reset=design.Device(1.5, fixed["reset"].l_um, 1))
    assert search.parameters_of(kit_name, off_grid) is None and search.parameters_of(kit_name, wide) is None


def test_benchmark_ratio_and_least_violation():
    outcome = {("tpe", 1): (200.0, 5, 0, 0.0), ("random", 1): (250.0, 2, 0, 0.0),
               ("tpe", 2): (None, 0, 0, 0.4), ("random", 2): (240.0, 1, 1, 0.0)}
    text = search.benchmark_text("sg13g2", 20, [1, 2], outcome, "python -m surpa.sizing.search benchmark", 3.0)
    print(text)
    assert "| 1 | 200.0 | 5 | 250.0 | 2 | 0.800 | 0.000 | 0.000 |" in text
    assert "| 2 | none | 0 | 240.0 | 1 | undefined | 0.400 | 0.000 |" in text
    assert "geometric mean of the ratios over 1 seed is 0.800" in text and "1 trial failed" in text
    assert "on 2 workers" in text and "held to no target" not in text

    # SKY130 holds its 0.9 VDD figures apart, and the text says so
    text = search.benchmark_text("sky130", 20, [1], outcome, "benchmark", 3.0, workers=3)
    assert "on 3 workers" in text and "held to no target" in text

    # the commit is the one read when the run started
    text = search.benchmark_text("sg13g2", 20, [1], outcome, "benchmark", 3.0, revision="abc1234 with local changes")
    assert "started at commit abc1234 with local changes" in text
