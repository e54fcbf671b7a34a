# Hand sizing from the delay model and the mismatch fit

import shutil
from pathlib import Path

import pytest

from surpa import design
from surpa.sizing import hand, search
from surpa.sizing.hand import Figures, HandError

ROOT = Path(__file__).parents[1]


def met(**changes):
    values = dict(offset_mv=20.0, noise_mv=0.5, delay_ns=0.9, delay_low_ns=1.2)
    values.update(changes)
    return Figures(**values)


# targets

@pytest.mark.parametrize("name, value", [("offset_mv", 32.0), ("noise_mv", 1.05), ("delay_ns", 1.2), ("delay_low_ns", 1.5)])
def test_target_met_and_just_missed(name, value):
    assert met(**{name: value}).misses() == []
    assert met(**{name: value * 1.001}).misses() == [name]


def test_worst_miss_comes_first_in_both_orders():
    # 40 mV is 1.25 times its target, 1.3 ns 1.083 times
    print(met(offset_mv=40.0, delay_ns=1.3).misses(), met(offset_mv=33.0, delay_ns=1.5).misses())
    assert met(offset_mv=40.0, delay_ns=1.3).misses() == ["offset_mv", "delay_ns"]
    assert met(offset_mv=33.0, delay_ns=1.5).misses() == ["delay_ns", "offset_mv"]


# widening

def test_widening_steps_the_width_then_the_fingers():
    bounds = search.space("sky130").devices["tail"]
    devices = {"tail": design.Device(0.42, 0.15, 4)}
    wider = hand._widen(devices, "tail", bounds, 10)
    print(wider["tail"])
    assert wider["tail"] == design.Device(0.46, 0.15, 4)
    at_bound = {"tail": design.Device(4.0, 0.15, 4)}
    assert hand._widen(at_bound, "tail", bounds, 10)["tail"] == design.Device(0.42, 0.15, 8)
    assert hand._widen({"tail": design.Device(4.0, 0.15, 8)}, "tail", bounds, 10) is None


def test_sizing_stops_when_every_target_is_met(monkeypatch):
    # stand-in figures: the delay falls with the tail's total width
    def figures(kit_name, devices, fit=None):
        width = devices["tail"].w_um * devices["tail"].fingers
        return met(delay_ns=2.0 / width)

    monkeypatch.setattr(hand, "figures", figures)
    devices, found = hand.size("sky130", fit=object(), report=lambda line: None)
    print(devices["tail"], found)
    assert found.delay_ns <= 1.2 and devices["tail"].w_um * devices["tail"].fingers >= 2.0 / 1.2
    assert devices["input"].l_um == pytest.approx(0.30)


def test_target_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(hand, "figures", lambda kit_name, devices, fit=None: met(noise_mv=2.0))
    with pytest.raises(HandError, match="noise_mv is missed"):
        hand.size("sg13g2", fit=object(), report=lambda line: None)


def test_unknown_kit_is_refused():
    print("asking for the made-up kit nokit")
    with pytest.raises(search.SearchError, match="nokit"):
        hand.wiring("nokit")


# design file

def copy_design(tmp_path, kit_name="sky130"):
    path = tmp_path / f"strongarm_{kit_name}.toml"
    shutil.copy(ROOT / "designs" / f"strongarm_{kit_name}.toml", path)
    text = path.read_text()
    start = text.find(f"\n# Hand baseline")
    if start >= 0:
        path.write_text(text[:start + 1])
    return path


def test_hand_table_is_appended_then_replaced(tmp_path):
    path = copy_design(tmp_path)
    _, cells = design.load(path)
    first = dict(cells["strongarm"])
    hand.write(path, first, ["first"])
    second = dict(first, tail=design.Device(0.5, 0.15, 8))
    hand.write(path, second, ["second"])
    _, cells = design.load(path)
    text = path.read_text()
    print(text)
    assert cells["strongarm_hand"] == second and cells["strongarm"] == first
    assert text.count("[strongarm_hand]") == 1 and "# second" in text and "# first" not in text


def test_two_hand_tables_or_a_missing_file_fail(tmp_path):
    path = copy_design(tmp_path)
    _, cells = design.load(path)
    hand.write(path, cells["strongarm"], ["one"])
    path.write_text(path.read_text() + "\n" + path.read_text().split("# one\n")[1])
    with pytest.raises((HandError, design.DesignError)):
        hand.write(path, cells["strongarm"], ["again"])
    with pytest.raises(HandError, match="No such file"):
        hand.write(tmp_path / "missing.toml", cells["strongarm"], ["none"])


# both kits on the model

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_hand_sizing_meets_the_targets_by_the_model(kit_name):
    devices, found = hand.size(kit_name)
    print(kit_name, found)
    assert not found.misses()
    for name, bounds in search.space(kit_name).devices.items():
        assert bounds.w_nm[0] <= round(devices[name].w_um * 1000) <= bounds.w_nm[1]
        assert round(devices[name].w_um * 1000) % search.space(kit_name).grid_nm == 0
