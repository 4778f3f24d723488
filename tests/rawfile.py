"""Writes small ngspice raw files for the measurement tests."""

import numpy as np


def write(path, vectors, binary=True, points=None, header_extra=""):
    names = list(vectors)
    complex_values = any(np.iscomplexobj(vectors[name]) for name in names)
    if complex_values:
        return _write_complex(path, vectors, names)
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


def _write_complex(path, vectors, names):
    columns = [np.asarray(vectors[name], dtype=complex) for name in names]
    lines = [
        "Title: test case",
        "Date: none",
        "Plotname: AC Analysis",
        "Flags: complex",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "frequency" if name == "frequency" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    data = np.empty((len(columns[0]), 2 * len(names)))
    for index, column in enumerate(columns):
        data[:, 2 * index] = column.real
        data[:, 2 * index + 1] = column.imag
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(data.astype("<f8").tobytes())
