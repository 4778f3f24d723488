"""Collector-emitter and base-collector voltages of every HBT in a run."""

import numpy as np

from .raw import WaveformError, vector


def node_voltage(waves, node):
    if node in ("0", "gnd"):
        return 0.0
    return np.real(vector(waves, f"v({node})"))


def terminal_voltages(waves, devices):
    """{device: (vce array, vbc array)} for (device, c, b, e) rows."""
    result = {}
    for device, collector, base, emitter in devices:
        vc = node_voltage(waves, collector)
        vb = node_voltage(waves, base)
        ve = node_voltage(waves, emitter)
        vce = np.broadcast_to(vc - ve, waves["time"].shape)
        vbc = np.broadcast_to(vb - vc, waves["time"].shape)
        result[device] = (vce, vbc)
    return result


def worst(values, pick=max):
    """The (name, value) that pick chooses from a {name: value} map; ties go to the first name in order."""
    if not values:
        raise WaveformError("nothing to pick from")
    best_value = pick(values.values())
    return min(name for name, value in values.items() if value == best_value), best_value


def summary(waves, devices, mask=None):
    """Highest VCE with its device, and lowest VCE and highest VBC for each block."""
    voltages = terminal_voltages(waves, devices)
    if mask is None:
        mask = slice(None)
    highest = {device: float(np.max(vce[mask])) for device, (vce, _) in voltages.items()}
    lowest = {device: float(np.min(vce[mask])) for device, (vce, _) in voltages.items()}
    base_collector = {device: float(np.max(vbc[mask])) for device, (_, vbc) in voltages.items()}
    blocks = {}
    for device in voltages:
        blocks.setdefault(device.rsplit(".", 1)[0], []).append(device)
    per_block = {}
    for block, members in blocks.items():
        per_block[block] = (
            worst({device: lowest[device] for device in members}, min),
            worst({device: base_collector[device] for device in members}, max),
        )
    return worst(highest, max), worst(lowest, min), worst(base_collector, max), per_block
