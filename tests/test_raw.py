# ngspice raw-file reader

from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from surpa.sim.raw import RawFileError, find_vector, read_raw, read_raw_plots, vector_key

CASES = Path(__file__).parent / "cases" / "waveform"


def run_deck(name, folder):
    print(f"running ngspice on {name}")
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    run_deck("rc_step.sp", folder)
    return folder


def edited_copy(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


# ASCII and binary files of one run

def test_ascii_and_binary_agree(rc_folder):
    ascii_plot = read_raw(rc_folder / "rc_step_ascii.raw")
    binary_plot = read_raw(rc_folder / "rc_step_binary.raw")
    print(f"{len(binary_plot.time)} points, vectors {list(binary_plot.vectors)}")
    assert list(ascii_plot.vectors) == list(binary_plot.vectors) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert ascii_plot.plotname == binary_plot.plotname == "Transient Analysis"
    assert binary_plot.time.size > 100
    for name in binary_plot.vectors:
        np.testing.assert_allclose(ascii_plot.vector(name), binary_plot.vector(name), rtol=1e-14, atol=1e-30)


def test_step_values(rc_folder):
    plot = read_raw(rc_folder / "rc_step_binary.raw")
    time = plot.time
    assert time[0] == 0 and time[-1] == pytest.approx(26e-9)
    assert np.all(np.diff(time) > 0)
    assert plot.vector("in")[-1] == pytest.approx(1.8)
    assert plot.vector("out")[-1] == pytest.approx(1.8, rel=1e-6)


# vector names

@pytest.mark.parametrize("name", ["v(out)", "V(OUT)", "out", "Out"])
def test_voltage_names(rc_folder, name):
    plot = read_raw(rc_folder / "rc_step_binary.raw")
    assert plot.vector(name) is plot.vectors["v(out)"]


@pytest.mark.parametrize("name", ["i(vin)", "I(Vin)", "vin#branch", "VIN#BRANCH"])
def test_current_names(rc_folder, name):
    plot = read_raw(rc_folder / "rc_step_binary.raw")
    assert plot.vector(name) is plot.vectors["i(vin)"]


def test_branch_naming_in_file():
    vectors = {"time": np.arange(3.0), "clk": np.ones(3), "vdd#branch": np.full(3, -1.0)}
    assert find_vector(vectors, "v(clk)") is vectors["clk"]
    assert find_vector(vectors, "i(vdd)") is vectors["vdd#branch"]
    assert vector_key("vdd") == "v(vdd)"
    with pytest.raises(RawFileError, match="no vector"):
        find_vector(vectors, "vdd")


def test_unknown_vector(rc_folder):
    plot = read_raw(rc_folder / "rc_step_binary.raw")
    with pytest.raises(RawFileError, match="no vector 'i\\(vdd\\)'"):
        plot.vector("i(vdd)")
    with pytest.raises(RawFileError, match="no vector"):
        plot.vector("in#branch")


def test_duplicates_that_differ():
    vectors = {"time": np.arange(3.0), "v(a)": np.zeros(3), "A": np.ones(3)}
    with pytest.raises(RawFileError, match="ambiguous"):
        find_vector(vectors, "a")
    vectors["A"] = np.zeros(3)
    assert find_vector(vectors, "a") is vectors["v(a)"]


def test_scale_must_be_time(rc_folder, tmp_path):
    path = edited_copy(rc_folder / "rc_step_binary.raw", tmp_path / "sweep.raw", b"\t0\ttime\ttime", b"\t0\tv-sw\tvoltage")
    plot = read_raw(path)
    with pytest.raises(RawFileError, match="not time"):
        plot.time


# several plots in one file

def test_two_plots(rc_folder, tmp_path):
    data = (rc_folder / "rc_step_binary.raw").read_bytes()
    text = (rc_folder / "rc_step_ascii.raw").read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(data + text)
    plots = read_raw_plots(path)
    assert len(plots) == 2
    np.testing.assert_allclose(plots[0].vector("out"), plots[1].vector("out"), rtol=1e-14)
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)
    np.testing.assert_array_equal(read_raw(path, plot=1).vector("out"), plots[1].vector("out"))
    with pytest.raises(RawFileError, match="no plot 2"):
        read_raw(path, plot=2)


# missing and garbled files

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "delay.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_not_a_raw_file(tmp_path):
    (tmp_path / "log.raw").write_text("Circuit: * rc step\nDoing analysis\n")
    with pytest.raises(RawFileError, match="unexpected header line"):
        read_raw(tmp_path / "log.raw")


@pytest.mark.parametrize("cut", [8, 1, 4000])
def test_truncated_binary(rc_folder, tmp_path, cut):
    data = (rc_folder / "rc_step_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_binary_header_only(rc_folder, tmp_path):
    data = (rc_folder / "rc_step_binary.raw").read_bytes()
    (tmp_path / "head.raw").write_bytes(data[:data.index(b"\nVariables:") + 1])
    with pytest.raises(RawFileError, match="before 'Variables:'"):
        read_raw(tmp_path / "head.raw")


def test_truncated_ascii(rc_folder, tmp_path):
    lines = (rc_folder / "rc_step_ascii.raw").read_text().splitlines(keepends=True)
    (tmp_path / "cut.raw").write_text("".join(lines[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("count", [b"3", b"5"])
def test_wrong_variable_count(rc_folder, tmp_path, kind, count):
    path = edited_copy(rc_folder / f"rc_step_{kind}.raw", tmp_path / "count.raw", b"No. Variables: 4", b"No. Variables: " + count)
    with pytest.raises(RawFileError, match="[Vv]ariables"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("change", [-1, 1])
def test_wrong_point_count(rc_folder, tmp_path, kind, change):
    source = rc_folder / f"rc_step_{kind}.raw"
    points = read_raw(source).time.size
    old = f"No. Points: {points}".encode()
    path = edited_copy(source, tmp_path / "points.raw", old, f"No. Points: {points + change}".encode())
    with pytest.raises(RawFileError, match="truncated|No. Points"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_complex_flag(rc_folder, tmp_path, kind):
    path = edited_copy(rc_folder / f"rc_step_{kind}.raw", tmp_path / "ac.raw", b"Flags: real", b"Flags: complex")
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)


def test_complex_values_in_real_plot(rc_folder, tmp_path):
    path = edited_copy(rc_folder / "rc_step_ascii.raw", tmp_path / "ac.raw", b"\t0.000000000000000e+00\n", b"\t0.0,0.0\n")
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)


def test_garbled_ascii_value(rc_folder, tmp_path):
    path = edited_copy(rc_folder / "rc_step_ascii.raw", tmp_path / "bad.raw", b"\t0.000000000000000e+00\n", b"\tnumber\n")
    with pytest.raises(RawFileError, match="unreadable"):
        read_raw(path)


def test_missing_flags(rc_folder, tmp_path):
    path = edited_copy(rc_folder / "rc_step_binary.raw", tmp_path / "flags.raw", b"Flags: real\n", b"")
    with pytest.raises(RawFileError, match="Flags"):
        read_raw(path)


def test_missing_data_marker(rc_folder, tmp_path):
    path = edited_copy(rc_folder / "rc_step_binary.raw", tmp_path / "marker.raw", b"Binary:\n", b"Data:\n")
    with pytest.raises(RawFileError, match="'Binary:' or 'Values:'"):
        read_raw(path)


def test_ngspice_on_path():
    assert shutil.which("ngspice"), "the raw-file tests need ngspice on PATH"
