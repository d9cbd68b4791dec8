"""ngspice raw files (binary or ASCII, real or complex) read as plots; a missing, cut or garbled file raises RawError."""
import os

import numpy as np


class RawError(Exception):
    pass


def _vector_name(name):
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read_raw(path):
    if not os.path.exists(path):
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        blob = f.read()
    if not blob:
        raise RawError(f"{path}: raw file is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots


def _read_plot(blob, pos, path):
    header = {}
    names = []
    nvars = npoints = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header cut off")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            nvars = _int(value, path, line)
        elif key == "no. points":
            npoints = _int(value, path, line)
        elif key == "variables":
            if nvars is None:
                raise RawError(f"{path}: 'Variables' before 'No. Variables'")
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut off")
                words = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: variable line not understood: {' '.join(words)!r}")
                names.append(_vector_name(words[1]))
        elif key in ("binary", "values"):
            break
        elif key in ("title", "date", "plotname", "flags", "command", "option"):
            header[key] = value.strip()
        elif line.strip() == "":
            continue
        else:
            raise RawError(f"{path}: header line not understood: {line[:60]!r}")
    if nvars is None or npoints is None or len(names) != nvars or nvars == 0:
        raise RawError(f"{path}: header incomplete (variables {nvars}, points {npoints})")
    if npoints == 0:
        raise RawError(f"{path}: plot has no points")
    complex_ = "complex" in header.get("flags", "").lower()
    width = 2 if complex_ else 1
    if key == "binary":
        nbytes = 8 * width * nvars * npoints
        if pos + nbytes > len(blob):
            raise RawError(f"{path}: binary data cut off ({len(blob) - pos} of {nbytes} bytes)")
        arr = np.frombuffer(blob, dtype="<f8", count=width * nvars * npoints, offset=pos)
        pos += nbytes
    else:
        vals = []
        need = nvars * npoints
        text_end = blob.find(b"\nTitle:", pos)
        text = blob[pos:text_end if text_end >= 0 else len(blob)].decode("latin-1").split()
        i = 0
        try:
            for p in range(npoints):
                if int(text[i]) != p:
                    raise RawError(f"{path}: point index {text[i]} where {p} was expected")
                i += 1
                for _ in range(nvars):
                    tok = text[i]
                    i += 1
                    if complex_:
                        re_, im = tok.split(",")
                        vals.extend((float(re_), float(im)))
                    else:
                        vals.append(float(tok))
        except (IndexError, ValueError) as e:
            raise RawError(f"{path}: ASCII values cut off or garbled ({e})") from None
        if len(vals) != need * width:
            raise RawError(f"{path}: ASCII values incomplete")
        arr = np.array(vals)
        pos = len(blob) if text_end < 0 else text_end + 1
    arr = arr.reshape(npoints, nvars, width)
    data = arr[:, :, 0] + 1j * arr[:, :, 1] if complex_ else arr[:, :, 0].copy()
    if not complex_ and not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds NaN or infinity")
    if not complex_ and names[0] == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise RawError(f"{path}: time is not monotonic (garbled data)")
    return {"title": header.get("title", ""), "plotname": header.get("plotname", ""),
            "names": names, "data": data}, pos


def _int(value, path, line):
    try:
        return int(value.strip())
    except ValueError:
        raise RawError(f"{path}: not a number in {line!r}") from None


def vectors(plot, *names):
    """Return the named vectors of a plot (names as in the raw file, lower case, v() stripped)."""
    out = []
    for n in names:
        key = _vector_name(n)
        if key not in plot["names"]:
            raise RawError(f"vector {n!r} is not in the raw file (has {len(plot['names'])} vectors)")
        out.append(plot["data"][:, plot["names"].index(key)])
    return out
