"""layout/merge_fingers.py: parallel fingers merged with their areas on the right terminal, and netlists that must fail."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

NETLIST = """* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell VDD VSS OUT IN
X0 VDD IN a_1# VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u
X1 a_1# IN VDD VDD sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=0.45u
X2 VSS IN OUT VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X3 OUT OUT OUT VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 a_1# OUT VSS rppd l=10u w=1u
X5 OUT VSS cap_cmim l=5u w=5u
C0 a_1# VSS 2f $ **FLOATING
C1 a_9# OUT 1f
C2 a_9# VSS 3f $ **FLOATING
.ends
"""


def test_fingers_merged_with_their_areas():
    head, merged, body, tail, fingers, floating = mf.merge(NETLIST)
    assert fingers == 3                    # the shorted dummy X3 is dropped
    assert len(merged) == 2
    pmos = next(m for m in merged if "sg13_hv_pmos" in m).split()
    assert pmos[1:5] == ["VDD", "IN", "a_1#", "VDD"]
    v = dict(kv.split("=") for kv in pmos[6:])
    assert v["w"] == "20u" and v["ng"] == "2"
    # X1's drain is a_1# (the terminal kept as source here): its ad (3p) joins X0's as (2p)
    assert float(v["as"]) == pytest.approx(5e-12) and float(v["ad"]) == pytest.approx(6e-12)
    assert float(v["ps"]) == pytest.approx(14e-6) and float(v["pd"]) == pytest.approx(16e-6)


def test_floating_metal_dropped_and_the_rest_kept():
    head, merged, body, tail, fingers, floating = mf.merge(NETLIST)
    assert floating == ["a_9#"]
    assert "C0 a_1# VSS 2f " in body
    assert not any("a_9#" in line for line in body)
    assert any(line.startswith("X4 ") for line in body) and any(line.startswith("X5 ") for line in body)


@pytest.mark.parametrize("bad, says", [
    (NETLIST.replace("C1 a_9# OUT 1f", "C1 a_9# OUT"), "not 'C a b value'"),
    (NETLIST.replace("w=2u l=0.13u\nX3", "w=2u\nX3"), "without l"),
    (NETLIST.replace("Q0", "").replace("X4 a_1#", "Q4 a_1#"), "unknown element"),
    (NETLIST.replace(".ends\n", ""), "one .subckt"),
    (NETLIST.replace("w=10u l=0.45u\nX1", "w=1x0u l=0.45u\nX1"), "not a number"),
])
def test_garbled_netlist_fails(bad, says):
    with pytest.raises(ValueError, match=says):
        mf.merge(bad)


def test_missing_input_fails_with_a_message(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "none.spice" in run.stderr
    assert not (tmp_path / "out.spice").exists()
