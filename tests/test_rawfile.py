"""Raw-file reading: a real ngspice run, hand-written files, and missing, empty or garbled ones."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from rawfile import RawError, read_raw, vectors
from rawgen import write_raw

HERE = os.path.dirname(os.path.abspath(__file__))


def test_binary_and_ascii_read_back(tmp_path):
    t = np.linspace(0, 1e-9, 7)
    data = np.column_stack([t, np.sin(t * 1e9), -2 * t])
    for binary in (True, False):
        p = tmp_path / f"x{binary}.raw"
        write_raw(p, ["time", "v(a)", "xdut.n1"], data, binary=binary)
        (plot,) = read_raw(str(p))
        tt, a, n1 = vectors(plot, "time", "a", "v(xdut.n1)")
        assert np.allclose(tt, t) and np.allclose(a, data[:, 1]) and np.allclose(n1, data[:, 2])


def test_ngspice_raw_file(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this test can't run")
    shutil.copy(os.path.join(HERE, "cases", "rc_step.sp"), tmp_path / "rc_step.sp")
    r = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    (plot,) = read_raw(str(tmp_path / "rc_step.raw"))
    t, out = vectors(plot, "time", "out")
    # 1 kohm, 1 pF: tau = 1 ns; at 1 ns the output is 1 - 1/e of 1 V
    assert np.interp(1e-9, t, out) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_missing_empty_and_garbled(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(str(tmp_path / "none.raw"))
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(str(tmp_path / "empty.raw"))
    (tmp_path / "text.raw").write_text("this is not a raw file\nat all\n")
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "text.raw"))
    t = np.linspace(0, 1, 10)
    good = tmp_path / "good.raw"
    write_raw(good, ["time", "a"], np.column_stack([t, t]))
    blob = good.read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-20])
    with pytest.raises(RawError, match="cut off"):
        read_raw(str(tmp_path / "cut.raw"))
    bad = np.column_stack([t, t])
    bad[3, 1] = np.nan
    write_raw(tmp_path / "nan.raw", ["time", "a"], bad)
    with pytest.raises(RawError, match="NaN"):
        read_raw(str(tmp_path / "nan.raw"))
    write_raw(tmp_path / "hdr.raw", ["time", "a"], np.column_stack([t, t]), nvars=3)
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "hdr.raw"))


def test_missing_vector_fails(tmp_path):
    t = np.linspace(0, 1, 4)
    write_raw(tmp_path / "a.raw", ["time", "a"], np.column_stack([t, t]))
    (plot,) = read_raw(str(tmp_path / "a.raw"))
    with pytest.raises(RawError, match="not in the raw file"):
        vectors(plot, "b")
