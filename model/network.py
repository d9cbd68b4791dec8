"""The output network pa_outnet as lumped elements, read from the simulated netlist.

Coils are design/coil.spice's models: L and Q as the netlist gives them, series R0 = w0 L / Q (model/coil.py).
Capacitors (cap_cmim) and resistors (rppd) are kit devices whose values follow the corner: model_parts measures
each one, as it is instanced, at the corner (C and series R at f0; R at DC).
"""
import re

from model.coil import Coil


class NetlistError(Exception):
    pass


PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def number(text):
    """A SPICE number: 1.5n, 66e-6, 3.810n."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def subckt(text, name):
    """(ports, instance lines) of subcircuit `name` in a netlist text, continuation lines joined."""
    lines = text.replace("\n+", " ").split("\n")
    found = None
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if found is None:
            if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found = [w for w in words[2:] if "=" not in w]
        elif key == ".ends":
            return found, body
        elif not key.startswith("*"):
            body.append(line.strip())
    raise NetlistError(f"no subcircuit {name} in the netlist" if found is None else f"subcircuit {name} has no .ends")


def parts(text, params):
    """The elements of pa_outnet: [(kind, name, nodes, values)], kind coil, cap_cmim or rppd.
    params gives the deck's parameters that the instances use (coil_kdc)."""
    ports, body = subckt(text, "pa_outnet")
    out = []
    for line in body:
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        values = {}
        for key, value in PARAM.findall(line):
            value = value.strip("{}")
            values[key.lower()] = params[value.lower()] if value.lower() in params else number(value)
        model = positional[-1].lower()
        if model == "coil":
            out.append(("coil", words[0], positional[:2], values))
        elif model == "cap_cmim":
            out.append(("cap_cmim", words[0], positional[:2], values))
        elif model == "rppd":
            out.append(("rppd", words[0], positional[:2], values))
        else:
            raise NetlistError(f"pa_outnet: {words[0]} is a {positional[-1]}, which the model does not know")
    return ports, out


def coils(elements, f0):
    return {name: Coil(name, v["l"], v["q"], v.get("f0", f0), v.get("kdc", 1.0))
            for kind, name, _, v in elements if kind == "coil"}


def add_to(circuit, elements, f0, measured, prefix, nodes):
    """Place pa_outnet's elements in a model circuit. nodes maps its ports to the circuit's nodes;
    measured[name] = (C, R_series) for each capacitor, R for each resistor, from model_parts."""
    def node(n):
        return nodes.get(n.upper(), f"{prefix}.{n.lower()}")

    for kind, name, (a, b), values in elements:
        if kind == "coil":
            coil = Coil(name, values["l"], values["q"], values.get("f0", f0), values.get("kdc", 1.0))
            circuit.inductor(f"{prefix}.{name}", node(a), node(b), coil.inductance, coil.r0)
        elif kind == "cap_cmim":
            if name not in measured:
                raise NetlistError(f"capacitor {name} was not measured")
            c, r = measured[name]
            circuit.capacitor(f"{prefix}.{name}", node(a), node(b), c, r)
        else:
            if name not in measured:
                raise NetlistError(f"resistor {name} was not measured")
            circuit.resistor(f"{prefix}.{name}", node(a), node(b), measured[name])
