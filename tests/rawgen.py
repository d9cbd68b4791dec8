"""Writes small ngspice-format raw files for the tests (binary or ASCII), so a known waveform can be read back."""
import numpy as np


def write_raw(path, names, data, binary=True, flags="real", npoints=None, nvars=None):
    data = np.asarray(data, dtype=float)
    npoints = data.shape[0] if npoints is None else npoints
    nvars = len(names) if nvars is None else nvars
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {nvars}", f"No. Points: {npoints}", "Variables:"]
    for i, n in enumerate(names):
        head.append(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}")
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            f.write(data.astype("<f8").tobytes())
        else:
            f.write(("\n".join(head) + "\nValues:\n").encode())
            for p, row in enumerate(data):
                f.write((f" {p}\t" + "\n\t".join(f"{x:.15e}" for x in row) + "\n\n").encode())
