"""Attenuator area search: its targets, bench reading and a short run."""

import optuna
import pytest

from surpa import design, kit as kits
from surpa.blocks import attenuator
from surpa.sizing import atten_search, search
from surpa.sim import ngspice

KITS = ("sky130", "sg13g2")

# figures that meet both targets exactly
MET = {"step_error_db": 0.08, "bw_mhz": 115.0}


def bench_output(step_error_db=-0.0001, bw_mhz=150.0):
    return f"step_error_db = {step_error_db}\nbw_mhz = {bw_mhz}\n"


def corner_figures(*pairs):
    return {name: {"step_error_db": step, "bw_mhz": bw} for name, (step, bw) in zip(atten_search.CORNERS, pairs)}


# the space

@pytest.mark.parametrize("kit_name", KITS)
def test_sampled_sizes_lie_on_the_kit_and_build(kit_name):
    kit = kits.load(kit_name)
    hand = atten_search.hand_sizes(kit_name)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=2))
    for _ in range(3):
        trial = study.ask()
        sizes = atten_search.draw(trial, kit_name, hand)
        print(kit_name, sizes)
        kit.resistor_model(sizes.resistor.w_um)
        assert sizes.gate.fingers >= 2 and sizes.inverter_n == hand.inverter_n and sizes.gate.l_um == hand.gate.l_um
        for value in (sizes.resistor.l_um, sizes.gate.wn_um, sizes.gate.wp_um):
            assert abs(value * 100 - round(value * 100)) < 1e-6
        assert attenuator.layout(kit, sizes).area_um2 > 0
        study.tell(trial, 0.0)


