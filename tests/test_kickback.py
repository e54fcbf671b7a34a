# Kickback bench against hand calculations of a charge divider

from pathlib import Path

import pytest

from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "kickback.sp"
CASES = Path(__file__).parent / "cases" / "kickback"
VDD = 1.8
SOURCE_FF = 100


def divider_mv(coupling_ff):
    """Step on an input from a VDD step through the coupling capacitor onto the 100 fF source."""
    return VDD * coupling_ff / (coupling_ff + SOURCE_FF) * 1e3


def kickback(case, tmp_path):
    deck = bench_deck(BENCH, "strongarm", CASES / f"{case}.spice", None)
    print(f"running the kickback bench on {case}")
    output = ngspice.run(deck, tmp_path / case)
    figures = {name: figure(output, name) for name in ("kick_inp_mv", "kick_inn_mv", "kick_mv")}
    print(", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    return figures


def test_bench_holds_each_input_on_100_ff_through_10_megohm():
    text = BENCH.read_text()
    assert ".param rsource=10meg csource=100f" in text
    for line in ("Rsrcp srcp inp {rsource}", "Rsrcn srcn inn {rsource}", "Csrcp inp 0 {csource}", "Csrcn inn 0 {csource}"):
        assert line in text


def test_quiet_inputs_read_zero(tmp_path):
    assert kickback("quiet", tmp_path)["kick_mv"] < 1e-6


def test_clock_edges_on_both_inputs(tmp_path):
    # each edge moves the input by the divider's step, less what the 1 us source
    # constant takes back in a few ns
    figures = kickback("clock_both_1f", tmp_path)
    expected = divider_mv(1)
    print(f"hand calculation {expected:.4f} mV")
    assert figures["kick_inp_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["kick_inn_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["kick_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case, larger", [("inp_up_2f_inn_down_1f", "kick_inp_mv"),
                                          ("inp_down_1f_inn_up_2f", "kick_inn_mv")])
def test_steps_of_either_sign_on_either_input(tmp_path, case, larger):
    figures = kickback(case, tmp_path)
    smaller = "kick_inn_mv" if larger == "kick_inp_mv" else "kick_inp_mv"
    print(f"hand calculation {divider_mv(2):.4f} and {divider_mv(1):.4f} mV")
    assert figures[larger] == pytest.approx(divider_mv(2), rel=0.01)
    assert figures[smaller] == pytest.approx(divider_mv(1), rel=0.01)
    assert figures["kick_mv"] == figures[larger]


def test_step_down_alone(tmp_path):
    figures = kickback("inp_down_2f", tmp_path)
    assert figures["kick_inp_mv"] == pytest.approx(divider_mv(2), rel=0.01)
    assert figures["kick_inn_mv"] < 1e-6
    assert figures["kick_mv"] == figures["kick_inp_mv"]


def test_first_cycle_is_discarded(tmp_path):
    # the first cycle kicks by 86 mV; afterwards only the source's slow recovery is left
    print(f"first-cycle step {divider_mv(5):.4f} mV")
    assert kickback("first_cycle_only", tmp_path)["kick_mv"] < 1.0


def test_misnamed_cell_fails(tmp_path):
    deck = bench_deck(BENCH, "strongarm", CASES / "misnamed.spice", None)
    with pytest.raises(SimulationError, match="ngspice exited with"):
        ngspice.run(deck, tmp_path / "misnamed")


def test_missing_netlist_or_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        bench_deck(BENCH, "strongarm", CASES / "absent.spice", None)
    with pytest.raises(SimulationError, match="printed no kick_mv"):
        figure("kick_inp_mv = 1.0\n", "kick_mv")
    with pytest.raises(SimulationError, match="no number"):
        figure("kick_mv = failed\n", "kick_mv")
