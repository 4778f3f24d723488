"""Reader for the raw files that ngspice writes, binary or ascii."""

import os

import numpy as np


class WaveformError(Exception):
    """A waveform that is missing, short, garbled or not finite."""


def read(path):
    """Return {vector name: array} of the first plot in an ngspice raw file."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no waveform file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise WaveformError(f"{path}: empty waveform file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends before the data")
        try:
            line = data[position:end].decode("ascii")
        except UnicodeDecodeError as error:
            raise WaveformError(f"{path}: garbled header") from error
        position = end + 1
        if line.startswith("Variables:"):
            count = _integer(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveformError(f"{path}: variable list is cut off")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise WaveformError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    count = _integer(header, "No. Variables", path)
    points = _integer(header, "No. Points", path)
    if len(names) != count:
        raise WaveformError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_values = "complex" in header.get("Flags", "").lower()
    width = 2 if complex_values else 1

    if binary:
        values = np.frombuffer(data, dtype="<f8", offset=position)
        expected = points * count * width
        if values.size < expected:
            raise WaveformError(f"{path}: {values.size} numbers where {expected} were declared")
        values = values[:expected].reshape(points, count * width)
    else:
        values = _ascii_values(data[position:], points, count, complex_values, path)

    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: waveform holds values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header has no valid '{key}'") from error


def _ascii_values(text, points, count, complex_values, path):
    tokens = text.decode("ascii", "replace").split()
    per_point = count + 1
    if len(tokens) < points * per_point:
        raise WaveformError(f"{path}: ascii data is cut off")
    rows = []
    for point in range(points):
        chunk = tokens[point * per_point:(point + 1) * per_point]
        if chunk[0] != str(point):
            raise WaveformError(f"{path}: garbled ascii data at point {point}")
        try:
            if complex_values:
                row = []
                for token in chunk[1:]:
                    real, imag = token.split(",")
                    row += [float(real), float(imag)]
            else:
                row = [float(token) for token in chunk[1:]]
        except ValueError as error:
            raise WaveformError(f"{path}: garbled number at point {point}") from error
        rows.append(row)
    return np.array(rows)


def vector(waves, name, path="waveform"):
    """One vector by name, with a clear error where the deck did not save it."""
    key = name.lower()
    aliases = [key]
    if key.startswith("v(") and key.endswith(")"):
        aliases.append(key[2:-1])
    if key.startswith("i(") and key.endswith(")"):
        aliases.append(key[2:-1] + "#branch")
    for alias in aliases:
        if alias in waves:
            return waves[alias]
    raise WaveformError(f"{path}: no vector {name}")


def time_axis(waves, path="waveform"):
    """The time vector, checked to rise strictly."""
    time = np.real(vector(waves, "time", path))
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise strictly")
    return time
