"""The model's equations on known answers: the ideal Class-E stage, a coil's loss, an RC wake envelope, the switch
and drive tables, and failure on a missing or garbled bench output."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import benchdata, drive, network, wake  # noqa: E402
from model.benchdata import BenchDataError  # noqa: E402
from model.circuit import Circuit  # noqa: E402
from model.classe import fundamental, window_mean  # noqa: E402
from model.coil import Coil  # noqa: E402
from model.switch import Switch, TableError  # noqa: E402
from rawgen import write_raw  # noqa: E402


# ---- ideal Class-E (Sokal and Sokal 1975; Raab 1977) ----
# ideal switch at 50 % duty, choke of 400 R reactance, shunt C = 0.1836 / (w R), series branch of loaded Q 40 tuned
# 1.1525 R above resonance. Infinite Q gives pout = 0.5768 VDD^2 / R and a peak drain of 3.562 VDD; at Q 40 the
# sine is not pure and both read about 1 % high (Raab 1977), inside the tolerances below.
def ideal_classe(vdd=1.0, r=10.0, f0=1e9, q_loaded=40.0, cycles=300, per_cycle=128):
    w = 2 * math.pi * f0
    ls = q_loaded * r / w
    c = Circuit()
    c.vsource("vdd", "vdd", "0", vdd)
    c.inductor("lch", "vdd", "d", 400 * r / w)
    c.capacitor("csh", "d", "0", 0.1836 / (w * r))
    c.capacitor("cs", "d", "m", 1 / (w * (w * ls - 1.1525 * r)))
    c.inductor("ls", "m", "o", ls)
    c.resistor("rl", "o", "0", r)

    def switch(v, t):
        g = 1e3 / r if t is None or (t * f0) % 1.0 < 0.5 else 1e-7 / r
        return v * g, g

    c.shunt("d", switch)
    t, rec = c.run(1 / (f0 * per_cycle), cycles * per_cycle, ["d", "o", ("V", "vdd")], t_op=0.75 / f0)
    end = t[-1]
    pout = abs(fundamental(t, rec["o"], f0, end, 20)) ** 2 / (2 * r)
    pdc = -vdd * window_mean(t, rec[("V", "vdd")], f0, end, 20)
    last = t > end - 20 / f0
    turn_on = rec["d"][last][::per_cycle]          # the samples at each switch turn-on
    return pout * r / vdd ** 2, float(np.max(rec["d"][last])) / vdd, pout / pdc, float(np.max(np.abs(turn_on)))


def test_ideal_classe_power_peak_and_efficiency():
    power, peak, efficiency, v_on = ideal_classe()
    assert power == pytest.approx(0.5768, rel=0.02)
    assert peak == pytest.approx(3.562, rel=0.025)
    assert efficiency > 0.995
    assert v_on < 0.03                              # zero-voltage turn-on


def test_fundamental_of_a_known_sine():
    f0 = 2.4e9
    t = np.arange(0, 40 * 256 + 1) / (f0 * 256)
    v = 0.3 + 1.5 * np.cos(2 * math.pi * f0 * t + 0.4) + 0.2 * np.cos(4 * math.pi * f0 * t)
    phasor = fundamental(t, v, f0, t[-1], 10)
    assert abs(phasor) == pytest.approx(1.5, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-6)
    assert window_mean(t, v, f0, t[-1], 10) == pytest.approx(0.3, abs=1e-9)


def test_rc_charge_follows_its_time_constant():
    c = Circuit()
    c.resistor("r", "b", "0", 1e3)
    c.capacitor("c", "b", "0", 1e-12)

    def step_current(v, t):                       # 1 mA into the node from t = 0 on: v -> 1 V with tau 1 ns
        return (0.0 if t is None else -1e-3), 0.0

    c.shunt("b", step_current)
    t, rec = c.run(1e-12, 5000, ["b"], t_op=None)
    assert np.interp(1e-9, t, rec["b"]) == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert rec["b"][-1] == pytest.approx(1 - math.exp(-5), rel=2e-3)


# ---- coil ----
def test_coil_loss_at_its_q():
    coil = Coil("l", 1e-9, 16, 2.4e9)
    assert coil.r0 == pytest.approx(2 * math.pi * 2.4e9 * 1e-9 / 16, rel=1e-12)   # 0.9425 ohm
    phase = 2 * math.pi * np.arange(10 * 64) / 64                                 # ten whole periods
    assert coil.loss(0.1 * np.cos(phase)) == pytest.approx(0.5 * 0.9425 * 0.01, rel=1e-4)   # 0.1 A peak: 4.71 mW
    assert coil.loss(np.full(8, 0.1)) == pytest.approx(0.9425 * 0.01, rel=1e-4)  # kdc = 1: DC sees R0 too
    with pytest.raises(ValueError, match="no current"):
        coil.loss([])


def test_coil_in_the_network_carries_r0():
    text = ".subckt pa_outnet VDD VSS DP DN RFO\nXL1 DP RFO coil L=2n Q=20 kdc={coil_kdc}\n.ends\n"
    _, elements = network.parts(text, {"coil_kdc": 1.0})
    c = Circuit()
    network.add_to(c, elements, 2.4e9, {}, "x", {"DP": "dp", "RFO": "rfo"})
    _, _, inductance, r = c.inductors[0]
    assert inductance == pytest.approx(2e-9)
    assert r == pytest.approx(2 * math.pi * 2.4e9 * 2e-9 / 20)


def test_coil_other_kdc_fails():
    with pytest.raises(ValueError, match="kdc"):
        Coil("l", 1e-9, 16, 2.4e9, kdc=0.4)


def test_network_unknown_device_fails():
    text = ".subckt pa_outnet VDD VSS DP DN RFO\nXQ1 DP RFO 0 npn13g2\n.ends\n"
    with pytest.raises(network.NetlistError, match="does not know"):
        network.parts(text, {})


def test_network_without_the_cell_fails():
    with pytest.raises(network.NetlistError, match="no subcircuit"):
        network.parts(".subckt other A B\n.ends\n", {})


# ---- switch ----
def test_switch_table_bilinear_and_charge():
    vd = np.linspace(-0.4, 3.6, 101)
    vg = np.linspace(0, 1.2, 9)
    current = np.outer(vg, 0.1 * vd)                       # I = 0.1 vg vd: bilinear, so exact
    vc = np.array([-0.4, 0.6, 3.6])
    cap = np.array([20e-12, 5e-12, 5e-12])
    sw = Switch(vd, vg, current, vc, cap, 1.1)
    i, g = sw.current(1.3, 0.75)
    assert i == pytest.approx(0.1 * 0.75 * 1.3, rel=1e-9)
    assert g == pytest.approx(0.1 * 0.75, rel=1e-9)
    assert sw.on_resistance(0.5, 1.0) == pytest.approx(10.0, rel=1e-9)
    assert sw.charge(0.0) == pytest.approx(0.0, abs=1e-20)
    # from 0.6 V on C is 5 pF: Q(2.6) - Q(0.6) = 10 pC; below, C falls linearly 20 -> 5 pF over -0.4 .. 0.6 V
    assert sw.charge(2.6) - sw.charge(0.6) == pytest.approx(10e-12, rel=1e-9)
    assert sw.charge(0.6) == pytest.approx(0.6 * (11e-12 + 5e-12) / 2, rel=1e-9)
    assert sw.cap(0.1) == pytest.approx(12.5e-12, rel=1e-9)


def test_switch_table_of_wrong_shape_fails():
    with pytest.raises(TableError):
        Switch(np.linspace(0, 1, 5), np.linspace(0, 1, 3), np.zeros((3, 4)), [0, 1], [1e-12, 1e-12])


# ---- wake envelope ----
def test_rc_envelope_and_band_time():
    tau = 100e-9
    path = wake.Path(0.0, 1.0, 10e-9, 1.0, tau)
    assert float(path.value(tau, 0.0)) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert path.time_within(0.02, 0.0) == pytest.approx(tau * math.log(50), rel=1e-9)
    # a window of 30 ns on the fast path (10 ns) is inside 2 % from 10 ns ln 50 = 39 ns... after the window:
    # v(30 ns) = 1 - exp(-3) = 0.950, then the slow path: 100 ns ln(0.0498 / 0.02)
    assert path.time_within(0.02, 30e-9) == pytest.approx(30e-9 + tau * math.log(math.exp(-3) / 0.02), rel=1e-9)


def test_wake_timing_of_the_sequencer():
    t_ref = 31.25e-9
    assert wake.timing(4, t_ref, 1, 48) == pytest.approx((93.75e-9, 125e-9, 218.75e-9, 296.875e-9))
    assert wake.timing(0, t_ref, 1, 48)[2] == pytest.approx(93.75e-9 + 48 * t_ref)
    assert wake.timing(1, t_ref, 1, 48)[2] == pytest.approx(93.75e-9 + t_ref)
    assert wake.timing(3, t_ref, 4, 48)[2] == pytest.approx(93.75e-9 + 48 * t_ref)
    assert wake.timing(7, t_ref, 4, 48)[2] == pytest.approx(93.75e-9 + 7 * t_ref)


def test_wake_time_takes_the_later_path_in_both_orders():
    quick = wake.Path(0.0, 1.0, 5e-9, 1.0, 20e-9)
    slow = wake.Path(0.0, 0.5, 5e-9, 0.45, 300e-9)          # the fast target 11 % over: settles on the slow path
    t_ref = 31.25e-9
    a = wake.wake_time(4, t_ref, 4, 48, {"vcg": quick, "vbb": slow}, 30e-9)
    b = wake.wake_time(4, t_ref, 4, 48, {"vcg": slow, "vbb": quick}, 30e-9)
    assert a == b
    assert a == pytest.approx(93.75e-9 + slow.time_within(0.02, 125e-9))
    assert a > 218.75e-9 + 30e-9


def test_sequencer_parameters_from_the_rtl():
    with open(os.path.join(ROOT, "rtl/pa_seq.sv")) as f:
        assert wake.sequencer(f.read()) == (1, 48)
    with pytest.raises(BenchDataError, match="MIN_FAST"):
        wake.sequencer("module pa_seq; endmodule")


def wake_raw(path, tau_fast=20e-9, tau_slow=300e-9, t_on=1e-9, vdd=1.0):
    t = np.linspace(0, 2.5e-6, 25001)
    s = np.clip(t - t_on, 0, None)
    on = np.where(t < t_on, 0.0, vdd)
    win = t_on + 300e-9
    fast = 0.95 * (1 - np.exp(-s / tau_fast))
    vcga = np.where(t < win, fast, 0.95)
    vbba = np.where(t < win, 0.5 * (1 - np.exp(-s / tau_fast)), 0.45 + 0.05 * np.exp(-np.clip(t - win, 0, None) / tau_slow))
    vcgb = 0.95 * (1 - np.exp(-s / (tau_slow / 4)))
    vbbb = 0.45 * (1 - np.exp(-s / tau_slow))
    names = ["time", "v(on)", "v(fca)", "v(vcga)", "v(vbba)", "v(vcgb)", "v(vbbb)"]
    write_raw(path, names, np.column_stack([t, on, on, vcga, vbba, vcgb, vbbb]))


def test_wake_paths_from_a_known_rc(tmp_path):
    wake_raw(tmp_path / "wake.raw")
    paths = wake.paths_from_raw(str(tmp_path / "wake.raw"), 1.0, 300e-9)
    assert paths["vcg"].tau_fast == pytest.approx(20e-9, rel=0.01)
    assert paths["vcg"].tau_slow == pytest.approx(75e-9, rel=0.01)
    assert paths["vbb"].tau_slow == pytest.approx(300e-9, rel=0.01)
    assert paths["vbb"].v_fast == pytest.approx(0.5, rel=1e-3)
    assert paths["vbb"].v_final == pytest.approx(0.45, rel=1e-3)


def test_wake_unsettled_slow_run_fails(tmp_path):
    wake_raw(tmp_path / "wake.raw", tau_slow=2e-6)
    with pytest.raises(BenchDataError, match="not settled"):
        wake.paths_from_raw(str(tmp_path / "wake.raw"), 1.0, 300e-9)


# ---- drive ----
def gate_wave(t, f0, duty, vdd, t_start):
    ph = (t * f0) % 1.0
    return np.where((t > t_start) & (ph < duty), vdd, 0.0)


def drive_raw(path, f0=2.4e9, duty=0.45, vdd=1.0):
    t = np.arange(0, 264 * 512 + 1) / (f0 * 512)           # 110 ns, 512 points a period
    en = np.where(t < 5e-9, 0.0, vdd)
    gp = gate_wave(t, f0, duty, vdd, 8e-9)
    gn = gate_wave(t + 0.5 / f0, f0, duty - 0.02, vdd, 8e-9)
    ones = np.ones_like(t)
    names = ["time", "v(gp)", "v(gn)", "v(dren)", "v(vdd)", "i(vidrv)", "v(rfip)", "v(rfin)", "i(vinp)", "i(vinn)"]
    write_raw(path, names, np.column_stack([t, gp, gn, en, vdd * ones, 0.02 * ones, 0.1 * ones, 0.1 * ones,
                                            -1e-3 * ones, -2e-3 * ones]))


def test_drive_from_a_known_gate(tmp_path):
    drive_raw(tmp_path / "drive.raw")
    gates, figures = drive.from_raw(str(tmp_path / "drive.raw"), 2.4e9, 1.0)
    assert figures["duty_p"] == pytest.approx(0.45, abs=0.003)
    assert figures["duty_n"] == pytest.approx(0.43, abs=0.003)
    assert gates.duty("p", 0.5) == pytest.approx(0.45, abs=0.005)
    assert figures["pdrv_w"] == pytest.approx(0.02, rel=1e-6)
    assert figures["pin_w"] == pytest.approx(0.3e-3, rel=1e-6)
    assert figures["t_drv_s"] == pytest.approx(3e-9, abs=0.5e-9)      # gates from 8 ns, DRV_EN at 5 ns
    assert gates.gate("p", 0.2 / 2.4e9) == pytest.approx(1.0)
    assert gates.gate("p", 0.7 / 2.4e9) == pytest.approx(0.0)
    assert gates.gate("n", 0.7 / 2.4e9) == pytest.approx(1.0)


# ---- missing or garbled bench output ----
def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchDataError, match="no such file"):
        benchdata.switch_table(str(tmp_path / "switch_p.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "switch_p.txt"
    path.write_text(" v-sweep id vg\n 0.0 1e-3 0.0\n 0.1 2e-3\n")
    with pytest.raises(BenchDataError, match="numbers where the header"):
        benchdata.switch_table(str(path))


def test_ragged_sweep_fails(tmp_path):
    path = tmp_path / "switch_p.txt"
    path.write_text(" v-sweep id vg\n" + "".join(f" {v} 0 0\n" for v in (0, 0.1, 0.2)) + " 0 0 0.5\n 0.1 0 0.5\n")
    with pytest.raises(BenchDataError, match="do not split|whole drain sweep"):
        benchdata.switch_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "cap_p.txt"
    path.write_text(" frequency vdc cd\n 2.4e9 0 1e-12\n")
    with pytest.raises(BenchDataError, match="no column 'cs'"):
        benchdata.cap_table(str(path))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "drive.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 3\nNo. Points: 7\nVariables:\nBinary:\n\x00\x01")
    with pytest.raises(BenchDataError):
        drive.from_raw(str(path), 2.4e9, 1.0)
    with pytest.raises(BenchDataError, match="no such file"):
        wake.paths_from_raw(str(tmp_path / "wake.raw"), 1.0, 300e-9)


def test_bench_outside_signoff_fails_clearly(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model/bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def test_run_beside_others_reports_its_failure_and_stops(tmp_path, monkeypatch):
    import time
    from model import bench
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    fake_ngspice(tools, "echo 'Error: no such model'; exit 1")
    with pytest.raises(bench.BenchFailed, match="ngspice pa: Error; see .*pa.log"):
        bench.Run(str(tmp_path / "pa"), "pa", "pa", ".end\n", []).finish()
    fake_ngspice(tools, "exec sleep 30")
    run = bench.Run(str(tmp_path / "pa2"), "pa", "pa", ".end\n", [])
    start = time.monotonic()
    run.stop()
    assert run.proc.poll() is not None and time.monotonic() - start < 5


def test_records_without_runs_fail(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model/records.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no runs of bench model_sweep" in done.stderr
