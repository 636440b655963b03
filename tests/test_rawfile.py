# ==============================================================================
# test_rawfile.py    Raw files from ngspice, good and garbled
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def good_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the raw file")
    folder = tmp_path_factory.mktemp("raw")
    deck = (CASES / "rc_step.sp").read_text().replace("RAWFILE", str(folder / "rc.raw"))
    (folder / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(folder / "rc.sp")], check=True, capture_output=True, cwd=folder)
    return folder / "rc.raw"


def test_rc_step_settles_to_its_source(good_raw):
    traces = rawfile.read(good_raw, ["v(b)"])
    time, wave = traces["time"], traces["v(b)"]
    assert wave[-1] == pytest.approx(1.0, abs=1e-3)
    # 50 Ohm and 1 pF: 63 % one time constant after the 1 ns step starts
    assert np.interp(1e-9 + 50e-12, time, wave) == pytest.approx(0.632, abs=0.03)


def test_missing_trace_fails(good_raw):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(good_raw, ["v(nowhere)"])


def test_truncated_file_fails(good_raw, tmp_path):
    data = good_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut, ["v(b)"])


def test_text_that_is_not_a_raw_file_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: nothing\nthis is not a raw file\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad, ["v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw", ["v(b)"])
