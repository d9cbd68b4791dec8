"""The datasheet's plot generator: its inputs read back, a garbled or missing input refused."""
import math

import numpy as np
import pytest

import plots
from rawgen import write_raw


def test_supply_csv_sorted_by_supply(tmp_path):
    p = tmp_path / "s.csv"
    p.write_text("# made by hand\nsource,vdd_v,pout_dbm,pae_pct\nmodel,1.2,16.0,31.0\nmodel,0.9,12.0,27.0\n"
                 "transistors,1.05,14.6,30.7\n")
    rows = plots.read_supply_csv(str(p))
    assert rows["model"][:, 0].tolist() == [0.9, 1.2]
    assert rows["model"][0, 1] == 12.0 and rows["model"][1, 2] == 31.0
    assert rows["transistors"].tolist() == [[1.05, 14.6, 30.7]]


@pytest.mark.parametrize("text", [
    "source,vdd_v,pout_dbm,pae_pct\nmodel,1.0,abc,30\n",          # not a number
    "source,vdd_v,pout_dbm,pae_pct\nguess,1.0,12,30\n",           # unknown source
    "source,vdd_v,pout_dbm\nmodel,1.0,12\n",                      # a column missing
    "source,vdd_v,pout_dbm,pae_pct\ntransistors,1.0,12,30\n",     # no model rows
    "source,vdd_v,pout_dbm,pae_pct\nmodel,1.0,nan,30\n",          # not finite
])
def test_garbled_supply_csv_fails(tmp_path, text):
    p = tmp_path / "s.csv"
    p.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_supply_csv(str(p))


def test_missing_inputs_fail(tmp_path, capsys):
    assert plots.main(["plots.py", "supply", str(tmp_path / "none.csv"), str(tmp_path / "o.png")]) == 1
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
