"""Bench post scripts on synthetic runs: the worst window, an unsettled run, a missing parameter, the switch figures."""
import math

import numpy as np
import pytest

import post
from rawgen import write_raw

F0 = 2.4e9


def plot_of(vecs):
    names = list(vecs)
    return {"names": names, "data": np.column_stack([vecs[n] for n in names])}


def test_pdn_worst_window_in_both_orders():
    fref = 32e6
    t = np.linspace(0, 200e-9, 20001)
    for first, second in ((-3e-6, -1e-6), (-1e-6, -3e-6)):     # ngspice: a delivering source reads negative
        i = np.where(t < 100e-9, first, second)
        plot = plot_of({"time": t, "vsup": np.full_like(t, 1.1), "i(vsup)": i})
        par = {"fref": fref, "w1_end": 3 / fref, "w1_cycles": 2, "w2_end": 6 / fref, "w2_cycles": 2}
        figs = post.pdn_figures(plot, par)
        assert figs["idd_ua"] == pytest.approx(3.0, rel=1e-3)


def gate(t, t_rise, duty, vdd=1.05, edge=30e-12):
    """Trapezoid 0..vdd of period 1/F0, each edge centred on its VDD/2 crossing: rise at t_rise, fall duty/F0 later."""
    ph = ((t - t_rise) * F0 + 0.5) % 1.0 - 0.5                      # cycle phase, rising crossing at 0
    e = edge * F0 / 2
    up = np.clip((ph + e) / (2 * e), 0, 1)
    down = np.clip((duty - ph + e) / (2 * e), 0, 1)
    ph2 = ph + 1.0                                                   # the previous cycle's pulse, still falling
    down2 = np.clip((duty - ph2 + e) / (2 * e), 0, 1)
    return vdd * np.maximum(np.minimum(up, down), np.minimum(1.0, down2) * (ph < -e))


def switch_vectors(t, dp, dn, vbb):
    """Gates: p rises at phase 0 with duty 45 %, n rises at phase 0.5 with duty 55 %."""
    return {"xdut.gp": gate(t, 0.0, 0.45), "xdut.gn": gate(t, 0.5 / F0, 0.55), "xdut.dp": dp, "xdut.dn": dn,
            "xdut.vbb": vbb, "vbb_well": vbb}


def pa_vectors(grow, t=None):
    t = np.linspace(0, 80 / F0, 80 * 256 + 1) if t is None else t
    amp = 1.0 + grow * t / t[-1]
    v = amp * np.sin(2 * math.pi * F0 * t)
    z = np.zeros_like(t)
    w = 2 * math.pi * F0 * t
    vecs = {"time": t, "rfo": v, "vsup": np.full_like(t, 1.05), "i(vsup)": np.full_like(t, -0.05),
            "vdd_int": np.full_like(t, 1.05), "i(vidrv)": np.full_like(t, 0.01),
            "rfip": z, "rfin": z, "i(vinp)": z, "i(vinn)": z}
    vecs.update(switch_vectors(t, 1.2 - np.cos(w), -0.2 + 0.5 * np.cos(w), np.full_like(t, 0.45)))
    return vecs


def pa_plot(grow):
    return plot_of(pa_vectors(grow))


PAR = {"f0": F0, "rload": 50.0, "ncycles": 30, "settle_db": 0.05, "settle_pct": 1.0}


def test_pa_settled_figures():
    figs = post.pa_figures(pa_plot(0.0), PAR)
    assert figs["pout_dbm"] == pytest.approx(10.0, abs=0.01)          # 1 V peak into 50 ohm
    assert figs["pdc_mw"] == pytest.approx(52.5, rel=1e-3)
    assert figs["pdrv_mw"] == pytest.approx(10.5, rel=1e-3)
    assert figs["pae_pct"] == pytest.approx(100 * 10 / 52.5, rel=1e-3)


def read_back(tmp_path, vecs):
    """The vectors through a binary raw file, as the bench writes them (v() around node names)."""
    names = ["time"] + [f"v({n})" if not n.startswith("i(") else n for n in list(vecs)[1:]]
    path = tmp_path / "pa.raw"
    write_raw(path, names, np.column_stack([vecs[n] for n in vecs]))
    return post.one_plot(str(path))


