"""The WCNT sweep's table: figures from each count's post log, a failed run with its cause, garbled input fails."""
import pytest

import wcnt_table

POST = "wake_ns = 250.1\npout_dbm = 14.78\nready_ns = 282\nready_margin_ns = 31.9\nduty_ready_pct_p = 46.2\n"


def run(folder, count, rc, log, post=None):
    (folder / f"{count}.log").write_text(log)
    (folder / f"{count}.rc").write_text(f"{rc}\n")
    if post is not None:
        d = folder / str(count) / "spec" / "wake" / f"tt_wcnt_{count}.0"
        d.mkdir(parents=True)
        (d / "post.log").write_text(post)


def test_rows_and_failure(tmp_path):
    run(tmp_path, 4, 0, "wake tt wcnt=4.0: wake_ns=250.1, pout_dbm=14.78\n", POST)
    run(tmp_path, 0, 1, "wake tt wcnt=0.0: ngspice: Error: Timestep too small; see run.log\nNot a sign-off.\n")
    out = tmp_path / "t.csv"
    assert wcnt_table.main(["wcnt_table.py", str(out), str(tmp_path), "4", "0"]) == 0
    lines = [l for l in out.read_text().splitlines() if not l.startswith("#")]
    assert lines[0] == "wcnt,wake_ns,ready_ns,ready_margin_ns,pout_dbm,status"
    assert lines[1] == "4,250.1,282,31.9,14.78,ok"        # columns in the header's order, not the log's
    assert lines[2] == "0,,,,,failed: ngspice: Error: Timestep too small; see run.log"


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
