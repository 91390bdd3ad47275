"""Raw file reader"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from onelac.lib import raw

CASES = Path(__file__).parent / "cases"


def write_raw(path, columns, title="synthetic bench", flags="real"):
    names = list(columns)
    points = len(columns[names[0]])
    header = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def sample(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    return write_raw(tmp_path / "sample.raw", {"time": t, "v(src)": 0.3 + t * 1e5, "V(Vin)": 2 * t, "i(vsrc)": -t})


def test_round_trip(tmp_path):
    t, vectors = raw.read(sample(tmp_path), ["src", "vin", "v(vin)", "i(vsrc)"])
    assert len(t) == 101 and t[-1] == 1e-6
    assert vectors["src"][50] == pytest.approx(0.35)
    assert vectors["v(src)"] is not None and np.array_equal(vectors["vin"], vectors["v(vin)"])
    assert vectors["i(vsrc)"][-1] == -1e-6


def test_ngspice_file(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rc_ramp.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_ramp.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    t, vectors = raw.read(tmp_path / "rc_ramp.raw", ["src", "vin", "i(vsrc)"])

    # check the RC answer at the end of the ramp
    assert np.interp(0.5e-6, t, vectors["src"]) == pytest.approx(0.5, abs=1e-9)
    assert np.interp(1e-6, t, vectors["vin"]) == pytest.approx(np.exp(-1), rel=2e-3)
    assert np.interp(2e-6, t, vectors["vin"]) == pytest.approx(1 - (np.e - 1) * np.exp(-2), rel=2e-3)


@pytest.mark.parametrize("cut", [1, 8, 8 * 4, 8 * 4 * 50])
def test_truncated(tmp_path, cut):
    path = sample(tmp_path)
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_trailing_plot(tmp_path):
    path = sample(tmp_path)
    path.write_bytes(path.read_bytes() + b"Title: second plot\n")
    with pytest.raises(raw.RawError, match="after the last point"):
        raw.read(path)


def test_header_cut_off(tmp_path):
    path = sample(tmp_path)
    path.write_bytes(path.read_bytes()[:120])
    with pytest.raises(raw.RawError, match="no 'Binary:' line"):
        raw.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 101", "No. Points: 1O1", "not an integer"),
    ("No. Points: 101", "No. Points: 100", "after the last point"),
    ("No. Points: 101", "No. Points: 102", "truncated"),
    ("No. Variables: 4", "No. Variables: 3", "4 variable lines"),
    ("Date: Thu Jan  1 00:00:00  1970\n", "", "expected"),
    ("Plotname: Transient Analysis", "Plotname Transient Analysis", "unexpected header line"),
    ("Flags: real", "Flags: complex", "only real data"),
    ("\t2\tV(Vin)", "\t3\tV(Vin)", "bad variable line"),
    ("\t1\tv(src)\tvoltage", "\t1\tv(src)", "bad variable line"),
    ("\t0\ttime\ttime", "\t0\tfrequency\tfrequency", "not time"),
    ("\t3\ti(vsrc)", "\t3\tvin", "appears twice"),
])
def test_garbled_header(tmp_path, old, new, message):
    path = sample(tmp_path)
    data = path.read_bytes()
    assert old.encode() in data
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_bad_data(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write_raw(tmp_path / "nan.raw", {"time": t, "v(a)": np.where(t > 5e-7, np.nan, 0.0)})
    with pytest.raises(raw.RawError, match="NaN"):
        raw.read(path)
    path = write_raw(tmp_path / "back.raw", {"time": t[::-1], "v(a)": t})
    with pytest.raises(raw.RawError, match="not monotonic"):
        raw.read(path)


def test_missing_vector(tmp_path):
    with pytest.raises(raw.RawError, match="missing vectors ev_valid, armed"):
        raw.read(sample(tmp_path), ["src", "ev_valid", "armed"])


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")
