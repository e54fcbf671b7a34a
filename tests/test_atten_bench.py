# Attenuator benches on a stand-in ladder of ideal resistors and switches

import math
from pathlib import Path

import pytest

from surpa import design
from surpa import kit as kits
from surpa.blocks import strongarm
from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "atten.sp"
DECIDE = ROOT / "benches" / "atten_decide.sp"
LOAD_F = 1e-12
UNIT_OHM = 500
GATE_OHM = 150
OFF_OHM = 1e12
TAPS = (8, 4, 2, 1)


def ladder(errors_db=(0, 0, 0), unit_ohm=UNIT_OHM):
    """Eight units from t0 to t8 whose taps t4, t2 and t1 miss 1/2, 1/4 and 1/8 by ERRORS_DB."""
    total = 8 * unit_ohm
    t4, t2, t1 = (ratio * 10 ** (error / 20) for ratio, error in zip((1 / 2, 1 / 4, 1 / 8), errors_db))
    return [total * t1, total * (t2 - t1)] + [total * (t4 - t2) / 2] * 2 + [total * (1 - t4) / 4] * 4


def standin(units, gates=None, swapped=False):
    """Netlist of an attenuator of ideal parts: a ladder of UNITS a side, a mux tree of switch resistances.

    GATES sets the on-resistance of a level-one switch by tap (8, 4, 2, 1) and of a level-two
    switch by group ("a" for t8 and t4, "b" for t2 and t1); None opens a switch. Each switch is a
    current source of v / R, because ngspice's own switch conducts in AC as if it were open.
    """
    gates = {**{tap: GATE_OHM for tap in TAPS}, "a": GATE_OHM, "b": GATE_OHM, **(gates or {})}
    outputs = ("outn", "outp") if swapped else ("outp", "outn")
    lines = [".subckt attenuator inp inn outp outn vcm s0 s1 vdd vss", "Emid mid vss vdd vss 0.5"]

    # one ladder a side, t0 at vcm
    for side, source, output in zip("pn", ("inp", "inn"), outputs):
        taps = ["vcm"] + [f"{side}{tap}" for tap in range(1, 8)] + [source]
        lines += [f"R{side}{unit} {taps[unit]} {taps[unit + 1]} {ohm}" for unit, ohm in enumerate(units)]

        # level one picks t8 or t4 and t2 or t1 by s0, level two picks the group by s1
        switches = [(8, taps[8], f"{side}a", "s0", False), (4, taps[4], f"{side}a", "s0", True),
                    (2, taps[2], f"{side}b", "s0", False), (1, taps[1], f"{side}b", "s0", True),
                    ("a", f"{side}a", output, "s1", False), ("b", f"{side}b", output, "s1", True)]
        for key, node_a, node_b, code, on_high in switches:
            ohm = gates[key] if gates[key] is not None else OFF_OHM
            condition = f"v({code}) > v(mid)" if on_high else f"v(mid) > v({code})"
            lines.append(f"B{side}{key} {node_a} {node_b} i = v({node_a}, {node_b}) / ({condition} ? {ohm} : {OFF_OHM})")
    lines.append(".ends attenuator")
    return "\n".join(lines) + "\n"


def hand(units, gates=None):
    """Each step's error in dB and -3 dB bandwidth in MHz from the ladder's Thevenin source."""
    gates = {**{tap: GATE_OHM for tap in TAPS}, "a": GATE_OHM, "b": GATE_OHM, **(gates or {})}
    total = sum(units)
    figures = []
    for step, tap in enumerate(TAPS):
        below = sum(units[:tap])
        source_ohm = below * (total - below) / total + gates[tap] + gates["a" if step < 2 else "b"]
        error_db = 20 * math.log10(below / total * 2 ** step)
        figures.append((error_db, 1 / (2 * math.pi * source_ohm * LOAD_F) / 1e6))
    return figures


def run_bench(tmp_path, name, netlist, kit_name=None, bench=BENCH):
    path = tmp_path / f"{name}.spice"
    path.write_text(netlist)
    print(f"running {bench.name} on {name}")
    return ngspice.run(bench_deck(bench, "attenuator", path, kit_name), tmp_path / name)


def figures(output):
    names = ["step_error_db", "bw_mhz"] + [f"{name}_{step}" for step in range(4) for name in ("step_error_db", "bw_mhz")]
    values = {name: figure(output, name) for name in names}
    print(", ".join(f"{name} {value:.5g}" for name, value in values.items()))
    return values


def assert_hand_values(values, expected):
    for step, (error_db, bw_mhz) in enumerate(expected):
        print(f"step {step}: hand error {error_db:+.5f} dB, bandwidth {bw_mhz:.3f} MHz")
        assert values[f"step_error_db_{step}"] == pytest.approx(error_db, rel=0.01, abs=1e-4)
        assert values[f"bw_mhz_{step}"] == pytest.approx(bw_mhz, rel=0.01)


# deck defaults

def test_bench_loads_each_output_with_1_pf():
    text = BENCH.read_text()
    assert ".param vdd=1.8 vicm_frac=0.5 cload=1p" in text
    assert "Cloadp outp vss {cload}" in text and "Cloadn outn vss {cload}" in text


# figures against the hand values

