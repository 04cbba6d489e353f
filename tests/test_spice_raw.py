"""Tests of the ngspice raw-file reader"""

import shutil
import subprocess
import time

import numpy as np
import pytest

from ringinject import measure
from ringinject.spice import SimulationError, read_raw

VARIABLES = [("time", "time"), ("V(OUT)", "voltage"), ("i(v1)", "current")]
ROWS = np.array([[0.0, 0.0, -1.5e-3],
                 [1e-12, 0.125, -1.25e-3],
                 [2.5e-12, 0.5, -2e-4],
                 [4e-12, 0.7, 3e-6]])


def header(variables=VARIABLES, points=None, flags="real", count=None):
    points = len(ROWS) if points is None else points
    count = len(variables) if count is None else count
    lines = ["Title: raw reader test", f"Date: {time.asctime()}", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    return "\n".join(lines) + "\n"


def write_raw(path, text=None, rows=ROWS, marker="Binary:\n"):
    text = header() if text is None else text
    path.write_bytes(text.encode("ascii") + marker.encode("ascii")
                     + np.asarray(rows, dtype="<f8").tobytes())
    return path


# well-formed files

def test_reads_the_vectors_by_lower_case_name(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "tran.raw"))
    assert sorted(vectors) == ["i(v1)", "time", "v(out)"]
    assert np.array_equal(vectors["time"], ROWS[:, 0])
    assert np.array_equal(vectors["v(out)"], ROWS[:, 1])
    assert np.array_equal(vectors["i(v1)"], ROWS[:, 2])


def test_reads_a_path_given_as_text(tmp_path):
    vectors = read_raw(str(write_raw(tmp_path / "tran.raw")))
    assert np.array_equal(vectors["i(v1)"], ROWS[:, 2])


def test_reads_a_complex_file(tmp_path):
    frequency = np.array([1e6, 1e7, 1e8])
    response = np.array([1 - 0.5j, 0.5 - 1j, -0.25 + 0.1j])
    rows = np.column_stack([frequency, np.zeros(3), response.real, response.imag])
    text = header([("frequency", "frequency"), ("v(out)", "voltage")], points=3, flags="complex")
    vectors = read_raw(write_raw(tmp_path / "ac.raw", text, rows))
    assert np.array_equal(vectors["frequency"].real, frequency)
    assert np.array_equal(vectors["v(out)"], response)


# missing or damaged files

def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "absent.raw")


def test_refuses_a_file_without_binary_marker(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text(header() + "Values:\n 0\t0.0\n\t0.0\n\t-1.5e-3\n")
    with pytest.raises(SimulationError):
        read_raw(path)


@pytest.mark.parametrize("cut", [8 * len(VARIABLES), 3], ids=["last row", "part of a value"])
def test_refuses_a_truncated_body(tmp_path, cut):
    path = write_raw(tmp_path / "cut.raw")
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises((SimulationError, ValueError)):
        read_raw(path)


@pytest.mark.parametrize("text", [
    header(count=4),
    header().replace(f"No. Points: {len(ROWS)}\n", ""),
    header().replace("No. Variables: 3", "No. Variables: three"),
], ids=["count against names", "no point count", "count not a number"])
def test_refuses_a_garbled_header(tmp_path, text):
    with pytest.raises((SimulationError, ValueError)):
        read_raw(write_raw(tmp_path / "garbled.raw", text))


# a real ngspice run

RC_DECK = """rc charge for the raw reader test
V1 in 0 DC 0.7
R1 in out 1k
C1 out 0 1p IC=0
.control
set filetype=binary
tran 1p 5n 0 1p uic
write rc.raw v(out) i(v1)
quit
.endc
.end
"""


def test_ngspice_rc_charge_matches_the_exponential(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run the deck on one thread
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # compare with the RC charge curve
    # With uic ngspice saves no point at t = 0, so the run starts at its first step.
    vectors = read_raw(tmp_path / "rc.raw")
    tau = 1e-9
    elapsed = vectors["time"]
    assert elapsed[0] < 1e-12 and elapsed[-1] == pytest.approx(5e-9)
    assert elapsed.size > 1000
    decay = np.exp(-elapsed / tau)
    assert np.max(np.abs(vectors["v(out)"] - 0.7 * (1 - decay))) < 1e-6
    assert np.max(np.abs(vectors["i(v1)"] + 0.7e-3 * decay)) < 1e-9

    # check the half-supply crossing and the supply power
    half = measure.crossings(elapsed, vectors["v(out)"], 0.35, "rise")
    assert half == pytest.approx([tau * np.log(2)], abs=0.2e-12)
    start = elapsed[0]
    energy = 0.49e-3 * tau * (np.exp(-start / tau) - np.exp(-5))
    power = measure.mean_power(elapsed, vectors["i(v1)"], 0.7, start, 5e-9)
    assert power == pytest.approx(energy / (5e-9 - start), rel=1e-4)
