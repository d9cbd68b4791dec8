"""Netlist flattening and peak stress over a hand-made hierarchy with known node waveforms."""
import os

import numpy as np
import pytest

from stress import NetlistError, flatten, peak_stress

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "stress_deck.sp")


def test_flatten_finds_every_device_with_full_node_names():
    devs = {inst: (model, term) for inst, model, term in flatten(CASE)}
    assert set(devs) == {"xtop.x1.xm1", "xtop.x1.xm2", "xm9"}
    model, term = devs["xtop.x1.xm1"]
    assert model == "sg13_hv_nmos"
    assert term == {"d": "n1", "g": "n2", "s": "xtop.inner", "b": "0"}
    assert devs["xtop.x1.xm2"][1] == {"d": "xtop.inner", "g": "n2", "s": "n1", "b": "0"}


def plot_of(vecs):
    names = list(vecs)
    return {"names": names, "data": np.column_stack([vecs[n] for n in names])}


def test_peak_stress_values_and_worst_device():
    t = np.linspace(0, 1, 5)
    vecs = {"time": t,
            "n1": np.array([0.0, 3.5, 1.0, 0.0, 0.2]),      # hv drain peaks at 3.5 V
            "n2": np.array([1.0, 1.0, 1.0, 1.0, 1.0]),      # gate 1 V: Vgd peak 2.5 V
            "xtop.inner": np.array([0.1, 0.4, 0.2, 0.1, 0.1])}
    s = peak_stress(flatten(CASE), plot_of(vecs))
    assert s["hv_vds_max_v"] == ("xtop.x1.xm1", pytest.approx(3.1))
    assert s["hv_vgd_max_v"] == ("xtop.x1.xm1", pytest.approx(2.5))
    # lv: xm2 sees n1 - 0 = 3.5 V (its bulk is on ground); xm9 sees 3.5 V too; both pairs exist
    inst, v = s["lv_vmax_v"]
    assert v == pytest.approx(3.5)


def test_negative_swing_counts_as_magnitude():
    t = np.linspace(0, 1, 3)
    vecs = {"time": t, "n1": np.array([0.0, -1.4, 0.0]), "n2": np.zeros(3), "xtop.inner": np.zeros(3)}
    s = peak_stress(flatten(CASE), plot_of(vecs))
    assert s["lv_vmax_v"][1] == pytest.approx(1.4)


def test_missing_node_fails():
    vecs = {"time": np.zeros(2), "n1": np.zeros(2), "n2": np.zeros(2)}
    with pytest.raises(NetlistError):
        peak_stress(flatten(CASE), plot_of(vecs))


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("t\n.include nowhere.spice\n.end\n")
    with pytest.raises(NetlistError):
        flatten(str(deck))
