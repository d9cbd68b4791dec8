#!/usr/bin/env python3
"""The model bench: block benches at the corner, the model from their figures, and the pa deck on transistors.

usage: python3 model/bench.py [--no-pa] [--wcnt-sweep]
Run by signoff (command bench `model`) in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models,
temperature and vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_VDD set. Each deck is written and run in SIGNOFF_DIR
(the pa deck in SIGNOFF_DIR/pa, beside the block benches: two ngspice runs at once); each ngspice log stays there.
Prints 'name = number'; any failed simulation or unreadable output prints its cause on stderr and exits 1. --no-pa
leaves out the transistor run (records); --wcnt-sweep prints the wake time for WCNT 0..7.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model import drive, network, wake  # noqa: E402
from model.benchdata import BenchDataError, cap_table, columns, switch_table, values  # noqa: E402
from model.circuit import CircuitError  # noqa: E402
from model.classe import SolveError, solve  # noqa: E402
from model.switch import Switch, TableError  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                           r"no such command|Unable to open input file|^Undefined parameter|"
                           r"^Too (few|many) parameters for subcircuit", re.M)
WAKE_WINDOW = 300e-9        # model_wake.sp's twin


class BenchFailed(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchFailed(f"{name} is not set: run the bench through signoff (signoff sim ... model)")
    return value


def deck_params(text):
    """.param name=value pairs of a deck (plain numbers only)."""
    found = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for key, value in network.PARAM.findall(line):
                try:
                    found[key.lower()] = network.number(value)
                except network.NetlistError:
                    pass
    return found


def element(text, name):
    """Nodes and value of a two-terminal element line `name a b value` of a deck."""
    match = re.search(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    if not match:
        raise BenchFailed(f"bench/pa.sp has no element line '{name} a b value'")
    return match[1], match[2], network.number(match[3])


class Run:
    """One ngspice run of folder/name.sp (title, includes, body), started at once; finish() waits and checks it."""

    def __init__(self, folder, name, title, body, includes):
        os.makedirs(folder, exist_ok=True)
        self.name = name
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as f:
            f.write(title + "\n" + "".join(f'.include "{path}"\n' for path in includes) + body)
        self.log = os.path.join(folder, f"{name}.log")
        with open(self.log, "w") as out:
            self.proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)

    def finish(self):
        """The run's log; fails on a non-zero exit or an error line."""
        code = self.proc.wait()
        text = open(self.log, errors="replace").read()
        bad = NGSPICE_ERROR.search(text)
        if code != 0 or bad:
            raise BenchFailed(f"ngspice {self.name}: " + (bad[0].strip() if bad else f"exit {code}") + f"; see {self.log}")
        return text

    def stop(self):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()


def run_ngspice(folder, name, title, body, includes):
    """Write folder/name.sp (title, includes, body) and run it there; fail on a non-zero exit or an error line."""
    return Run(folder, name, title, body, includes).finish()


def template(path):
    """A bench deck without its title line."""
    with open(os.path.join(ROOT, path)) as f:
        return f.read().split("\n", 1)[1]


def parts_deck(elements, f0):
    """Each capacitor of pa_outnet alone with 1 V AC at f0 across it, each resistor with 1 V DC across it."""
    lines = []
    meas = []
    for kind, name, _, v in elements:
        if kind == "coil":
            continue
        geometry = " ".join(f"{k}={v[k]:g}" for k in ("w", "l", "m", "b") if k in v)
        node = f"p_{name.lower()}"
        if kind == "cap_cmim":
            lines += [f"X{name} {node} 0 cap_cmim {geometry}", f"V{name} {node} 0 dc 0 ac 1"]
            meas.append(f"let y = -i(v{name})\nlet c = imag(y)/(2*pi*{f0:g})\nlet r = real(1/y)\n"
                        f'echo "c_{name.lower()} = $&c"\necho "r_{name.lower()} = $&r"')
        else:
            lines += [f"X{name} {node} 0 0 rppd {geometry}", f"V{name} {node} 0 dc 1"]
    resistors = [name for kind, name, _, _ in elements if kind == "rppd"]
    body = "\n".join(lines) + "\n.control\nset num_threads=1\n"
    if resistors:
        body += "op\n" + "".join(f'let r = -1/i(v{n})\necho "r_{n.lower()} = $&r"\n' for n in resistors)
    body += f"ac lin 1 {f0:g} {f0:g}\n" + "\n".join(meas) + "\nquit 0\n.endc\n.end\n"
    return body