def test_pa_switch_figures_each_side(tmp_path):
    # p: gate duty 45 %, drain 1.2 - cos(wt): 0.2 V at its own turn-on (phase 0), 2.2 V at the other side's
    # n: gate duty 55 %, drain -0.2 + 0.5 cos(wt): -0.7 V at its own turn-on (phase 0.5), 0.3 V at the other's
    # so the worse side is n with 0.7 V (a magnitude); swapped sides would give 2.2 V, a signed maximum 0.2 V.
    # Uneven time points, as ngspice writes them.
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.sort(rng.uniform(0, 80 / F0, 80 * 256)), [80 / F0]))
    vecs = pa_vectors(0.0, t)
    vbb = 0.45 + 0.006 * np.sin(2 * math.pi * 2 * F0 * t)            # 12 mV peak-to-peak at 2 f0
    vbb[t < 40 / F0] += 0.05                                           # a step before the last 30 cycles
    vecs["vbb_well"] = vbb
    vecs["xdut.vbb"] = 0.45 + 0.001 * np.sin(2 * math.pi * 2 * F0 * t)   # the port: 2 mV peak-to-peak
    figs = post.pa_figures(read_back(tmp_path, vecs), PAR)
    assert figs["duty_pct_p"] == pytest.approx(45.0, abs=0.05)
    assert figs["duty_pct_n"] == pytest.approx(55.0, abs=0.05)
    assert figs["vd_on_v"] == pytest.approx(0.7, abs=0.005)
    assert figs["vbb_ripple_mv"] == pytest.approx(12.0, abs=0.05)
    assert figs["vbb_port_ripple_mv"] == pytest.approx(2.0, abs=0.05)


def test_pa_turn_on_worse_side_p(tmp_path):
    # p: 1.4 - 0.8 cos(wt): 0.6 V at its turn-on; n: 1.0 + 0.75 cos(wt): 0.25 V at its turn-on
    t = np.linspace(0, 80 / F0, 80 * 256 + 1)
    w = 2 * math.pi * F0 * t
    vecs = pa_vectors(0.0, t)
    vecs["xdut.dp"] = 1.4 - 0.8 * np.cos(w)
    vecs["xdut.dn"] = 1.0 + 0.75 * np.cos(w)
    figs = post.pa_figures(read_back(tmp_path, vecs), PAR)
    assert figs["vd_on_v"] == pytest.approx(0.6, abs=0.005)


def test_pa_turn_on_worst_cycle():
    # one late cycle of the p side turns on at 0.9 V: the window's worst, not its mean or first, is printed
    vecs = pa_vectors(0.0)
    t = vecs["time"]
    k = int(75 * 256)
    bump = np.exp(-((t - t[k]) * F0 * 20) ** 2) * 0.7                # 0.2 V + 0.7 V at the turn-on of cycle 75
    vecs["xdut.dp"] = vecs["xdut.dp"] + bump
    vecs["xdut.dn"] = -0.2 + 0.3 * np.cos(2 * math.pi * F0 * t)       # n: 0.5 V at its turn-on
    figs = post.pa_figures(plot_of(vecs), PAR)
    assert figs["vd_on_v"] == pytest.approx(0.9, abs=0.005)


def test_pa_gate_that_does_not_switch_fails():
    vecs = pa_vectors(0.0)
    vecs["xdut.gn"] = np.zeros_like(vecs["time"])
    with pytest.raises(post.MeasureError):
        post.pa_figures(plot_of(vecs), PAR)


def test_pa_unsettled_fails():
    with pytest.raises(post.BenchError, match="not settled"):
        post.pa_figures(pa_plot(0.5), PAR)


def test_missing_parameter_fails():
    with pytest.raises(post.BenchError, match="lacks"):
        post.pa_figures(pa_plot(0.0), {"f0": F0})


