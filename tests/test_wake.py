"""Bench wake's post script (one wake-up held to the end of the run) and the ramp's windows, on synthetic runs."""
import math

import numpy as np
import pytest

import post
from rawgen import write_raw

F0 = 2.4e9
PAR = {"f0": F0, "rload": 50.0, "final_window": 100e-9, "duty_cycles": 10}


def wake_vectors(t_end=500e-9, ready_at=200e-9, en_falls_at=None, ready_drops_at=None, grow=0.0):
    """EN: reset edge at 0, rise at 20 ns. READY at ready_at. Output: 1 V peak from 200 ns, amplitude ramp to
    240 ns (then growing by `grow` per 100 ns)."""
    t = np.linspace(0, t_end, int(t_end / 5e-12) + 1)           # a 5 ps grid, as the deck writes
    vdd = 1.05
    en = np.where(t > 20e-9, vdd, 0.0)
    en[t < 0.5e-9] = vdd
    if en_falls_at is not None:
        en[t > en_falls_at] = 0.0
    ready = np.where(t > ready_at, vdd, 0.0)
    if ready_drops_at is not None:
        ready[(t > ready_drops_at) & (t < ready_drops_at + 3e-9)] = 0.0
    amp = np.clip((t - 200e-9) / 40e-9, 0, 1) * (1 + grow * np.clip(t - 240e-9, 0, None) / 100e-9)
    phase = (t * F0) % 1.0
    return {"time": t, "rfo": amp * np.sin(2 * math.pi * F0 * t), "en": en, "ready": ready,
            "vdd_int": np.full_like(t, vdd), "vsup": np.full_like(t, vdd),
            "xdut.gp": np.where(phase < 0.45, vdd, 0.0), "xdut.gn": np.where((phase >= 0.40) & (phase < 0.92), vdd, 0.0)}


def plot_of(vecs):
    names = list(vecs)
    return {"names": names, "data": np.column_stack([vecs[n] for n in names])}


def test_wake_known_answer():
    figs = post.wake_figures(plot_of(wake_vectors()), PAR)
    # within 1 dB once the amplitude reaches 10**(-1/20): 200 + 0.891 * 40 = 235.6 ns, 215.6 ns after EN's rise
    # (from EN's reset fall at 0.5 ns it would read 235 ns)
    assert figs["wake_ns"] == pytest.approx(215.6, abs=1.0)
    assert figs["pout_dbm"] == pytest.approx(10.0, abs=0.02)       # 1 V peak into 50 ohm
    assert figs["ready_ns"] == pytest.approx(180.0, abs=0.2)
    assert figs["ready_margin_ns"] == pytest.approx(180.0 - 215.6, abs=1.0)
    assert figs["duty_ready_pct_p"] == pytest.approx(45.0, abs=0.5)
    assert figs["duty_ready_pct_n"] == pytest.approx(52.0, abs=0.5)


def test_wake_later_ready_gives_positive_margin():
    figs = post.wake_figures(plot_of(wake_vectors(ready_at=260e-9)), PAR)
    assert figs["ready_margin_ns"] == pytest.approx(240.0 - 215.6, abs=1.0)


def test_wake_final_window_is_the_runs_end():
    # the amplitude steps from 1.0 to 0.9 at 380 ns: the final power is the last 100 ns (400 to 500 ns), 9.08 dBm;
    # within 1 dB of it from 200 + 0.802 * 40 = 232.1 ns
    vecs = wake_vectors()
    t = vecs["time"]
    vecs["rfo"] = np.where(t > 380e-9, 0.9, 1.0) * vecs["rfo"]
    figs = post.wake_figures(plot_of(vecs), PAR)
    assert figs["pout_dbm"] == pytest.approx(10 + 20 * math.log10(0.9), abs=0.02)
    assert figs["wake_ns"] == pytest.approx(212.1, abs=1.0)


def test_wake_ready_inside_final_window_fails():
    with pytest.raises(post.BenchError, match="final window"):
        post.wake_figures(plot_of(wake_vectors(ready_at=420e-9)), PAR)


def test_wake_en_falling_fails():
    with pytest.raises(post.BenchError, match="EN falls"):
        post.wake_figures(plot_of(wake_vectors(en_falls_at=450e-9)), PAR)


def test_wake_ready_dropping_fails():
    with pytest.raises(post.BenchError, match="READY fell"):
        post.wake_figures(plot_of(wake_vectors(ready_drops_at=300e-9)), PAR)


def test_wake_unsettled_fails():
    with pytest.raises(post.BenchError, match="still moves"):
        post.wake_figures(plot_of(wake_vectors(grow=0.05)), PAR)


def test_wake_missing_parameter_fails():
    with pytest.raises(post.BenchError, match="lacks"):
        post.wake_figures(plot_of(wake_vectors()), {"f0": F0, "rload": 50.0, "duty_cycles": 10})


def write_run(tmp_path, bench, vecs, par_text):
    names = ["time"] + [f"v({n})" if not n.startswith("i(") else n for n in list(vecs)[1:]]
    write_raw(tmp_path / f"{bench}.raw", names, np.column_stack([vecs[n] for n in vecs]))
    (tmp_path / f"{bench}.par").write_text(par_text)


def test_wake_main_garbled_raw_fails(tmp_path, capsys):
    (tmp_path / "wake.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    (tmp_path / "wake.par").write_text("f0 2.4e9\nrload 50\nfinal_window 100e-9\nduty_cycles 10\n")
    assert post.main(["post.py", "wake", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_ramp_windows_in_both_orders(tmp_path, capsys):
    fref = 32e6
    t = np.linspace(0, 200e-9, 20001)
    for first, second in ((-3e-6, -1e-6), (-1e-6, -3e-6)):     # a delivering source reads negative
        i = np.where(t < 100e-9, first, second)
        write_run(tmp_path, "ramp", {"time": t, "vsup": np.full_like(t, 1.1), "i(vsup)": i},
                  f"fref {fref}\nw1_end {3 / fref}\nw2_end {6 / fref}\n")
        assert post.main(["post.py", "ramp", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        assert "idd_ua = 3\n" in out
        assert f"idd_w1_ua = {-first * 1e6:g}\n" in out
