# Error-function fit of decision counts

import numpy as np
import pytest
from scipy import stats

from surpa.measure import erf_fit
from surpa.measure.erf_fit import FitError, fit

SIGMA_MV = 0.5
MEAN_MV = 0.3
DECISIONS = 200


def drawn_counts(seed, points=9, span_sigmas=2.5):
    """Binomial counts of a sweep about MEAN_MV with true SIGMA_MV."""
    rng = np.random.default_rng(seed)
    vid = MEAN_MV + np.linspace(-span_sigmas, span_sigmas, points) * SIGMA_MV
    highs = rng.binomial(DECISIONS, stats.norm.cdf((vid - MEAN_MV) / SIGMA_MV))
    return vid, highs, [DECISIONS] * points


# recovery of known sigma and mean

def test_drawn_counts_give_back_sigma_and_mean():
    vid, highs, decisions = drawn_counts(seed=1)
    found = fit(vid, highs, decisions)
    print(f"highs {highs.tolist()}")
    print(f"sigma {found.sigma_mv:.4f} +- {found.sigma_error_mv:.4f} mV (true {SIGMA_MV}), "
          f"mean {found.mean_mv:.4f} +- {found.mean_error_mv:.4f} mV (true {MEAN_MV})")
    assert abs(found.sigma_mv - SIGMA_MV) < 2 * found.sigma_error_mv
    assert abs(found.mean_mv - MEAN_MV) < 2 * found.mean_error_mv
    assert found.relative_error < 0.06


def test_standard_errors_cover_the_truth_as_often_as_they_should():
    # within one standard error about 68% of the time and within two about 95%, over 400 seeds
    sigma_errors, mean_errors = [], []
    for seed in range(400):
        found = fit(*drawn_counts(seed))
        sigma_errors.append(abs(found.sigma_mv - SIGMA_MV) / found.sigma_error_mv)
        mean_errors.append(abs(found.mean_mv - MEAN_MV) / found.mean_error_mv)
    for name, errors in (("sigma", np.array(sigma_errors)), ("mean", np.array(mean_errors))):
        one, two = np.mean(errors < 1), np.mean(errors < 2)
        print(f"{name}: {one:.1%} within one standard error, {two:.1%} within two")
        assert 0.60 < one < 0.76
        assert 0.91 < two < 0.98


def test_points_in_both_orders_fit_alike():
    vid, highs, decisions = drawn_counts(seed=2)
    rising = fit(vid, highs, decisions)
    falling = fit(vid[::-1], highs[::-1], decisions[::-1])
    print(f"ascending {rising.sigma_mv:.6f} mV, descending {falling.sigma_mv:.6f} mV")
    assert falling.sigma_mv == pytest.approx(rising.sigma_mv, rel=1e-9)
    assert falling.mean_mv == pytest.approx(rising.mean_mv, abs=1e-9)
    assert falling.sigma_error_mv == pytest.approx(rising.sigma_error_mv, rel=1e-9)


def test_exact_fractions_give_back_sigma_and_mean():
    vid = np.linspace(-1.0, 1.0, 9)
    highs = 1000 * stats.norm.cdf((vid - 0.1) / 0.4)
    found = fit(vid, np.round(highs), [1000] * 9)
    print(f"sigma {found.sigma_mv:.4f} mV, mean {found.mean_mv:.4f} mV")
    assert found.sigma_mv == pytest.approx(0.4, rel=0.01)
    assert found.mean_mv == pytest.approx(0.1, abs=0.005)


# fits that decide nothing

def test_one_point_between_the_bounds_fails():
    # the design review's case: a trip point 3 mV off centre, sigma 0.5 mV
    vid = np.linspace(-2.0, 2.0, 9)
    for highs in ([0, 0, 0, 0, 0, 0, 0, 0, 5], [0, 0, 0, 0, 0, 0, 0, 30, 200], [0, 0, 0, 0, 0, 0, 12, 200, 200]):
        print(f"highs {highs}")
        with pytest.raises(FitError, match="points lie between"):
            fit(vid, highs, [DECISIONS] * 9)


def test_two_points_between_the_bounds_fail_and_three_pass():
    vid = np.linspace(-2.0, 2.0, 9)
    with pytest.raises(FitError, match="2 of 9 points"):
        fit(vid, [0, 0, 0, 0, 0, 20, 180, 200, 200], [DECISIONS] * 9)
    found = fit(vid, [0, 0, 0, 0, 10, 100, 190, 200, 200], [DECISIONS] * 9)
    print(f"three points: sigma {found.sigma_mv:.4f} +- {found.sigma_error_mv:.4f} mV")
    assert found.informative == 3


