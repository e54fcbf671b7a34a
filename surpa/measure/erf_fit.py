"""Error-function fit of comparator decision counts."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

# bounds of the probabilities that count as informative points, and the largest standard error
# of sigma relative to sigma that a fit may have
LOW_PROBABILITY = 0.05
HIGH_PROBABILITY = 0.95
MIN_INFORMATIVE_POINTS = 3
MAX_RELATIVE_ERROR = 0.10


class FitError(ValueError):
    """Counts that can't be fitted, or a fit that decides nothing."""


@dataclass(frozen=True)
class Fit:
    mean_mv: float
    sigma_mv: float
    mean_error_mv: float
    sigma_error_mv: float
    informative: int
    points: int

    @property
    def relative_error(self):
        return self.sigma_error_mv / self.sigma_mv


def check_counts(vid_mv, highs, decisions):
    """The counts as arrays sorted by vid; raise where any of them is missing or garbled."""
    try:
        vid = np.array(vid_mv, dtype=float)
        high = np.array(highs, dtype=float)
        total = np.array(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"counts that are no numbers: {error}") from None
    if vid.ndim != 1 or high.shape != vid.shape or total.shape != vid.shape:
        raise FitError(f"{vid.size} input differences, {high.size} high counts and {total.size} decision counts do not pair up")
    if vid.size < MIN_INFORMATIVE_POINTS:
        raise FitError(f"{vid.size} points, fewer than the {MIN_INFORMATIVE_POINTS} that a fit needs")
    for name, values in (("input difference", vid), ("high count", high), ("decision count", total)):
        if not np.all(np.isfinite(values)):
            raise FitError(f"a {name} is missing or not finite")
    if np.any(high != np.round(high)) or np.any(total != np.round(total)):
        raise FitError("a count is not a whole number")
    if np.any(total < 1):
        raise FitError("a point has no decisions")
    if np.any(high < 0) or np.any(high > total):
        raise FitError("a high count lies outside 0 to the point's decisions")
    if np.unique(vid).size != vid.size:
        raise FitError("two points share one input difference")

    # sort by input difference
    order = np.argsort(vid)
    return vid[order], high[order], total[order]


def informative_points(highs, decisions):
    """How many points have a fraction of highs from LOW_PROBABILITY to HIGH_PROBABILITY."""
    fraction = np.asarray(highs, dtype=float) / np.asarray(decisions, dtype=float)
    return int(np.count_nonzero((fraction >= LOW_PROBABILITY) & (fraction <= HIGH_PROBABILITY)))


def fisher_errors(vid_mv, decisions, mean_mv, sigma_mv):
    """Standard errors of mean and sigma from the expected information of binomial counts."""
    z = (np.asarray(vid_mv) - mean_mv) / sigma_mv
    probability = np.clip(stats.norm.cdf(z), 1e-300, 1 - 1e-16)
    weight = np.asarray(decisions) * stats.norm.pdf(z) ** 2 / (probability * (1 - probability)) / sigma_mv ** 2
    information = np.array([[np.sum(weight), np.sum(weight * z)], [np.sum(weight * z), np.sum(weight * z * z)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise FitError("the counts do not fix both mean and sigma") from None
    variances = np.diag(covariance)
    if not np.all(np.isfinite(variances)) or np.any(variances <= 0):
        raise FitError("the counts do not fix both mean and sigma")
    return math.sqrt(variances[0]), math.sqrt(variances[1])


def fit(vid_mv, highs, decisions, max_relative_error=MAX_RELATIVE_ERROR):
    """Fit P(outp high) = Phi((vid - mean) / sigma) by maximum likelihood; raise unless the fit decides."""
    vid, high, total = check_counts(vid_mv, highs, decisions)
    informative = informative_points(high, total)
    if informative < MIN_INFORMATIVE_POINTS:
        raise FitError(f"{informative} of {vid.size} points lie between P = {LOW_PROBABILITY:g} and "
                       f"{HIGH_PROBABILITY:g}; at least {MIN_INFORMATIVE_POINTS} are needed")

    # start from the informative points, with the sign of the slope of the fractions
    fraction = high / total
    inside = (fraction >= LOW_PROBABILITY) & (fraction <= HIGH_PROBABILITY)
    slope = np.polyfit(vid, fraction, 1)[0]
    start_mean = float(np.mean(vid[inside]))
    start_sigma = math.copysign(max(float(np.ptp(vid[inside])) / 2, float(np.min(np.diff(vid))) / 2), slope)

    # negative log-likelihood; sigma keeps its sign, so a falling curve fits with sigma < 0
    def cost(parameters):
        mean, sigma = parameters
        if sigma == 0:
            return np.inf
        z = (vid - mean) / sigma
        return -float(np.sum(high * stats.norm.logcdf(z) + (total - high) * stats.norm.logsf(z)))

    result = optimize.minimize(cost, [start_mean, start_sigma], method="Nelder-Mead",
                               options={"xatol": 1e-9 * abs(start_sigma), "fatol": 1e-10, "maxiter": 4000})
    mean_mv, sigma_mv = (float(value) for value in result.x)
    if not result.success or not math.isfinite(mean_mv) or not math.isfinite(sigma_mv):
        raise FitError(f"the fit did not converge: {result.message}")
    if sigma_mv < 0:
        raise FitError(f"outp falls as vid rises (sigma {sigma_mv:.4g} mV): the sense is swapped")

    # gates of a fit that decides
    mean_error, sigma_error = fisher_errors(vid, total, mean_mv, sigma_mv)
    found = Fit(mean_mv, sigma_mv, mean_error, sigma_error, informative, int(vid.size))
    if not found.relative_error < max_relative_error:
        raise FitError(f"sigma {sigma_mv:.4g} mV has a standard error of {found.relative_error:.1%}, "
                       f"not under {max_relative_error:.0%}")
    return found


def read_counts(path):
    """Rows of 'vid_mv highs decisions' from a text file; blank lines and # comments are skipped."""
    vid, high, total = [], [], []
    with open(path) as file:
        for number, line in enumerate(file, start=1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 3:
                raise FitError(f"{path}:{number}: expected 'vid_mv highs decisions', found {line.strip()!r}")
            try:
                vid.append(float(words[0]))
                high.append(int(words[1]))
                total.append(int(words[2]))
            except ValueError:
                raise FitError(f"{path}:{number}: unreadable counts {line.strip()!r}") from None
    return vid, high, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.erf_fit",
                                     description="Fit sigma and mean of decision counts with an error function.")
    parser.add_argument("counts", help="text file of rows 'vid_mv highs decisions'")
    arguments = parser.parse_args(argv)
    try:
        found = fit(*read_counts(arguments.counts))
    except (OSError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sigma_mv = {found.sigma_mv:.6g}")
    print(f"sigma_error_mv = {found.sigma_error_mv:.6g}")
    print(f"mean_mv = {found.mean_mv:.6g}")
    print(f"mean_error_mv = {found.mean_error_mv:.6g}")
    print(f"informative_points = {found.informative}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
