"""pa_core's netlist for simulation: Magic's devices and capacitance, wire resistance from the drawn geometry."""
import math
import re
import sys
from collections import defaultdict

# ---- KIT FIGURES ----
# Sheet resistance, ohm per square, and resistance per via cut, ohm: the kit's Magic extraction (typical corner,
# libs.tech/magic/ihp-sg13g2-extract.tech), the values Magic's own resistance extraction uses.
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "m6": 0.018, "m7": 0.011}
# via: (resistance a cut, enclosure, cut, space) in ohm and um, Magic's cut grid (ihp-sg13g2-cifout.tech)
CONTACT = (17.0, 0.0, 0.16, 0.18)     # diffusion contact: ohm a cut, enclosure, cut, space
VIA = {"via1": (9.0, 0.005, 0.19, 0.22), "via2": (9.0, 0.005, 0.19, 0.22), "via3": (9.0, 0.005, 0.19, 0.22),
       "via4": (9.0, 0.005, 0.19, 0.22), "via5": (2.2, 0.10, 0.42, 0.42), "via6": (1.1, 0.50, 0.90, 1.06)}
# p-well sheet resistance under nmosi / nmosiHV: 3 kohm per square (SG13G2 Layout Rules, section 6.5, as cited by
# the kit's Magic extraction file, which extracts the well as one node with no resistance)
PWELL_SHEET = 3000.0
L_LV, L_HV = 0.13, 0.45


def parallel(*sheets):
    return 1.0 / sum(1.0 / s for s in sheets)


def per_um(*strips):
    """Ohm per um along strips in parallel, each (sheet, width)."""
    return 1.0 / sum(w / s for s, w in strips)


def cuts(w, h, via):
    _, border, size, space = CONTACT if via == "cont" else VIA[via]
    n = lambda d: max(1, math.floor((d - 2 * border + space) / (size + space)))
    return n(w) * n(h)


def via(w, h, name):
    return VIA[name][0] / cuts(w, h, name)


def stripes(w, nf):
    """A unit's drain (or source) stripes, in parallel: the diffusion contacts along each (0.16 um wide), the
    metal1 over them (0.26 um) to the via1 cuts in the half under its metal2 strap, and those cuts. Inner stripes
    carry two fingers' current; taken so for all of them, the unit's stripes of one terminal are 2 / nf of one."""
    h = (w - 0.60) / 2.0
    one = (CONTACT[0] / cuts(0.16, w - 0.14, "cont") + spread(w - h, (w - h) / w, SHEET["m1"], 0.26)
           + via(0.20, h - 0.10, "via1"))
    return one * 2.0 / nf


def ladder(taps, sink, sheet, width):
    """A wire along y fed at sink, with equal currents drawn at each tap: the one resistance that loses the
    same power (the sum over its segments of their resistance times the square of their share of the current)."""
    near = sorted(abs(t - sink) for t in taps)
    total, at, n = 0.0, 0.0, len(near)
    for k, d in enumerate(near):
        total += sheet * (d - at) / width * ((n - k) / n) ** 2
        at = d
    return total


def spread(length, share, sheet, width):
    """A strap that carries share of a unit's current, drawn evenly along length, to one end."""
    return sheet * length / width / 3.0 * share ** 2


# ---- GEOMETRY: the plan of layout/draw.tcl (proc pa_core) ----
def sizes(tcl):
    found = dict(re.findall(r"^set (cs_w|cs_ng|cs_unit|cg_w|cg_ng|cg_n|cols)\s+([0-9.]+)", tcl, re.M))
    if len(found) != 7:
        raise ValueError(f"layout/draw.tcl: sizes not found ({', '.join(sorted(found))})")
    return {k: (float(v) if "." in v else int(v)) for k, v in found.items()}


def g(v):
    return round(v / 0.005) * 0.005


def unit_len(nf, length):
    return (nf + 1) * 0.38 + nf * length


def side_of(c, ncol):
    if c == 0 or c == ncol - 1:
        return "D"
    return "A" if (c - 1) % 4 in (0, 3) else "B"