def test_main_fails_without_raw(tmp_path, capsys):
    assert post.main(["post.py", "pa", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "=" not in out.out


def burst_plot(ready_low_between=True, v_internal=None):
    """EN: reset edge at 0, rise at 20 ns, fall at 620 ns, 15 ns glitch at 640 ns, re-enable at 680 ns.
    Output: 1 V peak from READY (200 ns) with a linear amplitude ramp to 240 ns, off after 620 ns."""
    t = np.linspace(0, 920e-9, 920 * 200 + 1)                   # a 5 ps grid, as the burst deck writes
    vdd = 1.05
    en = np.where(((t > 20e-9) & (t < 620e-9)) | ((t > 640e-9) & (t < 655e-9)) | (t > 680e-9), vdd, 0.0)
    en[t < 0.5e-9] = vdd
    ready = np.where(((t > 200e-9) & (t < 620e-9)) | (t > 880e-9), vdd, 0.0)
    if not ready_low_between:
        ready = np.where((t > 645e-9) & (t < 650e-9), vdd, ready)
    amp = np.clip((t - 200e-9) / 40e-9, 0, 1) * (t < 625e-9)     # the drains stop 5 ns after EN falls
    rfo = amp * np.sin(2 * math.pi * F0 * t)
    phase = (t * F0) % 1.0                                        # switch gates: 45 % and 52 % duty, unequal
    gp = np.where(phase < 0.45, vdd, 0.0)
    gn = np.where((phase >= 0.40) & (phase < 0.92), vdd, 0.0)
    supply = v_internal(t) if v_internal else np.full_like(t, vdd)
    return plot_of({"time": t, "rfo": rfo, "en": en, "ready": ready, "vdd_int": supply,
                    "xdut.gp": gp, "xdut.gn": gn,
                    "vsup": np.full_like(t, vdd), "n1": 3.0 * amp, "n2": np.full_like(t, 1.0)})


DEVS = [("xcg", "sg13_hv_nmos", {"d": "n1", "g": "n2", "s": "0", "b": "0"}),
        ("xsw", "sg13_lv_nmos", {"d": "n2", "g": "n2", "s": "0", "b": "0"})]


BURST_PAR = {"f0": F0, "rload": 50.0, "final_window": 100e-9, "duty_cycles": 10}


def test_burst_wake_and_power():
    figs = post.burst_figures(burst_plot(), BURST_PAR, DEVS)
    # within 1 dB once the amplitude reaches 10**(-1/20): 200 + 0.891 * 40 = 235.6 ns, i.e. 215.6 ns after EN
    assert figs["wake_ns"] == pytest.approx(215.6, abs=1.0)      # one carrier cycle is 0.42 ns
    assert figs["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figs["ready_ns"] == pytest.approx(180.0, abs=0.2)
    assert figs["reen_ready_ns"] == pytest.approx(200.0, abs=0.2)
    assert figs["ready_margin_ns"] == pytest.approx(180.0 - 215.6, abs=1.0)
    assert figs["duty_ready_pct_p"] == pytest.approx(45.0, abs=0.5)
    assert figs["duty_ready_pct_n"] == pytest.approx(52.0, abs=0.5)
    assert figs["hv_vds_max_v"] == pytest.approx(3.0, abs=1e-3)
    assert figs["hv_vgd_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert figs["hv_vdb_max_v"] == pytest.approx(3.0, abs=1e-3)
    assert figs["lv_vmax_v"] == pytest.approx(1.0, abs=1e-3)


def test_burst_supply_minimum_and_maximum():
    # a 0.12 V dip at the re-enable and a 0.04 V bump at the first drv_en: each figure finds its own extreme
    def v_internal(t):
        return 1.05 - 0.12 * np.exp(-((t - 717e-9) / 5e-9) ** 2) + 0.04 * np.exp(-((t - 160e-9) / 5e-9) ** 2)
    figs = post.burst_figures(burst_plot(v_internal=v_internal), BURST_PAR, DEVS)
    assert figs["vdd_min_v"] == pytest.approx(0.93, abs=1e-4)
    assert figs["vdd_max_v"] == pytest.approx(1.09, abs=1e-4)


def test_burst_ready_during_glitch_fails():
    with pytest.raises(post.BenchError, match="READY rose"):
        post.burst_figures(burst_plot(False), BURST_PAR, DEVS)