def test_unequal_ladder_with_kit_models(tmp_path):
    units = ladder((0.03, -0.05, 0.02))
    values = figures(run_bench(tmp_path, "unequal", standin(units), "sky130"))
    expected = hand(units)
    assert_hand_values(values, expected)
    assert values["step_error_db"] == pytest.approx(-0.05, rel=0.01)
    assert values["bw_mhz"] == pytest.approx(min(bw for _, bw in expected), rel=0.01)


@pytest.mark.parametrize("error_db, inside", [(0.101, False), (-0.101, False), (0.099, True), (-0.099, True)])
def test_step_error_at_the_limit(tmp_path, error_db, inside):
    units = ladder((0, 0, error_db))
    values = figures(run_bench(tmp_path, "step3", standin(units)))
    assert_hand_values(values, hand(units))
    assert values["step_error_db"] == pytest.approx(error_db, rel=0.01)
    assert (abs(values["step_error_db"]) <= 0.1) == inside


@pytest.mark.parametrize("bw_mhz", [99.5, 100.5])
def test_bandwidth_at_the_limit(tmp_path, bw_mhz):
    # step 1 sees the ladder's largest source, 2 units at t4, plus its two switches
    gate_ohm = (1 / (2 * math.pi * bw_mhz * 1e6 * LOAD_F) - 2 * UNIT_OHM) / 2
    gates = {4: gate_ohm, "a": gate_ohm}
    units = ladder()
    values = figures(run_bench(tmp_path, "slow", standin(units, gates)))
    assert_hand_values(values, hand(units, gates))
    assert values["bw_mhz"] == pytest.approx(bw_mhz, rel=0.01)
    assert (values["bw_mhz"] >= 100) == (bw_mhz > 100)


# worst and least picked whichever step holds them

@pytest.mark.parametrize("errors_db, worst_db", [((-0.08, 0, 0.05), -0.08), ((0.05, 0, -0.08), -0.08),
                                                 ((0.08, 0, -0.05), 0.08), ((-0.05, 0, 0.08), 0.08)])
def test_worst_step_error_keeps_its_sign(tmp_path, errors_db, worst_db):
    units = ladder(errors_db)
    values = figures(run_bench(tmp_path, "errors", standin(units)))
    assert_hand_values(values, hand(units))
    assert values["step_error_db"] == pytest.approx(worst_db, rel=0.01)


@pytest.mark.parametrize("slow_tap, slow_step", [(8, 0), (1, 3)])
def test_least_bandwidth_of_any_step(tmp_path, slow_tap, slow_step):
    gates = {slow_tap: 3000}
    units = ladder()
    expected = hand(units, gates)
    values = figures(run_bench(tmp_path, f"slow_t{slow_tap}", standin(units, gates)))
    assert_hand_values(values, expected)
    assert min(range(4), key=lambda step: expected[step][1]) == slow_step
    assert values["bw_mhz"] == pytest.approx(expected[slow_step][1], rel=0.01)


# failures, which print neither worst figure and exit non-zero

def assert_bench_fails(tmp_path, name, netlist):
    with pytest.raises(SimulationError, match="ngspice exited with"):
        run_bench(tmp_path, name, netlist)
    output = (tmp_path / name / "run.log").read_text()
    for name in ("step_error_db", "bw_mhz"):
        with pytest.raises(SimulationError, match=f"printed no {name}"):
            figure(output, name)
    return output


def test_gain_that_never_falls_3_db_fails(tmp_path):
    # at step 2 the source is under 0.2 Ohm, so the corner lies past the sweep's 100 GHz
    units = [0.1] * 8
    gates = {8: 300, 4: 300, 1: 300, 2: 0.01, "a": 300, "b": 0.01}
    output = assert_bench_fails(tmp_path, "fast_step2", standin(units, gates))
    assert "step 2: no flat gain" in output


def test_open_step_fails(tmp_path):
    # the output floats on 1 pF at step 3, so the gain at the sweep's start is already falling
    output = assert_bench_fails(tmp_path, "open_t1", standin(ladder(), {1: None}))
    assert "step 3: no flat gain" in output


def test_misnamed_cell_fails(tmp_path):
    netlist = standin(ladder()).replace("attenuator", "atten")
    assert_bench_fails(tmp_path, "misnamed", netlist)


def test_missing_netlist_or_garbled_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        bench_deck(BENCH, "attenuator", tmp_path / "absent.spice", None)
    with pytest.raises(SimulationError, match="printed no bw_mhz"):
        figure("bw_mhz_0 = 120.0\n", "bw_mhz")
    with pytest.raises(SimulationError, match="no number"):
        figure("step_error_db = nan(ind)\n", "step_error_db")


# attenuator and comparator decisions

def comparator_netlist():
    kit = kits.load("sky130")
    _, cells = design.load(ROOT / "designs" / "strongarm_sky130.toml")
    return strongarm.netlist(kit, cells["strongarm"])


@pytest.mark.parametrize("swapped, wrong", [(False, 0), (True, 8)])
def test_decisions_through_the_attenuator(tmp_path, swapped, wrong):
    netlist = standin(ladder(), swapped=swapped) + comparator_netlist()
    output = run_bench(tmp_path, "swapped" if swapped else "straight", netlist, "sky130", DECIDE)
    margins = {name: figure(output, name) for name in ("wrong", "loser_peak", "winner_peak")}
    print(margins)
    assert margins["wrong"] == wrong
