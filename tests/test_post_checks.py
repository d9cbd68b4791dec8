"""Checks of the post scripts that must fail on a wrong run: each case has a known answer that a slip would change."""
import numpy as np
import pytest

import post

FREF = 32e6


def plot_of(vecs):
    names = list(vecs)
    return {"names": names, "data": np.column_stack([vecs[n] for n in names])}


def pdn_plot(ready_rises):
    t = np.linspace(0, 400e-9, 40001)
    i = np.where(t < 100e-9, -1e-6, np.where(t > 300e-9, -2.5e-6, -50e-3))   # 50 mA during the burst
    ready = np.where((t > 250e-9) & (t < 290e-9), 1.1, 0.0) if ready_rises else np.zeros_like(t)
    return plot_of({"time": t, "vsup": np.full_like(t, 1.1), "i(vsup)": i, "ready": ready})


PDN_PAR = {"fref": FREF, "burst_on": 100e-9, "burst_off": 300e-9, "w1_end": 3 / FREF, "w2_end": 12 / FREF}


def test_pdn_after_a_burst():
    figs = post.pdn_figures(pdn_plot(True), PDN_PAR)
    assert figs["idd_w1_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figs["idd_ua"] == pytest.approx(2.5, rel=1e-3)


def test_pdn_burst_without_ready_fails():
    with pytest.raises(post.BenchError, match="READY did not rise"):
        post.pdn_figures(pdn_plot(False), PDN_PAR)


def with_vector(plot, name, fn):
    """A copy of a plot with one vector replaced by fn(time, old vector)."""
    data = plot["data"].copy()
    k = plot["names"].index(name)
    data[:, k] = fn(data[:, 0], data[:, k])
    return {"names": plot["names"], "data": data}


def burst_case():
    from test_post import BURST_PAR, DEVS, burst_plot
    return burst_plot(), BURST_PAR, DEVS


def test_burst_power_moving_in_the_final_window_fails():
    plot, par, devs = burst_case()
    # 0.8 dB of growth over the last 100 ns before EN falls (620 ns)
    grow = with_vector(plot, "rfo", lambda t, v: v * np.where((t > 520e-9) & (t < 620e-9),
                                                               1 + 0.1 * (t - 520e-9) / 100e-9, 1.0))
    with pytest.raises(post.BenchError, match="still moves"):
        post.burst_figures(grow, par, devs)


def test_burst_ready_inside_the_final_window_fails():
    plot, par, devs = burst_case()
    late = with_vector(plot, "ready", lambda t, v: np.where(t < 560e-9, 0.0, v))
    with pytest.raises(post.BenchError, match="after the final window's start"):
        post.burst_figures(late, par, devs)


def test_pa_pin_and_h2_signs():
    from test_post import F0, PAR, pa_vectors
    vecs = pa_vectors(0.0)
    t = vecs["time"]
    w = 2 * np.pi * F0 * t
    vecs["rfo"] = np.sin(w) + 0.1 * np.sin(2 * w)                 # h2 20 dB under the fundamental
    # each source delivers into its pin (ngspice: current into the source's + node reads negative)
    vecs["rfip"], vecs["i(vinp)"] = 0.25 * np.sin(w), -0.004 * np.sin(w)    # 0.5 mW
    vecs["rfin"], vecs["i(vinn)"] = -0.25 * np.sin(w), 0.008 * np.sin(w)    # 1.0 mW
    figs = post.pa_figures(plot_of(vecs), PAR)
    assert figs["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figs["pin_mw"] == pytest.approx(1.5, rel=1e-2)
    assert figs["pae_pct"] == pytest.approx(100 * (10.0 - 1.5) / 52.5, rel=1e-2)
