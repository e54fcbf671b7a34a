# ICMR pick, FOM, and the energy bench's EDP and PDP on made-up comparators

from pathlib import Path

import pytest

from surpa.sim import ngspice
from surpa.sim.ngspice import SimulationError, bench_deck, figure

ROOT = Path(__file__).parents[1]
ICMR = ROOT / "benches" / "icmr.sp"
ENERGY = ROOT / "benches" / "energy.sp"
CASES = Path(__file__).parent / "cases" / "icmr"
VDD = 1.8

# the made-up comparator: 100 kOhm across the supply and 10 fF on the clock, 0.6 ns at VDD/2
SUPPLY_OHM = 100e3
CLOCK_F = 10e-15
DELAY_NS = 0.6


def energy_fj(period_s=4e-9):
    """Energy per decision by hand: the resistor over one period, and C VDD^2 for the clock."""
    return (VDD**2 / SUPPLY_OHM * period_s + CLOCK_F * VDD**2) * 1e15


def sweep(case, tmp_path):
    deck = bench_deck(ICMR, "strongarm", CASES / f"{case}.spice", None)
    print(f"running the icmr bench on {case}")
    output = ngspice.run(deck, tmp_path / case)
    print("\n".join(line for line in output.splitlines() if line.startswith(("icmr", "no ICMR"))))
    return output


@pytest.mark.parametrize("case, low, high", [
    ("low_side_near", 0.35, 0.80),
    ("high_side_near", 0.15, 0.65),
    ("islands", 0.35, 0.70),
    ("all_pass", 0.0, 1.0),
])
def test_widest_passing_range_around_half_vdd(tmp_path, case, low, high):
    output = sweep(case, tmp_path)
    assert figure(output, "icmr_low_v") == pytest.approx(low * VDD, abs=1e-9)
    assert figure(output, "icmr_high_v") == pytest.approx(high * VDD, abs=1e-9)
    assert figure(output, "icmr_v") == pytest.approx((high - low) * VDD, abs=1e-9)


def test_delay_just_inside_passes_and_just_past_fails(tmp_path):
    # low_side_near takes 1.45 ns at 0.35 and 0.80 VDD and 1.55 ns from 0.85 VDD up
    output = sweep("low_side_near", tmp_path)
    assert "icmr point: vicm 1.44 V, wrong 0, worst delay 1.45" in output
    assert "icmr point: vicm 1.53 V, wrong 0, worst delay 1.55" in output
    assert figure(output, "icmr_high_v") == pytest.approx(0.80 * VDD, abs=1e-9)


def test_sweep_stops_at_the_first_failure_of_each_side(tmp_path):
    output = sweep("islands", tmp_path)
    points = [line for line in output.splitlines() if line.startswith("icmr point")]
    assert len(points) == 10
    assert "vicm 0.45 V" not in output and "vicm 1.44 V" not in output


@pytest.mark.parametrize("case", ["centre_wrong", "centre_slow", "never_decides"])
def test_failure_at_half_vdd_gives_no_icmr(tmp_path, case):
    output = sweep(case, tmp_path)
    assert "no ICMR: the comparator fails at VDD/2" in output
    for name in ("icmr_v", "fom_fj_ns", "edp_fj_ns"):
        with pytest.raises(SimulationError, match=f"printed no {name}"):
            figure(output, name)


def test_range_of_one_point_gives_no_fom(tmp_path):
    output = sweep("centre_only", tmp_path)
    assert figure(output, "icmr_v") == 0
    with pytest.raises(SimulationError, match="printed no fom_fj_ns"):
        figure(output, "fom_fj_ns")


def test_fom_against_hand_calculation(tmp_path):
    # FOM = EDP VDD / ICMR with EDP = E td, the reference thesis, equation 4.19
    output = sweep("low_side_near", tmp_path)
    edp = energy_fj() * DELAY_NS
    fom = edp * VDD / (0.45 * VDD)
    print(f"hand calculation: E {energy_fj():.4g} fJ, EDP {edp:.4g} fJ ns, ICMR {0.45 * VDD:.4g} V, FOM {fom:.4g} fJ ns")
    assert figure(output, "e_fj") == pytest.approx(energy_fj(), rel=0.01)
    assert figure(output, "td_mean_ns") == pytest.approx(DELAY_NS, rel=0.01)
    assert figure(output, "edp_fj_ns") == pytest.approx(edp, rel=0.01)
    assert figure(output, "fom_fj_ns") == pytest.approx(fom, rel=0.01)

    # the bench's own figures hold the formula exactly
    assert figure(output, "fom_fj_ns") == pytest.approx(
        figure(output, "edp_fj_ns") * VDD / figure(output, "icmr_v"), rel=1e-6)


def test_edp_is_the_energy_benchs(tmp_path):
    icmr = sweep("all_pass", tmp_path)
    deck = bench_deck(ENERGY, "strongarm", CASES / "all_pass.spice", None)
    print("running the energy bench on all_pass")
    energy = ngspice.run(deck, tmp_path / "energy")
    for name in ("e_fj", "td_mean_ns", "edp_fj_ns"):
        print(f"{name}: icmr {figure(icmr, name):.6g}, energy {figure(energy, name):.6g}")
        assert figure(icmr, name) == pytest.approx(figure(energy, name), rel=1e-3)


@pytest.mark.parametrize("period_ns", [4, 8])
def test_energy_bench_pdp_and_edp_follow_the_thesis(tmp_path, period_ns):
    # the reference thesis, section 2.4.3: PDP = P td, and EDP = PDP / fck, which
    # with P = E fck is E td
    deck = bench_deck(ENERGY, "strongarm", CASES / "all_pass.spice", None, {"period": f"{period_ns}n"})
    print(f"running the energy bench on all_pass at a {period_ns} ns period")
    output = ngspice.run(deck, tmp_path / f"energy_{period_ns}")
    energy = energy_fj(period_ns * 1e-9)
    power_uw = energy / period_ns
    pdp = power_uw * DELAY_NS
    edp = pdp * period_ns
    print(f"hand calculation: E {energy:.4g} fJ, P {power_uw:.4g} uW, PDP {pdp:.4g} fJ, EDP {edp:.4g} fJ ns")
    assert figure(output, "e_fj") == pytest.approx(energy, rel=0.01)
    assert figure(output, "pdp_fj") == pytest.approx(pdp, rel=0.01)
    assert figure(output, "edp_fj_ns") == pytest.approx(edp, rel=0.01)


def test_missing_netlist_or_garbled_figure_fails():
    with pytest.raises(SimulationError, match="does not exist"):
        bench_deck(ICMR, "strongarm", CASES / "absent.spice", None)
    with pytest.raises(SimulationError, match="no number"):
        figure("icmr_v = nan(ind)\n", "icmr_v")
