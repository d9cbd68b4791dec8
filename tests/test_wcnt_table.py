"""The WCNT sweep's table: figures from each count's post log and raw file, a failed run with its cause, garbled
input fails."""
import numpy as np
import pytest

import wcnt_table
from rawgen import write_raw

POST = "wake_ns = 250.1\npout_dbm = 14.78\nready_ns = 282\nready_margin_ns = 31.9\nduty_ready_pct_p = 46.2\n"


def wake_raw(path, t_start=200e-9, vcg_at_start=0.9, vbb_at_start=0.3):
    """1 us: VCG settles to 1.0 V and VBB to 0.5 V, each through the given value at t_start, where the p gate first
    rises; the drains peak 3.2 V (dp) and 3.4 V (dn) over VCG late in the run."""
    t = np.linspace(0, 1e-6, 10001)
    tau = 100e-9
    settle = np.exp(-(t - t_start) / tau)
    vcg = 1.0 - (1.0 - vcg_at_start) * settle
    vbb = 0.5 - (0.5 - vbb_at_start) * settle
    gate = np.where(t > t_start, 1.0, 0.0) * (np.sin(2 * np.pi * 2.4e9 * (t - t_start)) > 0)
    dp = np.where(np.abs(t - 800e-9) < 1e-9, 3.2 + 1.0, 1.0)
    dn = np.where(np.abs(t - 900e-9) < 1e-9, 3.4 + 1.0, 1.0)
    write_raw(path, ["time", "vsup", "xdut.gp", "xdut.vcg", "xdut.vbb", "xdut.dp", "xdut.dn"],
              np.column_stack([t, np.full_like(t, 1.05), gate, vcg, vbb, dp, dn]))


def run(folder, count, rc, log, post=None, raw=True):
    (folder / f"{count}.log").write_text(log)
    (folder / f"{count}.rc").write_text(f"{rc}\n")
    if post is not None:
        d = folder / str(count) / "spec" / "wake" / f"tt_wcnt_{count}.0"
        d.mkdir(parents=True)
        (d / "post.log").write_text(post)
        (d / "wake.par").write_text("f0 2.4e9\nrload 50\nfinal_window 100e-9\nduty_cycles 10\n")
        if raw:
            wake_raw(str(d / "wake.raw"))


def test_rows_and_failure(tmp_path):
    run(tmp_path, 4, 0, "wake tt wcnt=4.0: wake_ns=250.1, pout_dbm=14.78\n", POST)
    run(tmp_path, 0, 1, "wake tt wcnt=0.0: ngspice: Error: Timestep too small; see run.log\nNot a sign-off.\n")
    out = tmp_path / "t.csv"
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "4", "0"]) == 0
    lines = [l for l in out.read_text().splitlines() if not l.startswith("#")]
    assert lines[0] == "wcnt,wake_ns,ready_ns,ready_margin_ns,pout_dbm,vcg_low_pct,vbb_low_pct,vdg_cg_max_v,status"
    assert lines[1].startswith("4,250.1,282,31.9,14.78,")    # columns in the header's order, not the log's
    assert lines[1].endswith(",ok")
    assert lines[2] == "0,,,,,,,,failed: ngspice: Error: Timestep too small; see run.log"


def test_bias_at_the_drivers_start(tmp_path):
    raw = tmp_path / "wake.raw"
    wake_raw(str(raw), t_start=200e-9, vcg_at_start=0.9, vbb_at_start=0.3)
    figures = wcnt_table.bias_figures(str(raw), 100e-9)
    # final window 0.9 to 1 us: VCG and VBB within 0.1 % of 1.0 and 0.5 V there
    assert figures["vcg_low_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["vbb_low_pct"] == pytest.approx(40.0, abs=0.2)
    assert figures["vdg_cg_max_v"] == pytest.approx(3.4, abs=0.01)


def test_raw_missing_or_without_a_vector_fails(tmp_path, capsys):
    run(tmp_path, 4, 0, "wake tt wcnt=4.0: ...\n", POST, raw=False)
    out = tmp_path / "t.csv"
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "4"]) == 1
    assert not out.exists()
    d = tmp_path / "4" / "spec" / "wake" / "tt_wcnt_4.0"
    t = np.linspace(0, 1e-6, 101)
    write_raw(str(d / "wake.raw"), ["time", "vsup", "xdut.gp"], np.column_stack([t, t * 0 + 1.05, t * 0]))
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "4"]) == 1
    assert not out.exists()
    assert "xdut.vcg" in capsys.readouterr().err


def test_post_log_with_nonzero_exit_is_a_failure(tmp_path):
    run(tmp_path, 5, 1, "wake tt wcnt=5.0: post: output power still moves 0.20 dB\n", POST)
    assert wcnt_table.row(str(tmp_path), "5")[-1] == "failed: post: output power still moves 0.20 dB"


@pytest.mark.parametrize("post", ["wake_ns = 250.1\npout_dbm = 14.78\nready_ns = 282\n",     # a figure missing
                                  POST + "ready_ns 282\n",                                   # a line garbled
                                  POST.replace("282", "2,82")])                              # not a number
def test_bad_post_log_fails(tmp_path, capsys, post):
    run(tmp_path, 4, 0, "wake tt wcnt=4.0: ...\n", post)
    out = tmp_path / "t.csv"
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "4"]) == 1
    assert not out.exists()
    assert "wcnt_table:" in capsys.readouterr().err


def test_count_not_run_fails(tmp_path):
    out = tmp_path / "t.csv"
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "3"]) == 1
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "8"]) == 1
    assert not out.exists()
