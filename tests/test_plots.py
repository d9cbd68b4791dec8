"""The datasheet's plot generator: its inputs read back, a garbled or missing input refused."""
import math

import numpy as np
import pytest

import plots
from rawgen import write_raw


MODEL_HEAD = "vdd_v,temp_c,pout_model_dbm,pae_model_pct,ron_ohm\n"
PA_HEAD = "vdd_v,temp_c,pout_dbm,pae_pct\n"


def test_supply_points_at_27_c_sorted_by_supply(tmp_path):
    m, p = tmp_path / "m.csv", tmp_path / "p.csv"
    m.write_text(MODEL_HEAD + "1.2,27,16.0,31.0,1.2\n0.9,27,12.0,27.0,2.0\n1.05,-40,15.1,32.6,1.3\n")
    p.write_text(PA_HEAD + "1.05,-40,14.8,32.6\n0.9,27,11.2,26.1\n")
    model, pa = plots.supply_points(str(m), str(p))
    assert model.tolist() == [[0.9, 12.0, 27.0], [1.2, 16.0, 31.0]]
    assert pa.tolist() == [[0.9, 11.2, 26.1]]


@pytest.mark.parametrize("text", [
    MODEL_HEAD + "1.0,27,abc,30,1\n",          # not a number
    "vdd_v,temp_c,pout_model_dbm\n1.0,27,12\n",  # a column missing
    MODEL_HEAD,                                 # no rows
    MODEL_HEAD + "1.0,27,nan,30,1\n",          # not finite
    MODEL_HEAD + "1.0,85,12,30,1\n",           # no row at 27 C
])
def test_garbled_model_csv_fails(tmp_path, text):
    m, p = tmp_path / "m.csv", tmp_path / "p.csv"
    m.write_text(text)
    p.write_text(PA_HEAD + "0.9,27,11.2,26.1\n")
    with pytest.raises(plots.PlotError):
        plots.supply_points(str(m), str(p))


def test_missing_inputs_fail(tmp_path, capsys):
    assert plots.main(["plots.py", "supply", str(tmp_path / "none.csv"), str(tmp_path / "n.csv"),
                       str(tmp_path / "o.png")]) == 1
    assert plots.main(["plots.py", "waves", str(tmp_path), str(tmp_path / "o.png")]) == 1
    assert plots.main(["plots.py", "wake", str(tmp_path), str(tmp_path / "o.png")]) == 1
    assert "plots:" in capsys.readouterr().err


def test_waves_draws_from_a_pa_raw(tmp_path):
    t = np.linspace(0, 10 / plots.F0, 2001)
    s = np.sin(2 * math.pi * plots.F0 * t)
    cols = [t, 1 + s, 1 - s, (s > 0) * 1.0, (s < 0) * 1.0, np.full_like(t, 1.05)]
    write_raw(tmp_path / "pa.raw", ["time", "v(xdut.dp)", "v(xdut.dn)", "v(xdut.gp)", "v(xdut.gn)", "v(vsup)"],
              np.column_stack(cols))
    out = tmp_path / "w.png"
    assert plots.main(["plots.py", "waves", str(tmp_path), str(out)]) == 0
    assert out.stat().st_size > 1000


def test_waves_without_a_drain_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "pa.raw", ["time", "v(xdut.dp)"], np.column_stack([t, t]))
    assert plots.main(["plots.py", "waves", str(tmp_path), str(tmp_path / "w.png")]) == 1
