import shutil
import subprocess

import numpy as np
import pytest
from rawfile import write_raw

from moulin.raw import RawError, read_log_values, read_traces
from moulin.spectrum import coherent_bins

CASES = __import__("pathlib").Path(__file__).parent / "cases"
NAMES = ["v(ioutp)", "v(ioutn)"]


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("tones")
    shutil.copy(CASES / "tones.sp", folder)
    subprocess.run(["ngspice", "-b", "tones.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "tones.raw"


def test_reads_ngspice_tones(ngspice_raw):
    traces = read_traces(ngspice_raw, NAMES)
    window = 1 / 13.56e6
    plus = coherent_bins(traces["time"], traces["v(ioutp)"], 0, window, [1, 3])
    minus = coherent_bins(traces["time"], traces["v(ioutn)"], 0, window, [1, 3])
    assert abs(plus[0]) == pytest.approx(0.1, rel=2e-3)
    assert abs(minus[1]) == pytest.approx(0.025, rel=2e-3)
    assert abs(plus[1]) < 1e-4 and abs(minus[0]) < 1e-4


def test_truncated_file_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawError):
        read_traces(cut, NAMES)


def test_garbled_header_fails(ngspice_raw, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(ngspice_raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawError):
        read_traces(garbled, NAMES)


def test_garbage_fails(tmp_path):
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(bytes(range(256)) * 20)
    with pytest.raises(RawError):
        read_traces(garbage, NAMES)


def test_missing_trace_and_file_fail(ngspice_raw, tmp_path):
    with pytest.raises(RawError):
        read_traces(ngspice_raw, ["v(qoutp)"])
    with pytest.raises(RawError):
        read_traces(tmp_path / "absent.raw", NAMES)


def test_value_not_finite_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    value = np.zeros(11)
    value[4] = np.nan
    write_raw(tmp_path / "nan.raw", time, {"v(ioutp)": value, "v(ioutn)": value})
    with pytest.raises(RawError):
        read_traces(tmp_path / "nan.raw", NAMES)


def test_log_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("stim_flo            =  4.339200e+08\nother = 1\n")
    assert read_log_values(log, ["stim_flo"]) == {"stim_flo": 4.3392e8}
    with pytest.raises(RawError):
        read_log_values(log, ["stim_flo", "stim_t_a"])
    log.write_text("stim_flo = failed\n")
    with pytest.raises(RawError):
        read_log_values(log, ["stim_flo"])
