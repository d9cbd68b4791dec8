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


@pytest.mark.parametrize("line", [
    "XM8 n1 n2 0 0 sg13_lv_nmos params: w=1u l=0.13u",      # params: on an instance
    "XM8 n1 n2 0 0 sg13_lv_nmos w = 1u l=0.13u",            # spaces around '='
    "XM8 n1 n2 0 0 sg13_lv_nmos_typo w=1u l=0.13u",         # a subcircuit nobody defines
])
def test_instance_not_understood_fails(tmp_path, line):
    text = open(CASE).read().replace(".control", line + "\n.control")
    deck = tmp_path / "d.sp"
    deck.write_text(text)
    with pytest.raises(NetlistError, match="neither defined nor a kit device"):
        flatten(str(deck))


def four_devices(tmp_path, order):
    """Two lv and two hv devices on their own nodes, written in the given order."""
    lines = {"xa": "XA d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.13u",
             "xb": "XB d2 g2 s2 b2 sg13_lv_pmos w=1u l=0.13u",
             "xc": "XC d3 g3 s3 b3 sg13_hv_nmos w=1u l=0.45u",
             "xd": "XD d4 g4 s4 b4 sg13_hv_nmos w=1u l=0.45u"}
    deck = tmp_path / "four.sp"
    deck.write_text("four devices\n" + "\n".join(lines[k] for k in order) + "\n.end\n")
    return flatten(str(deck))


def four_waves():
    t = np.linspace(0, 1, 4)
    z = np.zeros(4)
    one = np.array([0.0, 1.0, 0.5, 0.0])
    return plot_of({"time": t,
                    # xa: d, g, s together at 0.2 V, bulk pulled to -1.0 V: only its bulk pairs see 1.2 V
                    "d1": z + 0.2, "g1": z + 0.2, "s1": z + 0.2, "b1": -1.0 * one,
                    # xb: drain at 0.9 V against the rest: 0.9 V, below xa's bulk pairs
                    "d2": 0.9 * one, "g2": z, "s2": z, "b2": z,
                    # xc sets the gate-drain peak (2.9 V) and, its bulk pulled to -1.2 V, the drain-bulk peak
                    # (3.6 V); xd the drain-source peak (3.3 V)
                    "d3": 2.4 * one, "g3": -0.5 * one, "s3": z, "b3": -1.2 * one,
                    "d4": 3.3 * one, "g4": 1.0 * one, "s4": z, "b4": z})


@pytest.mark.parametrize("order", [("xa", "xb", "xc", "xd"), ("xb", "xa", "xd", "xc")])
def test_bulk_pairs_and_worst_device_in_both_orders(tmp_path, order):
    s = peak_stress(four_devices(tmp_path, order), four_waves())
    assert s["lv_vmax_v"] == ("xa", pytest.approx(1.2))
    assert s["hv_vgd_max_v"] == ("xc", pytest.approx(2.9))
    assert s["hv_vds_max_v"] == ("xd", pytest.approx(3.3))
    assert s["hv_vdb_max_v"] == ("xc", pytest.approx(3.6))


def test_savelist_names_every_terminal_node(tmp_path):
    import savelist
    text = savelist.save_cards(CASE, [], ["rfo", "n1"])
    saved = " ".join(l for l in text.splitlines() if l.startswith(".save"))
    for node in ("rfo", "n1", "n2", "xtop.inner"):
        assert f"v({node})" in saved
    assert saved.count("v(n1)") == 1


def test_savelist_fails_on_a_missing_deck(tmp_path):
    import savelist
    assert savelist.main(["savelist.py", str(tmp_path / "none.sp"), str(tmp_path / "out.spice"), "x.spice"]) == 1