def test_bounds_count_as_between():
    assert erf_fit.informative_points([10, 190, 9, 191], [200] * 4) == 2


# standard error just under and just over 10%

@pytest.mark.parametrize("decisions, highs, passes", [
    (53, [1, 8, 26, 45, 52], True),     # 9.94%
    (52, [1, 8, 26, 44, 51], False),    # 10.02%
])
def test_standard_error_just_under_and_over_ten_percent(decisions, highs, passes):
    vid = [-1.0, -0.5, 0.0, 0.5, 1.0]
    relative = fit(vid, highs, [decisions] * 5, max_relative_error=1).relative_error
    print(f"{decisions} decisions a point: standard error {relative:.2%} of sigma")
    if passes:
        assert 0.099 < relative < 0.10
        fit(vid, highs, [decisions] * 5)
    else:
        assert 0.10 < relative < 0.101
        with pytest.raises(FitError, match="not under 10%"):
            fit(vid, highs, [decisions] * 5)


def test_limit_of_the_standard_error_is_strict():
    vid, highs, decisions = drawn_counts(seed=3)
    relative = fit(vid, highs, decisions).relative_error
    fit(vid, highs, decisions, max_relative_error=relative * 1.0001)
    with pytest.raises(FitError, match="standard error"):
        fit(vid, highs, decisions, max_relative_error=relative)


def test_fit_that_does_not_converge_fails(monkeypatch):
    real = erf_fit.optimize.minimize

    def stopped(*arguments, **options):
        result = real(*arguments, **dict(options, options={"maxiter": 3}))
        print(f"optimiser after 3 iterations: success {result.success}, {result.message}")
        return result

    monkeypatch.setattr(erf_fit.optimize, "minimize", stopped)
    with pytest.raises(FitError, match="did not converge"):
        fit(*drawn_counts(seed=5))


# sense and garbled counts

def test_falling_curve_fails_as_a_swapped_sense():
    vid, highs, decisions = drawn_counts(seed=4)
    with pytest.raises(FitError, match="sense is swapped"):
        fit(vid, DECISIONS - highs, decisions)


@pytest.mark.parametrize("vid, highs, decisions, message", [
    ([0, 1, 2], [10, 100], [200, 200, 200], "do not pair up"),
    ([0, 1], [10, 100], [200, 200], "fewer than"),
    ([0, float("nan"), 2], [10, 100, 190], [200] * 3, "not finite"),
    ([0, 1, 2], [10, None, 190], [200] * 3, "not finite"),
    ([0, 1, 2], [10, 100.5, 190], [200] * 3, "whole number"),
    ([0, 1, 2], [10, 201, 190], [200] * 3, "outside 0"),
    ([0, 1, 2], [-1, 100, 190], [200] * 3, "outside 0"),
    ([0, 1, 2], [0, 0, 0], [200, 0, 200], "no decisions"),
    ([0, 1, 1], [10, 100, 190], [200] * 3, "share one input"),
    ([0, 1, 2], ["ten", 100, 190], [200] * 3, "no numbers"),
    ([], [], [], "fewer than"),
])
def test_missing_or_garbled_counts_fail(vid, highs, decisions, message):
    print(f"expecting '{message}'")
    with pytest.raises(FitError, match=message):
        fit(vid, highs, decisions)


def test_command_reads_counts(tmp_path, capsys):
    vid, highs, decisions = drawn_counts(seed=1)
    counts = tmp_path / "counts.txt"
    counts.write_text("# vid_mv highs decisions\n" + "".join(f"{v} {h} {d}\n" for v, h, d in zip(vid, highs, decisions)))
    assert erf_fit.main([str(counts)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"sigma_mv = {fit(vid, highs, decisions).sigma_mv:.6g}" in output


@pytest.mark.parametrize("text", ["0.1 10\n", "0.1 ten 200\n", "0.1 10 200 7\n"])
def test_command_fails_on_a_garbled_file(tmp_path, capsys, text):
    counts = tmp_path / "counts.txt"
    counts.write_text("-1 0 200\n0 100 200\n" + text + "1 200 200\n")
    assert erf_fit.main([str(counts)]) == 1
    print(capsys.readouterr().err)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert erf_fit.main([str(tmp_path / "missing.txt")]) == 1
    print(capsys.readouterr().err)
