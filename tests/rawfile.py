"""Writes small ngspice raw files for the measurement tests."""

import numpy as np


def write(path, vectors, binary=True, points=None, header_extra=""):
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    count = len(columns[0]) if points is None else points
    lines = [
        "Title: test case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    text = "\n".join(lines) + "\n" + header_extra
    data = np.column_stack(columns)
    with open(path, "wb") as handle:
        if binary:
            handle.write((text + "Binary:\n").encode("ascii"))
            handle.write(data.astype("<f8").tobytes())
        else:
            handle.write((text + "Values:\n").encode("ascii"))
            for point, row in enumerate(data):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode("ascii"))
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode("ascii"))