def main(argv):
    no_pa = "--no-pa" in argv
    sweep = "--wcnt-sweep" in argv
    unknown = [a for a in argv[1:] if a not in ("--no-pa", "--wcnt-sweep")]
    if unknown:
        print(__doc__, file=sys.stderr)
        return 2
    folder = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    stdcells = os.path.join(env("PDK_ROOT"), STDCELLS)
    for path in (header, netlist, stdcells):
        if not os.path.exists(path):
            raise BenchFailed(f"{path}: no such file")
    with open(header) as f:
        if ".temp" not in f.read():
            raise BenchFailed(f"{header}: no .temp line; not a corner's header")
    with open(netlist) as f:
        cells = f.read()
    with open(os.path.join(ROOT, "bench/pa.sp")) as f:
        pa_deck = f.read()
    params = deck_params(pa_deck)
    f0 = params["f0"]
    supply = {"vdd": vdd, "lbw": element(pa_deck, "lbw")[2], "rbw": element(pa_deck, "rbw")[2],
              "rload": element(pa_deck, "rload")[2]}
    includes = [header, netlist]

    # the pa deck on transistors needs nothing from the block benches: it runs beside them in its own folder
    pa_run = None
    if not no_pa:
        body = re.sub(r"(?im)^\.include\s+design/pa_top\.spice\s*$", f'.include "{ROOT}/design/pa_top.spice"',
                      pa_deck.split("\n", 1)[1])
        pa_run = Run(os.path.join(folder, "pa"), "pa", "pa (the model bench's transistor run)", body,
                     includes + [stdcells])
    try:
        figures = model_figures(folder, cells, params, f0, supply, vdd, includes, stdcells, sweep)
        if pa_run:
            pa_run.finish()
    finally:
        if pa_run:
            pa_run.stop()

    # ---- the pa deck on transistors: bench/pa.sp's circuit and stimulus, tools/post.py's figures ----
    if pa_run:
        import post
        pa_folder = os.path.join(folder, "pa")
        try:
            pa = post.pa_figures(post.one_plot(os.path.join(pa_folder, "pa.raw")),
                                 post.read_par(os.path.join(pa_folder, "pa.par")))
        except (post.RawError, post.MeasureError, post.BenchError) as e:
            raise BenchFailed(f"pa: {e}") from None
        figures["pout_pa_dbm"] = pa["pout_dbm"]
        figures["pae_pa_pct"] = pa["pae_pct"]
        figures["pdc_pa_mw"] = pa["pdc_mw"]
        figures["pout_err_db"] = abs(figures["pout_model_dbm"] - pa["pout_dbm"])
        figures["pae_err_pct"] = abs(figures["pae_model_pct"] - pa["pae_pct"])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchFailed(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def model_figures(folder, cells, params, f0, supply, vdd, includes, stdcells, sweep):
    """The block benches at the corner and the model's figures from them."""
    # ---- output network: its elements from the netlist, its kit devices measured at the corner ----
    _, elements = network.parts(cells, params)
    run_ngspice(folder, "model_parts", "model_parts: pa_outnet's capacitors at f0 and resistors at DC",
                       parts_deck(elements, f0), includes)
    found = values(os.path.join(folder, "model_parts.log"))
    measured = {}
    for kind, name, _, _ in elements:
        key = name.lower()
        if kind == "cap_cmim":
            if f"c_{key}" not in found or f"r_{key}" not in found:
                raise BenchFailed(f"model_parts printed no value for {name}")
            measured[name] = (found[f"c_{key}"], found[f"r_{key}"])
        elif kind == "rppd":
            if f"r_{key}" not in found:
                raise BenchFailed(f"model_parts printed no value for {name}")
            measured[name] = found[f"r_{key}"]

    # ---- switch: I(Vds, Vg) and C(Vds) of each side, bias from pa_cgbias ----
    run_ngspice(folder, "model_switch", "model_switch", template("bench/model_switch.sp"), includes)
    switches = {}
    for side in ("p", "n"):
        vd, vg, current = switch_table(os.path.join(folder, f"switch_{side}.txt"))
        vc, cs, rs = cap_table(os.path.join(folder, f"cap_{side}.txt"))
        switches[side] = Switch(vd, vg, current, vc, cs, float(np.interp(vdd, vc, rs)))
    vcg, vbb, i_bias = (float(x[0]) for x in columns(os.path.join(folder, "bias.txt"), ["vcg", "vbb", "ibias"]))

    # ---- drive: both chains into the gates from DRV_EN ----
    run_ngspice(folder, "model_drive", "model_drive", template("bench/model_drive.sp"), includes + [stdcells])
    gates, drv = drive.from_raw(os.path.join(folder, "drive.raw"), f0, vdd)

    # ---- wake: the bias paths' time constants; the sequencer's timing ----
    run_ngspice(folder, "model_wake", "model_wake", template("bench/model_wake.sp"), includes + [stdcells])
    paths = wake.paths_from_raw(os.path.join(folder, "wake.raw"), vdd, WAKE_WINDOW)
    with open(os.path.join(ROOT, "rtl/pa_seq.sv")) as f:
        min_fast, n_slow = wake.sequencer(f.read())
    with open(os.path.join(ROOT, "bench/burst.sp")) as f:
        ref = re.search(r"(?im)^vck\s+\S+\s+\S+\s+pulse\(([^)]*)\)", f.read())
    if not ref or len(ref[1].split()) < 7:
        raise BenchFailed("bench/burst.sp: no REFCLK source 'vck ... pulse(...)' to take the reference period from")
    t_ref = network.number(ref[1].split()[6])
    wcnt_default = 4

    # ---- the model ----
    supply["i_aux"] = drv["pdrv_w"] / vdd + i_bias
    result = solve(elements, measured, switches, gates, supply, f0, pin=drv["pin_w"],
                   cycles=int(params["ncyc_run"]))
    pout_model = 10 * math.log10(result["pout_w"] / 1e-3)
    figures = {
        "pout_model_dbm": pout_model,
        "pae_model_pct": 100 * result["pae"],
        "pdc_model_mw": 1e3 * result["pdc_w"],
        "vd_peak_model_v": result["vd_peak_v"],
    }

    # ---- block figures ----
    coil_loss = {"coil_loss_mw": 1e3 * sum(result["coil_loss_w"].values())}
    for name, coil in network.coils(elements, f0).items():
        coil_loss[f"r0_{name.lower()}_ohm"] = coil.r0
        coil_loss[f"loss_{name.lower()}_mw"] = 1e3 * result["coil_loss_w"][name]
    figures.update({
        "ron_ohm": max(switches[s].on_resistance(0.04, vdd) for s in "pn"),
        "ion_ma": 1e3 * min(switches[s].current(vdd, vdd)[0] for s in "pn"),
        "cd_0v_pf": 1e12 * max(switches[s].cap(0.0) for s in "pn"),
        "cd_vdd_pf": 1e12 * max(switches[s].cap(vdd) for s in "pn"),
        "rd_ohm": max(switches[s].r_series for s in "pn"),
        "vcg_v": vcg,
        "vbb_v": vbb,
        "pdrv_mw": 1e3 * drv["pdrv_w"],
        "duty_model_pct": 100 * max(drv["duty_p"], drv["duty_n"]),
        "tdrv_ns": 1e9 * drv["t_drv_s"],
        "tau_vcg_fast_ns": 1e9 * paths["vcg"].tau_fast,
        "tau_vcg_slow_ns": 1e9 * paths["vcg"].tau_slow,
        "tau_vbb_fast_ns": 1e9 * paths["vbb"].tau_fast,
        "tau_vbb_slow_ns": 1e9 * paths["vbb"].tau_slow,
        "wake_model_ns": 1e9 * wake.wake_time(wcnt_default, t_ref, min_fast, n_slow, paths, drv["t_drv_s"]),
    })
    figures.update(coil_loss)
    if sweep:
        for count in range(8):
            figures[f"wake_w{count}_ns"] = 1e9 * wake.wake_time(count, t_ref, min_fast, n_slow, paths, drv["t_drv_s"])

    return figures


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchFailed, BenchDataError, TableError, network.NetlistError, CircuitError, SolveError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
