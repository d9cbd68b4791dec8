"""The differential Class-E stage in periodic steady state: two switches in antiphase into pa_outnet.

Circuit (as the pa bench): VSUP -- bond wire (L, R) -- VDD; pa_outnet from VDD to the drains DP, DN and the load at
RFO; at each drain the stack's current I(Vd, Vg(t)) and its off-state capacitance C(Vd) behind its series R to
ground; the drivers
and the bias cell draw their measured mean current from VDD. The state equations are integrated from the operating
point (gates low) for `cycles` carrier periods; the figures come from the last `window` periods and must agree with
the `window` before them:
    pout = |V1(RFO)|^2 / (2 R_load)        V1: the fundamental's phasor over whole periods
    pdc  = mean(VSUP * I(VSUP))            (drivers and bias included, as the pa bench reads its supply)
    PAE  = (pout - pin) / pdc
"""
import math

import numpy as np

from model.circuit import Circuit
from model import network


class SolveError(Exception):
    pass


def fundamental(t, v, f0, t_end, periods):
    """Peak phasor of the fundamental of v over `periods` whole periods ending at t_end (uniform samples)."""
    mask = (t > t_end - periods / f0 + 1e-18) & (t <= t_end + 1e-18)
    tt, vv = t[mask], v[mask]
    return 2 * np.mean(vv * np.exp(-2j * math.pi * f0 * tt))


def window_mean(t, v, f0, t_end, periods):
    mask = (t > t_end - periods / f0 + 1e-18) & (t <= t_end + 1e-18)
    return float(np.mean(v[mask]))


def build(elements, measured, switches, drive, supply, f0):
    """The model circuit. supply: vdd, lbw, rbw, rload, i_aux (drivers and bias, A)."""
    c = Circuit()
    c.vsource("vsup", "vsup", "0", supply["vdd"])
    c.inductor("lbw", "vsup", "vdd_int", supply["lbw"], supply["rbw"])
    c.isource("aux", "vdd_int", "0", supply["i_aux"])
    network.add_to(c, elements, f0, measured, "xnet",
                   {"VDD": "vdd_int", "VSS": "0", "DP": "dp", "DN": "dn", "RFO": "rfo"})
    c.resistor("rload", "rfo", "0", supply["rload"])
    for side, node in (("p", "dp"), ("n", "dn")):
        sw = switches[side]

        def shunt(v, t, sw=sw, side=side):
            return sw.current(v, 0.0 if t is None else drive.gate(side, t))

        c.shunt(node, shunt)
        if sw.r_series > 0:
            c.resistor(f"{node}.rs", node, f"{node}.c", sw.r_series)
            c.charge(f"{node}.c", sw.charge, sw.cap)
        else:
            c.charge(node, sw.charge, sw.cap)
    return c


def solve(elements, measured, switches, drive, supply, f0, pin=0.0, cycles=160, window=30, per_cycle=256,
          settle_db=0.05, settle_pct=1.0):
    c = build(elements, measured, switches, drive, supply, f0)
    h = 1.0 / (f0 * per_cycle)
    coils = network.coils(elements, f0)
    branches = [("L", f"xnet.{name}") for name in coils]
    t, rec = c.run(h, cycles * per_cycle, ["rfo", "dp", "dn", "vsup", ("V", "vsup")] + branches, t_op=None)
    t_end = t[-1]
    results = []
    for end in (t_end, t_end - window / f0):
        v1 = fundamental(t, rec["rfo"], f0, end, window)
        pout = abs(v1) ** 2 / (2 * supply["rload"])
        pdc = -window_mean(t, rec["vsup"] * rec[("V", "vsup")], f0, end, window)
        results.append((pout, pdc))
    (pout, pdc), (pout0, pdc0) = results
    if pout <= 0 or pdc <= 0:
        raise SolveError(f"no output or supply power (pout {pout:g} W, pdc {pdc:g} W)")
    if abs(10 * math.log10(pout / pout0)) > settle_db or abs(pdc - pdc0) > settle_pct / 100 * pdc:
        raise SolveError(f"not settled after {cycles} cycles: pout {pout0*1e3:.3f} -> {pout*1e3:.3f} mW, "
                         f"pdc {pdc0*1e3:.3f} -> {pdc*1e3:.3f} mW")
    mask = t > t_end - window / f0
    coil_loss = {name: coil.loss(rec[("L", f"xnet.{name}")][mask]) for name, coil in coils.items()}
    return {
        "coil_loss_w": coil_loss,
        "pout_w": pout,
        "pdc_w": pdc,
        "pae": (pout - pin) / pdc,
        "vd_peak_v": float(max(np.max(rec["dp"][mask]), np.max(rec["dn"][mask]))),
        "t": t[mask], "dp": rec["dp"][mask], "dn": rec["dn"][mask], "rfo": rec["rfo"][mask],
    }