def fill(n, per, ncol):
    base, extra = divmod(n, per)
    cols = [c for c in range(1, ncol - 1) if side_of(c, ncol) == "A"]
    order = []
    for i in range(len(cols) // 2):
        order += [cols[i], cols[-1 - i]]
    cnt = {c: base for c in cols}
    for c in order[:extra]:
        cnt[c] += 1
    for c in cols:
        cnt[c + 1 if (c - 1) % 4 == 0 else c - 1] = cnt[c]
    return {c: cnt.get(c, 0) for c in range(ncol)}


def plan(s):
    p = dict(s)
    p["ncol"] = ncol = 2 * s["cols"] + 2
    p["lcg"], p["lcs"] = unit_len(s["cg_ng"], L_HV), unit_len(s["cs_unit"], L_LV)
    p["pitch"] = pitch = g(max(p["lcg"], p["lcs"]) + 1.56)
    p["mid"] = mid = g(pitch / 2.0)
    p.update(xl1=1.0, xl2=mid - 0.75, xg1=mid - 0.25, xg2=mid + 0.35, xr1=mid + 0.85, xr2=pitch - 1.0)
    p["xR"] = ncol * pitch
    p["xm"] = p["xR"] / 2.0
    cs_units = s["cs_ng"] // s["cs_unit"]
    rcs = -(-cs_units // s["cols"])
    rcg = -(-s["cg_n"] // s["cols"])
    rcg += rcg % 2
    p.update(rcs=rcs, rcg=rcg, ncs=fill(cs_units, s["cols"], ncol), ncg=fill(s["cg_n"], s["cols"], ncol))
    p["ygn"], p["ygp"], p["yvss"] = 0.0, 6.64, 13.5
    p["ycs"] = p["yvss"] + 12.6
    p["cspitch"] = s["cs_w"] + 2.30
    p["ycs_top"] = p["ycs"] + rcs * p["cspitch"]
    p["ysp"] = p["ycs_top"] + 0.9
    p["ysn"] = p["ysp"] + 3.0
    p["yring1"] = p["ysn"] + 4.5
    p["ycg"] = p["yring1"] + 3.7
    p["cgpair"] = 2 * s["cg_w"] + 3.05
    p["ycg_top"] = p["ycg"] + (rcg // 2) * p["cgpair"]
    p["yring2"] = p["ycg_top"] + 1.9
    p["ydp"] = p["yring2"] + 6.2
    p["ydn"] = p["ydp"] + 26.0
    p["yexit"] = p["yring2"] + 4.2
    p["yt1"], p["yt2"] = p["yexit"] - 1.0, p["ydp"] + 2.0
    return p


def cs_rows(p, c):
    return [p["ycs"] + i * p["cspitch"] + 1.35 for i in range(p["ncs"][c])]


def cg_rows(p, c):
    rows = []
    for k in range(p["ncg"][c]):
        yp = p["ycg"] + (k // 2) * p["cgpair"]
        rows.append(yp + 0.95 if k % 2 == 0 else yp + 0.95 + p["cg_w"] + 1.55)
    return rows


# ---- WIRE RESISTANCE ----
def network(p):
    """(resistors as (a, b, ohms, label), {net: [(node, x)]}, {column: node names}, notes)."""
    res, pieces, nodes, notes = [], defaultdict(list), {}, []
    pitch, mid, lcg, lcs = p["pitch"], p["mid"], p["lcg"], p["lcs"]
    cg_w, cs_w = p["cg_w"], p["cs_w"]
    hcg, hcs = (cg_w - 0.60) / 2.0, (cs_w - 0.60) / 2.0
    active = [c for c in range(p["ncol"]) if side_of(c, p["ncol"]) != "D"]
    m34, band = parallel(SHEET["m3"], SHEET["m4"]), parallel(SHEET["m1"], SHEET["m2"], SHEET["m3"], SHEET["m4"])
    m23 = parallel(SHEET["m2"], SHEET["m3"])

    def r(a, b, ohms, label):
        res.append((a, b, ohms, label))

    def bus(port, cols, xs, sheet, height, label):
        """A bus along x fed at its middle (the port label), each column's node at its own x."""
        points = sorted([(x, f"{port}__b{c}") for c, x in zip(cols, xs)] + [(p["xm"], port)])
        for (xa, a), (xb, b) in zip(points, points[1:]):
            r(a, b, sheet * (xb - xa) / height, label)

    # per unit, shared by the m units of a column (divided by their count below)
    ux_cg, ux_cs = mid - lcg / 2.0, mid - lcs / 2.0
    right = max(0.0, ux_cg + lcg - p["xl2"])
    left = max(0.0, p["xl1"] - ux_cg)
    cg_drain = (spread(right, right / lcg, SHEET["m2"], hcg) + spread(left, left / lcg, SHEET["m2"], hcg)
                + via(p["xl2"] - p["xl1"] - 1.0, 0.62, "via5"))
    src = max(0.0, p["xr1"] - ux_cg)
    cg_source = spread(src, src / lcg, SHEET["m2"], hcg)
    cs_drain = spread(max(0.0, p["xr1"] - ux_cs), max(0.0, p["xr1"] - ux_cs) / lcs, m23, hcs - 0.10)
    cs_source = spread(max(0.0, ux_cs + lcs - p["xl2"]), max(0.0, ux_cs + lcs - p["xl2"]) / lcs, m23, hcs - 0.10)
    # CS gate strap: metal1 and metal2 over the poly strap, via1 along it, fed at its middle by a 1 um pad of
    # via2 to via4
    cs_strap = (spread(lcs / 2.0, 0.5, parallel(SHEET["m1"], SHEET["m2"]), 0.36) * 2 + via(lcs - 0.5, 0.2, "via1")
                + sum(via(0.9, 0.9, v) for v in ("via2", "via3", "via4")))
    cg_drain += stripes(cg_w, p["cg_ng"])
    cg_source += stripes(cg_w, p["cg_ng"])
    cs_drain += stripes(cs_w, p["cs_unit"])
    cs_source += stripes(cs_w, p["cs_unit"])
    cg_gate = via(lcg - 1.0, 0.2, "via1")
    notes.append(f"a CG unit: stripes, drain strap and TopVia1 {cg_drain:.4g}, stripes and source strap {cg_source:.4g}, gate via1 {cg_gate:.4g} ohm")
    notes.append(f"a CS unit: stripes and drain pad {cs_drain:.4g}, stripes and source pad {cs_source:.4g} ohm; each gate strap {cs_strap:.4g} ohm "
                 "(metal1 and metal2 from its middle, via1 along it, 2 x 2 cuts of via2 to via4)")

    # DRAIN: TopMetal1 column from the CG rows up to the side's TopMetal2 bus, via6 over 18 um
    w6 = mid - 1.3
    for side, port, yb in (("A", "DP", p["ydp"]), ("B", "DN", p["ydn"])):
        cols = [c for c in active if side_of(c, p["ncol"]) == side]
        bus(port, cols, [c * pitch + (mid + 0.3) / 2.0 for c in cols], SHEET["m7"], 20.0, "TopMetal2 drain bus")
        for c in cols:
            taps = [y + hcg / 2.0 + (0.10 if k % 2 else cg_w - 0.10 - hcg) for k, y in enumerate(cg_rows(p, c))]
            ohms = ladder(taps, yb + 1.0, SHEET["m6"], w6) + SHEET["m6"] * 18.0 / w6 / 3.0
            ohms += via(mid - 2.3, 18.0, "via6") + cg_drain / len(taps)
            r(f"{port}__b{c}", f"{port}__c{c}", ohms, "TopMetal1 drain column")
            pieces[port].append((f"{port}__c{c}", c * pitch + mid))

    # CASCODE NODE: metal4, metal5 and TopMetal1 (metal3 too above the CS rows, metal5 beside the gate column
    # below) from the CS rows up through the CG rows; the side's metal5 line joins the columns at ysp / ysn
    for side, net, yl in (("A", "sp", p["ysp"]), ("B", "sn", p["ysn"])):
        cols = [c for c in active if side_of(c, p["ncol"]) == side]
        wc = p["xr2"] - p["xr1"]
        joint = yl + 1.25
        for c in cols:
            cs = [y + cs_w - 0.10 - hcs / 2.0 for y in cs_rows(p, c)]
            cg = [y + hcg / 2.0 + (cg_w - 0.10 - hcg if k % 2 else 0.10) for k, y in enumerate(cg_rows(p, c))]
            low = ladder(cs, joint, per_um((SHEET["m4"], wc), (SHEET["m5"], p["xr2"] - mid - 2.1), (SHEET["m6"], wc - 0.3)),
                         1.0) + cs_drain / len(cs)
            high = ladder(cg, joint, per_um((m34, wc), (SHEET["m5"], wc), (SHEET["m6"], wc - 0.3)), 1.0) + cg_source / len(cg)
            r(f"{net}__j{c}", f"{net}__cs{c}", low, "cascode column, CS rows")
            r(f"{net}__j{c}", f"{net}__cg{c}", high, "cascode column, CG rows")
            pieces[net] += [(f"{net}__cs{c}", c * pitch + mid), (f"{net}__cg{c}", c * pitch + mid)]
        xs = [c * pitch + (p["xr1"] + p["xr2"]) / 2.0 for c in cols]
        for (c1, x1), (c2, x2) in zip(zip(cols, xs), list(zip(cols, xs))[1:]):
            r(f"{net}__j{c1}", f"{net}__j{c2}", SHEET["m5"] * (x2 - x1) / 2.5, "metal5 cascode line")
        r(f"{net}__j{cols[0]}", net, 1e-3, "the net's named piece")

    # VSS: metal4, metal5 and TopMetal1 column down from the CS rows to the band (metal1 to TopMetal1 12 um tall,
    # TopMetal2 25.5 um over the band and the gate buses), fed at its middle; the band's vias left out (via4 to
    # TopVia2 across its whole length)
    band_ohm_um = per_um((band, 12.0), (SHEET["m6"], 12.0), (SHEET["m7"], p["yvss"] + 12.0 - p["ygn"]))
    bus("VSS", active, [c * pitch + mid for c in active], band_ohm_um, 1.0, "VSS band")
    for c in active:
        taps = [y + 0.10 + hcs / 2.0 for y in cs_rows(p, c)]
        col = per_um((SHEET["m4"], p["xl2"] - p["xl1"]), (SHEET["m5"], mid - 2.1 - p["xl1"]), (SHEET["m6"], mid - 1.3))
        ohms = ladder(taps, p["yvss"] + 6.0, col, 1.0) + cs_source / len(taps)
        r(f"VSS__b{c}", f"VSS__c{c}", ohms, "VSS column")
        pieces["VSS"].append((f"VSS__c{c}", c * pitch + mid))

    # GATES: TopMetal1 bus (5 um) fed at its middle, TopVia1 to a metal5 column (3 um) up through the CS rows
    for side, port, ybus in (("A", "GP", p["ygp"]), ("B", "GN", p["ygn"])):
        cols = [c for c in active if side_of(c, p["ncol"]) == side]
        bus(port, cols, [c * pitch + mid for c in cols], SHEET["m6"], 5.0, "TopMetal1 gate bus")
        for c in cols:
            straps = [t for y in cs_rows(p, c) for t in (y - 0.43, y + cs_w + 0.47)]
            ohms = via(2.8, 4.0, "via5") + ladder(straps, ybus + 2.5, SHEET["m5"], 3.0) + cs_strap / len(straps)
            r(f"{port}__b{c}", f"{port}__c{c}", ohms, "metal5 gate column")
            pieces[port].append((f"{port}__c{c}", c * pitch + mid))

    # VCG and VBB: metal2 gate lines (one a row pair) and metal1 tap strips with metal2 over them across the array,
    # fed from both edges: in each dummy column a VCG strap (metal3 and metal4, 14.2 um, with the 1.5 um metal2 edge
    # line) and a VBB strap (metal5, 14 um, with the 1.5 um metal1 and metal2 edge line), joined above the ring by
    # a VCG line (metal3 and metal4) and a VBB line (metal5) to the ports at the left. The lines across are alike,
    # so they are taken as one of their combined width.
    npair = p["rcg"] // 2
    line_y = [p["ycg"] + k * p["cgpair"] + 0.95 + cg_w + 0.775 for k in range(npair)]
    tap_y = [p["ycg"] + k * p["cgpair"] + 0.20 for k in range(npair + 1)]
    top = p["yt2"] - p["yt1"]
    for port, ys, across, strap, topline, xe in (
            ("VCG", line_y, per_um((SHEET["m2"], 1.01)), per_um((m34, 14.2), (SHEET["m2"], 1.5)), per_um((m34, top)), 6.0),
            ("VBB", tap_y, per_um((SHEET["m1"], 0.36), (SHEET["m2"], 0.36)),
             per_um((SHEET["m5"], 14.0), (parallel(SHEET["m1"], SHEET["m2"]), 1.5)), per_um((SHEET["m5"], top)), 20.5)):
        feed = p["yt1"] + top / 2.0
        xl, xr = xe, p["xR"] - xe
        r(port, f"{port}__e", ladder(ys, feed, strap, 1.0), f"{port} left edge strap")
        r(port, f"{port}__t", topline * (xr - xl), f"{port} line above the ring")
        r(f"{port}__t", f"{port}__f", ladder(ys, feed, strap, 1.0), f"{port} right edge strap")
        at, prev = xl, f"{port}__e"
        for c in active:
            x = c * pitch + mid
            r(prev, f"{port}__l{c}", across * (x - at) / len(ys), f"{port} lines across the array")
            at, prev = x, f"{port}__l{c}"
        r(prev, f"{port}__f", across * (xr - at) / len(ys), f"{port} lines across the array")

    # CG gates and wells, per column
    rs_well = well_ohm_um(p)
    notes.append(f"p-well spreading, by hand: tap strips every {p['cgpair']:.4g} um (one a CG row pair), each row "
                 f"{0.95 - 0.40:.4g} um from its strip and {cg_w:.4g} um tall; {PWELL_SHEET:.0f} ohm/sq x "
                 f"({0.95 - 0.40:.4g} + {cg_w:.4g} / 3) um = {rs_well:.4g} ohm um, over a unit's {lcg:.4g} um: "
                 f"{rs_well / lcg:.4g} ohm a unit, a column's units in parallel")
    for c in active:
        k = p["ncg"][c]
        r(f"VCG__l{c}", f"VCG__c{c}", cg_gate / k, "CG gate straps")
        r(f"VBB__l{c}", f"VBB__w{c}", rs_well / lcg / k, "p-well spreading resistance (by hand)")
        pieces["VCG"].append((f"VCG__l{c}", c * pitch + mid))
        pieces["VBB"].append((f"VBB__l{c}", c * pitch + mid))
    pieces["VDD"].append(("VDD", p["xm"]))
    return res, pieces, notes


def well_ohm_um(p):
    """Mean potential of a CG row over its current, times the row's length: one row pair between two tap strips,
    both rows drawing alike, so each row's current goes to its nearer strip (1-D across the strips): the gap at
    full current, then the row drawing evenly (a third of its height)."""
    gap = 0.95 - 0.40                  # tap strip's top to the diffusion of the row above it
    return PWELL_SHEET * (gap + p["cg_w"] / 3.0)


# ---- MAGIC'S EXTRACTION ----
def read_magic(text):
    devices, caps = [], []
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            continue
        if w[0][0] in "Xx":
            vals = dict(kv.split("=", 1) for kv in w[6:])
            devices.append((w[1:5], w[5], {k: num(v) for k, v in vals.items()}))
        elif w[0][0] in "Cc":
            caps.append((w[1], w[2], num(w[3])))
        else:
            raise ValueError(f"unknown element in Magic's netlist: {line[:60]}")
    if not devices or not caps:
        raise ValueError("Magic's netlist holds no devices or no capacitors")
    return devices, caps


def num(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(f"not a number: {v}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[m[2][:1].lower()]
    return float(m[1]) * scale


def classify(devices, p):
    """Sum Magic's fingers by device (drain, gate, source, bulk as in the schematic); shorted dummies dropped."""
    groups = defaultdict(lambda: defaultdict(float))
    internal = {}
    for (d, gate, s, b), model, v in devices:
        if d == s == gate:
            continue
        if model == "sg13_lv_nmos":
            key = {"GP": "M1", "GN": "M2"}.get(gate)
            if key is None or "VSS" not in (d, s):
                raise ValueError(f"CS finger on {d} {gate} {s}")
            if d == "VSS":
                d, s = s, d
                v = dict(v, ad=v["as"], pd=v["ps"], **{"as": v["ad"], "ps": v["pd"]})
        elif model == "sg13_hv_nmos":
            if gate != "VCG":
                raise ValueError(f"CG finger on gate {gate}")
            if s in ("DP", "DN"):
                d, s = s, d
                v = dict(v, ad=v["as"], pd=v["ps"], **{"as": v["ad"], "ps": v["pd"]})
            key = {"DP": "M3", "DN": "M4"}.get(d)
            if key is None:
                raise ValueError(f"CG finger on drain {d}")
        else:
            raise ValueError(f"unknown device {model}")
        prev = internal.setdefault(key, (d, s))
        if prev != (d, s):
            raise ValueError(f"{key}: fingers on {prev} and {(d, s)}")
        for k in ("w", "ad", "as", "pd", "ps"):
            groups[key][k] += v[k]
        groups[key]["n"] += 1
    want = {"M1": p["cs_ng"] * p["cs_w"], "M2": p["cs_ng"] * p["cs_w"],
            "M3": p["cg_n"] * p["cg_ng"] * p["cg_w"], "M4": p["cg_n"] * p["cg_ng"] * p["cg_w"]}
    for key, width in want.items():
        if abs(groups[key]["w"] * 1e6 - width) > 1e-6 * width:
            raise ValueError(f"{key}: Magic finds {groups[key]['w'] * 1e6:.6g} um, the drawing's sizes {width:.6g} um")
    nets = {"sp": internal["M1"][0], "sn": internal["M2"][0]}
    if internal["M3"][1] != nets["sp"] or internal["M4"][1] != nets["sn"]:
        raise ValueError("the CS drains and CG sources are not the same nets")
    return groups, nets


# ---- NETLIST ----
def write(p, devices, caps, out):
    groups, inner = classify(devices, p)
    rename = {v: k for k, v in inner.items()}
    res, pieces, notes = network(p)
    active = [c for c in range(p["ncol"]) if side_of(c, p["ncol"]) != "D"]
    lines = ["* pa_core as drawn by layout/draw.tcl, written by layout/pa_core_pex.py: Magic's devices and wiring",
             "* capacitance (layout/extract_c.tcl), with the wire resistance of the drain, cascode, VSS, gate and bias",
             "* wiring computed from the drawn geometry and the kit's sheet resistances (typical), and the CG p-well's",
             "* spreading resistance, which Magic does not extract. Each column's units are one instance of m copies,",
             "* on that column's nodes; a net's pieces are NET__*.",
             *[f"* {n}" for n in notes],
             ".subckt pa_core VDD VSS GP GN DP DN VCG VBB"]
    per_unit = {"M1": p["cs_ng"] // p["cs_unit"], "M2": p["cs_ng"] // p["cs_unit"], "M3": p["cg_n"], "M4": p["cg_n"]}
    for c in active:
        a = side_of(c, p["ncol"]) == "A"
        for key, model, m, d, gate, s, b, w, ng, length in (
                ("M1" if a else "M2", "sg13_lv_nmos", p["ncs"][c], f"{'sp' if a else 'sn'}__cs{c}", f"{'GP' if a else 'GN'}__c{c}",
                 f"VSS__c{c}", f"VSS__c{c}", p["cs_unit"] * p["cs_w"], p["cs_unit"], L_LV),
                ("M3" if a else "M4", "sg13_hv_nmos", p["ncg"][c], f"{'DP' if a else 'DN'}__c{c}", f"VCG__c{c}",
                 f"{'sp' if a else 'sn'}__cg{c}", f"VBB__w{c}", p["cg_ng"] * p["cg_w"], p["cg_ng"], L_HV)):
            gsum, n = groups[key], per_unit[key]
            geo = " ".join(f"{k}={gsum[k] / n:.6g}" for k in ("ad", "as", "pd", "ps"))
            lines.append(f"X{key}_{c} {d} {gate} {s} {b} {model} w={w:.6g}u l={length}u ng={ng} m={m} {geo}")
    for n, (a, b, ohms, label) in enumerate(res):
        lines.append(f"Rw{n} {a} {b} {max(ohms, 1e-3):.6g}")
    # each capacitor of Magic's, split evenly over the pieces of the net with more of them, each piece paired with
    # the other net's nearest
    for n, (a, b, farads) in enumerate(caps):
        a, b = rename.get(a, a), rename.get(b, b)
        if a == b or farads <= 0:
            continue
        pa, pb = pieces.get(a), pieces.get(b)
        if pa is None or pb is None:
            raise ValueError(f"Magic's capacitor on a net the network does not hold: {a} {b}")
        if len(pa) < len(pb):
            pa, pb = pb, pa
        for k, (node, x) in enumerate(pa):
            other = min(pb, key=lambda q: abs(q[1] - x))[0]
            lines.append(f"Cw{n}_{k} {node} {other} {farads / len(pa):.6g}")
    lines.append(".ends pa_core")
    out.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: pa_core_pex.py layout/draw.tcl MAGIC_C.spice OUT.spice")
    p = plan(sizes(open(argv[1]).read()))
    devices, caps = read_magic(open(argv[2]).read())
    with open(argv[3], "w") as out:
        write(p, devices, caps, out)


if __name__ == "__main__":
    main(sys.argv)
