"""Offset bench: bisection decisions on ideal cells, and mismatch held through a bisection."""

import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from surpa.build import build
from surpa.sim import ngspice

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "offset.sp"
CASES = Path(__file__).parent / "cases" / "trip"


def bisect(tmp_path, case, **params):
    """Run the bench on an ideal cell; returns whether ngspice exited 0, and its output."""
    deck = ngspice.bench_deck(BENCH, "strongarm", CASES / case, None, params)
    folder = tmp_path / Path(case).stem
    try:
        return True, ngspice.run(deck, folder)
    except ngspice.SimulationError as error:
        print(error)
        return False, (folder / "run.log").read_text()


def flags(output):
    return {name: ngspice.figure(output, name) for name in ("steps", "bracket", "undecided", "unread")}


def assert_no_trip_point(output):
    with pytest.raises(ngspice.SimulationError, match="printed no vos_mv"):
        ngspice.figure(output, "vos_mv")


# deck defaults

def test_deck_bisects_150_mv_each_side_to_0_1_mv():
    lines = BENCH.read_text().splitlines()
    print([line for line in lines if "span=" in line])
    assert ".param span=0.15 resolution=1e-4" in lines


# trip points found

def test_known_trip_point_to_the_deck_resolution(tmp_path):
    passed, output = bisect(tmp_path, "offset_half_mv.spice")
    vos_mv = ngspice.figure(output, "vos_mv")
    print(f"trip point {vos_mv:.4f} mV against 0.5 mV, {flags(output)}")
    assert passed
    assert flags(output) == {"steps": 14, "bracket": 1, "undecided": 0, "unread": 0}
    assert vos_mv == pytest.approx(0.5, abs=0.05)


def test_finer_resolution_by_parameter(tmp_path):
    passed, output = bisect(tmp_path, "offset_half_mv.spice", resolution=1e-5)
    vos_mv = ngspice.figure(output, "vos_mv")
    print(f"trip point {vos_mv:.5f} mV against 0.5 mV, {flags(output)}")
    assert passed and flags(output)["steps"] == 17
    assert vos_mv == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("case, trip_mv", [("offset_plus_149mv.spice", 149), ("offset_minus_149mv.spice", -149)])
def test_trip_point_just_inside_the_span(tmp_path, case, trip_mv):
    passed, output = bisect(tmp_path, case)
    vos_mv = ngspice.figure(output, "vos_mv")
    print(f"{case}: {vos_mv:.4f} mV")
    assert passed
    assert vos_mv == pytest.approx(trip_mv, abs=0.05)


# failures, which print no trip point and exit non-zero

@pytest.mark.parametrize("case", ["offset_plus_151mv.spice", "offset_minus_151mv.spice", "offset_minus_200mv.spice"])
def test_trip_point_past_the_span_fails(tmp_path, case):
    passed, output = bisect(tmp_path, case)
    print(f"{case}: {flags(output)}")
    assert not passed
    assert flags(output)["bracket"] == 0
    assert "bisection failed" in output
    assert_no_trip_point(output)


@pytest.mark.parametrize("case", ["undecided.spice", "both_high.spice"])
def test_equal_outputs_decide_nothing(tmp_path, case):
    passed, output = bisect(tmp_path, case)
    print(f"{case}: {flags(output)}")
    assert not passed
    assert flags(output)["undecided"] == 1 and flags(output)["steps"] == 1
    assert_no_trip_point(output)


def test_missing_output_is_no_decision(tmp_path):
    # the first two steps decide; the third transient stops before the decision is read, and a
    # failed measure would otherwise leave the second step's levels in place
    passed, output = bisect(tmp_path, "stops_near_zero.spice")
    print(f"stops_near_zero: {flags(output)}")
    assert not passed
    assert flags(output) == {"steps": 3, "bracket": 1, "undecided": 0, "unread": 1}
    assert_no_trip_point(output)


# mismatch held through a bisection, in signoff's own runs on the schematic

SPANS = ("0.15", "0.1")
SAMPLES = {"sky130": 2, "sg13g2": 4}


def project_copy(folder, kit_name):
    """A project root holding the comparator's configuration, its limits, the benches and the schematic."""
    (folder / "signoff").mkdir(parents=True)
    for name in (f"strongarm_{kit_name}.toml", f"strongarm_{kit_name}.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    shutil.copytree(ROOT / "benches", folder / "benches")
    build(kit_name, folder / "build" / kit_name, ROOT / "designs")
    return folder / "signoff" / f"strongarm_{kit_name}.toml"


def sample_trip_points(out):
    """{(span, sample): vos_mv} from every mismatch run of the offset bench under OUT."""
    trips = {}
    for log in sorted((out / "spec" / "offset").glob("*/run.log")):
        found = re.fullmatch(r"tt_span_([0-9.]+)_vicm_frac_0\.5_sample_(\d+)", log.parent.name)
        if found:
            trips[(found.group(1), int(found.group(2)))] = ngspice.figure(log.read_text(), "vos_mv")
    return trips


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_mismatch_stays_fixed_through_a_bisection(tmp_path, kit_name):
    # Each sample is bisected from two spans, so its steps fall on different input differences.
    # A mismatch drawn afresh at any step would move the trip point by about a sigma, so each
    # sample must give the same trip point from both spans, while the samples differ.
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = project_copy(tmp_path / "project", kit_name)
    samples = SAMPLES[kit_name]
    started = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(config.relative_to(tmp_path / "project")), "offset", "--schematic",
                             "--corner", "tt", "--samples", str(samples), "--at", f"span={','.join(SPANS)}",
                             "--out", str(tmp_path / "out"), "-j", "2"],
                            cwd=tmp_path / "project", capture_output=True, text=True)
    print(f"{kit_name}: signoff sim took {time.monotonic() - started:.1f} s")
    print(result.stdout[-2000:], result.stderr[-2000:])
    trips = sample_trip_points(tmp_path / "out")
    for key, vos_mv in sorted(trips.items()):
        print(f"{kit_name} span {key[0]} V, sample {key[1]}: {vos_mv:+.4f} mV")
    assert sorted(trips) == sorted((span, sample) for span in SPANS for sample in range(1, samples + 1))

    # each bisection ends within half its last bracket of the trip point: 0.037 and 0.024 mV
    for sample in range(1, samples + 1):
        assert abs(trips[(SPANS[0], sample)] - trips[(SPANS[1], sample)]) <= 0.07, f"sample {sample}"
    spread = max(trips.values()) - min(trips.values())
    print(f"{kit_name}: samples spread over {spread:.3f} mV")
    assert spread > 1