def test_unknown_kit_is_refused(capsys):
    with pytest.raises(search.SearchError, match="nokit"):
        atten_search.space("nokit")
    assert atten_search.main(["run", "--kit", "nokit", "--trials", "1"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_corners_come_from_the_specification():
    settings = atten_search.corners("sg13g2")
    print(settings)
    assert settings == {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.2, -40), "ff_hot": ("ff", 1.2, 125)}


def test_missing_corner_in_the_specification_fails(tmp_path):
    (tmp_path / "strongarm_sky130.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(search.SearchError, match="ss_cold"):
        atten_search.corners("sky130", tmp_path)


# targets

def test_figures_on_both_targets_are_met():
    constraints, misses = atten_search.judge(MET)
    print(constraints)
    assert not misses and all(value <= 0 for value in constraints)


@pytest.mark.parametrize("name, value", [("step_error_db", 0.0801), ("step_error_db", -0.0801), ("bw_mhz", 114.9)])
def test_figure_just_past_its_target_misses(name, value):
    constraints, misses = atten_search.judge(dict(MET, **{name: value}))
    print(name, value, misses)
    assert len(misses) == 1 and misses[0].startswith(name)
    assert 0 < constraints[atten_search.CONSTRAINTS.index(name)] < 1


def test_missing_figures_and_build_errors_rank_behind_misses():
    missed = sum(atten_search.judge({"step_error_db": 0.5, "bw_mhz": 10.0})[0])
    unreached = sum(atten_search.judge({})[0])
    unbuilt = sum(atten_search.judge({}, "ValueError: off the grid")[0])
    print(missed, unreached, unbuilt)
    assert missed < unreached < unbuilt
    assert atten_search.judge({}, "ValueError: off the grid")[1][0] == "layout: ValueError: off the grid"


@pytest.mark.parametrize("first, second", [(0.09, -0.07), (-0.07, 0.09), (-0.09, 0.07), (0.07, -0.09)])
def test_step_error_of_larger_magnitude_is_held(first, second):
    summary = atten_search.worst(corner_figures((first, 200.0), (second, 200.0), (0.0, 200.0)))
    print(first, second, summary)
    assert summary["step_error_db"] == (first if abs(first) > abs(second) else second)
    assert atten_search.judge(summary)[1]


@pytest.mark.parametrize("first, second", [(114.9, 115.1), (115.1, 114.9)])
def test_least_bandwidth_is_held(first, second):
    summary = atten_search.worst(corner_figures((0.0, 300.0), (0.0, first), (0.0, second)))
    assert summary["bw_mhz"] == 114.9 and atten_search.judge(summary)[1] == ["bw_mhz 114.9 under 115"]


def test_missing_corner_fails():
    with pytest.raises(search.SearchError, match="ff_hot"):
        atten_search.worst(corner_figures((0.0, 200.0), (0.0, 200.0)))


@pytest.mark.parametrize("output", ["", "step_error_db = 0.01\n", "bw_mhz = 150\n", "step_error_db = garbled\nbw_mhz = 150\n",
                                    bench_output(bw_mhz="nan"), bench_output(bw_mhz=-1e30)])
def test_missing_or_garbled_bench_output_fails(output):
    with pytest.raises(ngspice.SimulationError):
        atten_search.read_bench(output)


def test_trial_with_garbled_output_fails_loudly(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "attenuator bench failed: unread steps\n")
    study = atten_search.search("sky130", 1, 1, 1, f"sqlite:///{tmp_path / 'study.db'}", "garbled", tmp_path,
                                log=lambda line: None)
    trial = study.trials[0]
    print(trial.user_attrs["error"])
    assert trial.state == optuna.trial.TrialState.FAIL and not trial.user_attrs["feasible"]
    assert "no step_error_db" in trial.user_attrs["error"] and "FAILED" in capsys.readouterr().err


def test_trial_whose_ngspice_exits_with_an_error_fails(monkeypatch, tmp_path):
    def crash(deck, folder):
        raise ngspice.SimulationError(f"ngspice exited with 1 in {folder}; see run.log")

    monkeypatch.setattr(ngspice, "run", crash)
    result = atten_search.evaluate("sky130", [(0, atten_search.hand_sizes("sky130"), tmp_path)], 1)[0]
    print(result.error)
    assert "exited with 1" in result.error and not result.feasible


def test_layout_error_is_an_infeasible_trial_without_ngspice(monkeypatch, tmp_path):
    def refuse(kit, sizes, name="attenuator"):
        raise ValueError("attenuator: no free gate position")

    monkeypatch.setattr(attenuator, "layout", refuse)
    monkeypatch.setattr(ngspice, "run_all", lambda jobs, workers: pytest.fail("ngspice ran"))
    study = atten_search.search("sg13g2", 1, 1, 1, f"sqlite:///{tmp_path / 'study.db'}", "refused", tmp_path,
                                log=lambda line: None)
    trial = study.trials[0]
    print(trial.constraints, trial.user_attrs["misses"])
    assert trial.state == optuna.trial.TrialState.COMPLETE and trial.value == search.NO_AREA_UM2
    assert trial.constraints == {"build": 1.0, "step_error_db": search.NOT_REACHED, "bw_mhz": search.NOT_REACHED}
    assert not trial.user_attrs["feasible"]


# a short run with a stand-in for ngspice

def test_short_search_on_sky130(monkeypatch, tmp_path):
    # the bandwidth at each corner in turn, so that the trials miss or meet it by corner
    bandwidths = {"tt": 150.0, "ss_cold": 112.0, "ff_hot": 180.0}
    decks = []

    def run_all(jobs, workers):
        decks.extend(deck for deck, _ in jobs.values())
        return {key: bench_output(bw_mhz=bandwidths[key[1]]) for key in jobs}

    monkeypatch.setattr(ngspice, "run_all", run_all)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = atten_search.search("sky130", 3, 1, 2, storage, "short", tmp_path)
    assert len(study.trials) == 3
    built = [trial for trial in study.trials if "build_error" not in trial.user_attrs]
    assert built and len(decks) == 3 * len(built)
    assert any(".temp -40" in deck and "ss" in deck for deck in decks)
    for trial in study.trials:
        print(trial.number, trial.constraints, trial.user_attrs["misses"])
        assert trial.state == optuna.trial.TrialState.COMPLETE
        assert set(trial.constraints) == set(atten_search.CONSTRAINTS)
        assert not trial.user_attrs["feasible"]
    for trial in built:
        assert set(trial.user_attrs["corners"]) == set(atten_search.CORNERS)
        assert trial.constraints["bw_mhz"] > 0 and trial.constraints["step_error_db"] < 0
        assert trial.user_attrs["misses"] == ["bw_mhz 112 under 115"]

    # the ranking holds no feasible trial, and best refuses it
    path = tmp_path / "ranking.toml"
    assert atten_search.write_ranking(study, path, "test", "sky130") == []
    with pytest.raises(search.SearchError, match="no feasible trial"):
        atten_search.best_table(path)


def test_best_prints_the_least_area_feasible_table(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run_all", lambda jobs, workers: {key: bench_output() for key in jobs})
    study = atten_search.search("sg13g2", 3, 2, 1, f"sqlite:///{tmp_path / 'study.db'}", "best", tmp_path,
                                log=lambda line: None)
    path = tmp_path / "ranking.toml"
    ranked = atten_search.write_ranking(study, path, "python -m surpa.sizing.atten_search run --kit sg13g2", "sg13g2")
    text = atten_search.best_table(path)
    print(text)
    areas = [trial.user_attrs["figures"]["area_um2"] for trial in ranked]
    assert ranked and areas == sorted(areas)

    # the table loads back as the least-area trial's sizes
    table = tmp_path / "strongarm.toml"
    table.write_text('kit = "sg13g2"\n\n' + text)
    loaded = design.load(table)[1]["attenuator"]
    assert design.Attenuator(**{part: type(getattr(loaded, part))(**values)
                                for part, values in ranked[0].user_attrs["sizes"].items()}) == loaded


def test_garbled_ranking_fails(tmp_path):
    (tmp_path / "ranking.toml").write_text("trials = [\n")
    with pytest.raises(search.SearchError, match="cannot read"):
        atten_search.best_table(tmp_path / "ranking.toml")
