# ---------------------------------------------------------------------------
# tests/rawwrite.py : binary raw file writer for synthetic cases
# ---------------------------------------------------------------------------
import numpy as np


def write_raw(path, vectors, title="synthetic"):
    """Write real vectors, the first being the scale, as an ngspice binary raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as out:
        out.write(("\n".join(lines) + "\n").encode())
        out.write(data.tobytes())
