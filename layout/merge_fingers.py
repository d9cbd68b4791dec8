"""A drawn cell's netlist for simulation: Magic's extraction with each device's parallel fingers as one instance."""
import sys
from collections import defaultdict

from pa_core_pex import num

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def params(words, line):
    out = {}
    for kv in words:
        if "=" not in kv:
            raise ValueError(f"a parameter without a value: {line[:70]}")
        k, v = kv.split("=", 1)
        out[k.lower()] = v
    return out


def element_nets(body):
    """The nets of each element other than a wiring capacitor: resistors and MIM capacitors (X a b ... model)."""
    for line in body:
        w = line.split()
        if w[0][0] in "Xx":
            yield [x for x in w[1:] if "=" not in x][:-1]


def merge(text):
    """(.subckt line, merged MOS lines, the other elements, .ends line, finger count, floating nets dropped)."""
    head, body, tail, groups, order = [], [], [], defaultdict(lambda: defaultdict(float)), []
    inside = False
    fingers = 0
    for line in text.splitlines():
        line = line.split("$", 1)[0]   # Magic's trailing remarks ("$ **FLOATING")
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        word = w[0].lower()
        if word == ".subckt":
            if inside:
                raise ValueError("a second .subckt: the netlist must be flat")
            head.append(line)
            inside = True
            continue
        if word == ".ends":
            tail.append(line)
            inside = False
            continue
        if word.startswith("."):
            raise ValueError(f"unexpected card in Magic's netlist: {line[:70]}")
        if not inside:
            raise ValueError(f"an element outside the .subckt: {line[:70]}")
        if word[0] == "c":
            if len(w) != 4:
                raise ValueError(f"a capacitor that is not 'C a b value': {line[:70]}")
            num(w[3])
            body.append(line)
            continue
        if word[0] != "x":
            raise ValueError(f"unknown element in Magic's netlist: {line[:70]}")
        model = next((x for x in w[1:] if x in MOS), None)
        if model is None:
            body.append(line)          # resistors and MIM capacitors, as extracted
            continue
        if w[5] != model:
            raise ValueError(f"a MOS finger that is not 'X d g s b model ...': {line[:70]}")
        d, g, s, b = w[1:5]
        v = {k: num(x) for k, x in params(w[6:], line).items()}
        missing = [k for k in SUMMED + ("l",) if k not in v]
        if missing:
            raise ValueError(f"a MOS finger without {', '.join(missing)}: {line[:70]}")
        if d == s == g:
            continue                   # a shorted dummy
        if s < d:                      # one orientation for a drain-source pair: the areas go with their terminal
            d, s = s, d
            v["ad"], v["as"], v["pd"], v["ps"] = v["as"], v["ad"], v["ps"], v["pd"]
        key = (model, d, g, s, b, round(v["l"] * 1e9))
        if key not in groups:
            order.append(key)
        for k in SUMMED:
            groups[key][k] += v[k]
        groups[key]["ng"] += 1
        groups[key]["l"] = v["l"]
        fingers += 1
    if len(head) != 1 or len(tail) != 1:
        raise ValueError("Magic's netlist must hold one .subckt and its .ends")
    if not order:
        raise ValueError("Magic's netlist holds no MOS device")
    # a piece of metal that touches no device and no port (Magic's extraction keeps its capacitance) has no DC path:
    # its capacitors are dropped, as ngspice finds no operating point with it
    wired = set(head[0].split()[2:])
    for nets in element_nets(body):
        wired.update(nets)
    for key in order:
        wired.update(key[1:5])
    floating = set()
    kept = []
    for line in body:
        w = line.split()
        if w[0][0] in "Cc" and not (w[1] in wired and w[2] in wired):
            floating.update(n for n in w[1:3] if n not in wired)
            continue
        kept.append(line)
    body = kept
    merged = []
    for n, key in enumerate(order):
        model, d, g, s, b, _ = key
        v = groups[key]
        merged.append(f"XMF{n} {d} {g} {s} {b} {model} w={v['w'] * 1e6:.6g}u l={v['l'] * 1e6:.6g}u ng={int(v['ng'])} "
                      + " ".join(f"{k}={v[k]:.6g}" for k in ("ad", "as", "pd", "ps")))
    return head, merged, body, tail, fingers, sorted(floating)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUT")
    try:
        with open(argv[1]) as f:
            head, merged, body, tail, fingers, floating = merge(f.read())
    except (OSError, ValueError) as e:
        sys.exit(f"merge_fingers.py: {argv[1]}: {e}")
    with open(argv[2], "w") as out:
        out.write(f"* {head[0].split()[1]} as drawn, written by layout/merge_fingers.py from Magic's extraction with\n"
                  f"* capacitance ({argv[1]}): the {fingers} MOS fingers that Magic finds as {len(merged)} instances,\n"
                  "* one for each device's fingers on the same nets (w and junction areas summed, ng their count);\n"
                  "* resistors, MIM capacitors and wiring capacitance as Magic extracts them, except the capacitance\n"
                  f"* of {len(floating)} pieces of metal that touch no device or port ({' '.join(floating)}).\n")
        out.write("\n".join(head + merged + body + tail) + "\n")


if __name__ == "__main__":
    main(sys.argv)
