"""The driver-jitter estimate: stage noise over slope, the right edge of each stage, rms over stages, bad input fails."""
import math

import pytest

import jitter


def par(vn, sr, sf):
    p = {"stages": float(len(vn))}
    for k, (a, b, c) in enumerate(zip(vn, sr, sf)):
        p.update({f"vn{k}": a, f"sr{k}": b, f"sf{k}": c})
    return p


def test_two_stages_known_answer():
    # stage 1 drives the gate: its rise (20 V/ns) in the gate's rise; stage 0 inverts before it: its fall (5 V/ns)
    # rise: 2 mV / 20 V/ns = 100 fs, 1 mV / 5 V/ns = 200 fs -> 223.6 fs; fall: 2 mV / 40 = 50, 1 mV / 10 = 100 -> 111.8
    rise, fall, lines = jitter.jitter_estimate(par([1e-3, 2e-3], [10e9, 20e9], [5e9, 40e9]))
    assert rise * 1e15 == pytest.approx(math.hypot(100, 200), rel=1e-6)
    assert fall * 1e15 == pytest.approx(math.hypot(50, 100), rel=1e-6)
    assert len(lines) == 2


def test_three_stages_parity():
    # three stages: stages 2 and 0 go the gate's way, stage 1 the other
    rise, fall, _ = jitter.jitter_estimate(par([1e-3, 1e-3, 1e-3], [10e9, 20e9, 40e9], [1e9, 2e9, 4e9]))
    assert rise * 1e15 == pytest.approx(math.sqrt(100 ** 2 + 500 ** 2 + 25 ** 2), rel=1e-6)
    assert fall * 1e15 == pytest.approx(math.sqrt(1000 ** 2 + 50 ** 2 + 250 ** 2), rel=1e-6)


@pytest.mark.parametrize("sr,sf,worse", [([10e9, 20e9], [5e9, 40e9], 223.607), ([5e9, 40e9], [10e9, 20e9], 223.607)])
def test_main_prints_the_worse_edge_in_both_orders(tmp_path, capsys, sr, sf, worse):
    text = "stages 2\n" + "".join(f"vn{k} {v}\nsr{k} {a}\nsf{k} {b}\n"
                                  for k, (v, a, b) in enumerate(zip([1e-3, 2e-3], sr, sf)))
    (tmp_path / "jitter.par").write_text(text)
    assert jitter.main(["jitter.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"jitter_est_fs = {worse:.6g}" in out


@pytest.mark.parametrize("text,message", [
    ("stages 2\nvn0 1e-3\nsr0 1e10\nsf0 1e10\n", "lacks"),                     # stage 1 missing
    ("stages 1\nvn0 1e-3\nsr0 0\nsf0 1e10\n", "positive"),                      # no slope
    ("stages 1\nvn0 -1e-3\nsr0 1e10\nsf0 1e10\n", "positive"),                  # negative noise
    ("stages 1\nvn0 1e-3\nsr0 1e10\nsf0 nan\n", "positive"),                    # not a number
    ("stages 1\nvn0 1e-3\nsr0 inf\nsf0 1e10\n", "positive"),                    # not finite
    ("stages 1\nvn0 1e-3 V\nsr0 1e10\nsf0 1e10\n", "not understood"),           # garbled line
    ("stages 1.5\nvn0 1e-3\nsr0 1e10\nsf0 1e10\n", "whole number"),
])
def test_bad_input_fails(tmp_path, capsys, text, message):
    (tmp_path / "jitter.par").write_text(text)
    assert jitter.main(["jitter.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "=" not in captured.out


def test_missing_file_fails(tmp_path, capsys):
    assert jitter.main(["jitter.py", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err
