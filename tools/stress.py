"""Peak terminal-pair voltages of every sg13_hv and sg13_lv device of a run, from its deck and raw file.

An instance the reader does not understand and a node missing from the raw file are errors, never a device left out.
"""
import os
import re

import numpy as np

from rawfile import RawError, vectors
from rfmeasure import worst

MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
TERMINALS = ("d", "g", "s", "b")
# the kit's other devices (resistors, capacitors, diodes, taps, bipolars, pads), defined in its model libraries
KIT_OTHER = {"rparasitic", "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "dpantenna", "ddnwpsub",
             "dpwdnw", "isolbox", "ntap1", "ptap1", "rhigh", "rppd", "rsil", "sg13_hv_svaricap", "schottky_nbl1",
             "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa",
             "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv"}


class NetlistError(Exception):
    pass


def _logical_lines(path, seen):
    """Lines of a SPICE file and of the files it .includes, continuations joined, comments dropped."""
    path = os.path.abspath(os.path.expandvars(path))
    if path in seen:
        return []
    seen.add(path)
    if not os.path.exists(path):
        raise NetlistError(f"{path}: included file not found")
    out = []
    with open(path, errors="replace") as f:
        raw = f.read().splitlines()
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s;|\$ ", s)[0].rstrip()
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"{path}: continuation line with nothing before it")
            out[-1] = out[-1] + " " + s[1:].strip()
            continue
        out.append(s)
    result = []
    in_control = False
    for s in out:
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif low.startswith(".include") or low.startswith(".inc "):
            name = s.split(None, 1)[1].strip().strip("'\"")
            base = os.path.dirname(path)
            result.extend(_logical_lines(os.path.join(base, os.path.expandvars(name)), seen))
        else:
            result.append(s)
    return result


def parse(path):
    """Return (subckts {name: (ports, body lines)}, top-level lines, globals) of a deck and its includes."""
    lines = _logical_lines(path, set())
    subckts = {}
    top = []
    globals_ = {"0"}
    stack = []
    for s in lines[1:] if lines and not lines[0].startswith(".") else lines:
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), [p.lower() for p in ports], []))
        elif low.startswith(".ends"):
            if not stack:
                raise NetlistError(f".ends without .subckt in {path}")
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif low.startswith(".global"):
            globals_.update(w.lower() for w in s.split()[1:])
        elif stack:
            stack[-1][2].append(s)
        else:
            top.append(s)
    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1][0]} has no .ends")
    return subckts, top, globals_


def _instance(line):
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 3:
        raise NetlistError(f"instance line not understood: {line}")
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def flatten(path):
    """Every MOS device of the kit in a deck and its includes (not .lib files): (instance path, model,
    {d, g, s, b: node as the raw file names it})."""
    subckts, top, globals_ = parse(path)
    devices = []

    def walk(lines, prefix, nodemap):
        for s in lines:
            if not s[0] in "xX":
                continue
            name, nodes, sub = _instance(s)
            full = [nodemap.get(n, n if n in globals_ else prefix + n) for n in nodes]
            inst = prefix + name
            if sub in MOS:
                if len(full) != 4:
                    raise NetlistError(f"{inst}: {sub} needs 4 terminals, has {len(full)}")
                devices.append((inst, sub, dict(zip(TERMINALS, full))))
            elif sub in subckts:
                ports, body = subckts[sub]
                if len(ports) != len(full):
                    raise NetlistError(f"{inst}: {sub} has {len(ports)} ports, instance gives {len(full)}")
                walk(body, inst + ".", dict(zip(ports, full)))
            elif sub not in KIT_OTHER:
                raise NetlistError(f"{inst}: subcircuit {sub!r} is neither defined nor a kit device: {s}")

    walk(top, "", {})
    if not devices:
        raise NetlistError(f"{path}: no sg13_lv or sg13_hv device found")
    return devices


def _node(plot, name, cache):
    if name == "0":
        return 0.0
    if name not in cache:
        try:
            (cache[name],) = vectors(plot, name)
        except RawError as e:
            raise NetlistError(f"node {name}: {e}") from None
    return cache[name]


def peak_stress(devices, plot):
    """hv_vgd_max_v, hv_vds_max_v, hv_vdb_max_v (sg13_hv) and lv_vmax_v (any of an sg13_lv's six terminal pairs)
    over the run, each as (the device that sets it, the value)."""
    cache = {}
    hv_gd, hv_ds, hv_db, lv = [], [], [], []
    for inst, model, term in devices:
        v = {k: _node(plot, n, cache) for k, n in term.items()}
        if MOS[model] == "hv":
            hv_gd.append((inst, float(np.max(np.abs(v["g"] - v["d"])))))
            hv_ds.append((inst, float(np.max(np.abs(v["d"] - v["s"])))))
            hv_db.append((inst, float(np.max(np.abs(v["d"] - v["b"])))))
        else:
            pairs = [(a, b) for i, a in enumerate(TERMINALS) for b in TERMINALS[i + 1:]]
            peak = max(float(np.max(np.abs(np.asarray(v[a] - v[b])))) for a, b in pairs)
            lv.append((inst, peak))
    out = {}
    if hv_gd:
        out["hv_vgd_max_v"] = worst(hv_gd, "max")
        out["hv_vds_max_v"] = worst(hv_ds, "max")
        out["hv_vdb_max_v"] = worst(hv_db, "max")
    if lv:
        out["lv_vmax_v"] = worst(lv, "max")
    return out
