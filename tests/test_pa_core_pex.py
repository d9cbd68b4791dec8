"""layout/pa_core_pex.py: its resistances with known answers, and Magic netlists that must fail."""
import io
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pa_core_pex as pex  # noqa: E402

DRAW = open(os.path.join(ROOT, "layout", "draw.tcl")).read()
CS_W = pex.sizes(DRAW)["cs_w"]


def magic(cg_fingers=2496, swap_every=3, extra=""):
    """A Magic netlist of the drawn core's sizes: fingers one a line, some with drain and source exchanged."""
    lines = [".subckt pa_core VDD VSS GP GN DP DN VCG VBB"]
    n = 0
    for gate, drain in (("GP", "a_1#"), ("GN", "a_2#")):
        for k in range(240):
            d, s = (drain, "VSS") if k % swap_every else ("VSS", drain)
            lines.append(f"X{n} {d} {gate} {s} VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w={CS_W}u l=0.13u")
            n += 1
    for drain, source in (("DP", "a_1#"), ("DN", "a_2#")):
        for k in range(cg_fingers):
            d, s = (drain, source) if k % swap_every else (source, drain)
            lines.append(f"X{n} {d} VCG {s} VBB sg13_hv_nmos ad=0.57p pd=3.38u as=0.3p ps=2u w=3u l=0.45u")
            n += 1
    lines.append(f"X{n} VBB VBB VBB VBB sg13_hv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.45u")
    lines += ["C0 DP VCG 0.5p", "C1 a_1# VSS 0.3p", "C2 GP GN 28f", "C3 DN DN 1p", extra, ".ends"]
    return "\n".join(lines) + "\n"


def written(text=None):
    out = io.StringIO()
    devices, caps = pex.read_magic(text or magic())
    pex.write(pex.plan(pex.sizes(DRAW)), devices, caps, out)
    return out.getvalue()


def test_ladder_known_answers():
    # one tap 10 um from the feed on a 1 um wire of 0.1 ohm/sq: 1 ohm
    assert pex.ladder([10.0], 0.0, 0.1, 1.0) == pytest.approx(1.0)
    # two taps, 10 and 20 um: 1 ohm at full current, then 1 ohm at half (a quarter of the power)
    assert pex.ladder([10.0, 20.0], 0.0, 0.1, 1.0) == pytest.approx(1.25)
    assert pex.ladder([20.0, 10.0], 0.0, 0.1, 1.0) == pytest.approx(1.25)
    # the feed above the taps: distances, not signs
    assert pex.ladder([10.0, 0.0], 20.0, 0.1, 1.0) == pytest.approx(1.25)


def test_vias_and_strap():
    assert pex.cuts(0.5, 0.3, "via1") == 1
    assert pex.via(0.5, 0.3, "via1") == pytest.approx(9.0)
    assert pex.cuts(10.0, 10.0, "via1") == 24 * 24
    # a strap fed evenly along 30 um, 1 um wide, 0.1 ohm/sq, all its current to one end: R / 3
    assert pex.spread(30.0, 1.0, 0.1, 1.0) == pytest.approx(1.0)
    assert pex.spread(30.0, 0.5, 0.1, 1.0) == pytest.approx(0.25)


def test_plan_follows_draw():
    p = pex.plan(pex.sizes(DRAW))
    assert p["pitch"] == pytest.approx(28.5)
    assert p["ncol"] * p["pitch"] + 12.4 == pytest.approx(297.4)   # SIZE pa_core in build/layout.log
    assert sum(p["ncg"].values()) == 2 * 78
    assert sum(p["ncs"].values()) == 2 * 8
    assert [pex.side_of(c, p["ncol"]) for c in range(p["ncol"])] == list("DABBAABBAD")


def test_well_by_hand():
    p = pex.plan(pex.sizes(DRAW))
    # 0.55 um from the tap strip to the row, then 3 um of row drawing evenly: 3 kohm/sq x (0.55 + 1.0) um
    assert pex.well_ohm_um(p) == pytest.approx(4650.0)
    text = written()
    assert "172.6 ohm" in text


def test_devices_merged():
    text = written()
    rows = [line.split() for line in text.splitlines() if line.startswith("XM")]
    m = {key: sum(int(w[-5][2:]) for w in rows if w[0].startswith(f"X{key}_")) for key in ("M1", "M2", "M3", "M4")}
    assert m == {"M1": 8, "M2": 8, "M3": 78, "M4": 78}
    cg = next(w for w in rows if w[0].startswith("XM3_"))
    assert cg[1].startswith("DP__") and cg[3].startswith("sp__") and cg[4].startswith("VBB__w")
    # junction areas per unit from Magic's fingers, each area on its own terminal whichever way the line runs:
    # 1664 fingers written drain first (ad 0.57 pF.. um2 on the drain), 832 source first (as 0.3 on the drain)
    ad = float(next(w for w in cg if w.startswith("ad="))[3:])
    as_ = float(next(w for w in cg if w.startswith("as="))[3:])
    assert ad == pytest.approx((1664 * 0.57e-12 + 832 * 0.3e-12) / 78, rel=1e-5)
    assert as_ == pytest.approx((1664 * 0.3e-12 + 832 * 0.57e-12) / 78, rel=1e-5)


def test_capacitance_kept():
    text = written()
    total = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw"))
    assert total == pytest.approx(0.5e-12 + 0.3e-12 + 28e-15)


@pytest.mark.parametrize("bad", [
    magic(cg_fingers=2495),                           # a finger short of the drawing
    magic(extra="L1 DP DN 1n"),                       # an element that is no device or capacitor
    magic(extra="X9999 DP GP VSS VSS sg13_lv_nmos w=5u l=0.13u ad=0 as=0 pd=0 ps=0"),   # a CS on the drain
    magic(extra="C9 DP nowhere 1f"),                  # a net the network does not hold
    ".subckt pa_core\n.ends\n",                       # nothing extracted
])
def test_bad_magic_fails(bad):
    with pytest.raises((ValueError, KeyError)):
        written(bad)


def test_draw_without_sizes_fails():
    with pytest.raises(ValueError):
        pex.sizes(DRAW.replace("set cg_n ", "set cg_count "))
