"""Pieces that every post-processing step of a bench shares."""

import json
import os
import sys

from .raw import WaveformError, read

PROBES = [os.path.join("build", "probes", name) for name in ("hbt.json", "hbt_schematic.json")]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveformError("SIGNOFF_VDD is not set to a number") from error


def waveform(name="wave.raw", folder=None):
    return read(os.path.join(folder or run_folder(), name))


def device_list(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no HBT list (make probes)")
    with open(path) as handle:
        rows = json.load(handle)
    if not rows or any(len(row) != 4 for row in rows):
        raise WaveformError(f"{path}: garbled HBT list")
    return [tuple(row) for row in rows]


def devices(waves, paths=PROBES):
    """The HBT list whose every node the run saved: extracted names first, then the schematic's."""
    lists = [device_list(path) for path in paths]
    for rows in lists:
        nodes = {node for row in rows for node in row[1:] if node not in ("0", "gnd")}
        if all(f"v({node})" in waves or node in waves for node in nodes):
            return rows
    raise WaveformError("the run saved the HBT nodes of neither the extracted nor the schematic netlist")


def emit(name, value):
    """One figure as the sign-off reads it."""
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def guarded(main):
    """Runs a post step and turns a bad waveform into a clear failure."""
    try:
        main()
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"measurement failed: {error}")
        sys.exit(1)
