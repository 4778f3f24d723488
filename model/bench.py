"""Model testbench: the block testbenches at one corner, and the model's figures from them.

usage: python3 -m model.bench

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as signoff sets them. At a
corner without a mismatch seed it also runs the chain testbench and prints the model's
suppression less the transistors'.
"""

import os
import re
import subprocess
import sys

import numpy as np

from measure import chain as chain_measure
from measure import common, spectrum
from measure.raw import WaveformError, read, time_axis, vector

from . import receiver
from .receiver import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUT_DBM = -40.0
NOISE_BANDWIDTH = 500e6
TONE = 250e6
RF = 61e9
LO = 30e9
SETTLE = 1e-9
WINDOW = 1e-9
STEP = 1e-12
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# quad-base nets: extracted names first, then the schematic's
RF_LO = {"I": [("xrx.xcore.xmixi_lo_p", "xrx.xcore.xmixi_lo_n"), ("xrx.xcore.xmixi.lo_p", "xrx.xcore.xmixi.lo_n")],
         "Q": [("xrx.xcore.xmixq_lo_p", "xrx.xcore.xmixq_lo_n"), ("xrx.xcore.xmixq.lo_p", "xrx.xcore.xmixq.lo_n")]}
IF_LO = {"I": [("xrx.xifi.lo_p", "xrx.xifi.lo_n")], "Q": [("xrx.xifq.lo_p", "xrx.xifq.lo_n")]}
FILTER_NODES = {"I": ("xrx.ppf_ip", "xrx.ppf_in"), "Q": ("xrx.ppf_qp", "xrx.ppf_qn")}
IF_NODES = {"I": ("xrx.if_ip", "xrx.if_in"), "Q": ("xrx.if_qp", "xrx.if_qn")}
OUTPUTS = {"I": ("bbip", "bbin"), "Q": ("bbqp", "bbqn")}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def replaced(text, old, new, name):
    """text with old replaced by new; a deck that lacks old fails."""
    if old not in text:
        raise ModelError(f"{name} has no '{old.strip()}'")
    return text.replace(old, new)


def deck(template, folder, changes=()):
    """A testbench from benches/, edited by changes, with its three includes pointed at this run's files."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        text = handle.read()
    for old, new in changes:
        text = replaced(text, old, new, template)
    includes = {
        "header.spice": environment("SIGNOFF_HEADER"),
        "netlist.spice": environment("SIGNOFF_NETLIST"),
        "rx60.spice": os.path.join(ROOT, "spice", "rx60.spice"),
    }
    for name, path in includes.items():
        text = replaced(text, f".include {name}\n", f'.include "{path}"\n', template)
    path = os.path.join(folder, template)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def spiceinit(folder):
    """The kit's OSDI models and one thread, for ngspice runs in the folder."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = os.path.join(kit, f"{model}.osdi")
        if not os.path.isfile(path):
            raise ModelError(f"no {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(path, folder):
    """Runs ngspice on one deck in the folder; its log text, and whether it ran without an error."""
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": ROOT})
    with open(log) as handle:
        text = handle.read()
    failed = done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "simulation(s) aborted" in text
    return text, not failed


def printed_values(text):
    """Every 'name = number' line of a log, names in lower case."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def simulate(path, folder):
    """Runs ngspice on one deck and returns its printed values; any error stops the model."""
    text, ran = ngspice(path, folder)
    if not ran:
        raise ModelError(f"ngspice failed on {os.path.basename(path)}; see {os.path.splitext(path)[0]}.log")
    return printed_values(text)


def printed(values, name):
    if name not in values:
        raise ModelError(f"the testbench printed no {name}")
    return values[name]


def phasor(time, signal, frequency):
    """Complex amplitude of one coherent line over the window."""
    samples = spectrum.window(time, signal, SETTLE, WINDOW, STEP)
    window_time = SETTLE + STEP * np.arange(samples.size)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * window_time))


def differential(waves, pairs):
    for positive, negative in pairs:
        try:
            return np.real(vector(waves, f"v({positive})") - vector(waves, f"v({negative})"))
        except WaveformError:
            continue
    raise ModelError(f"the run saved none of {pairs}")


def filter_ratio(values):
    """j Q / I at the RF mixer inputs, from the .ac testbench."""
    i_in = complex(printed(values, "ppf_i_re"), printed(values, "ppf_i_im"))
    q_in = complex(printed(values, "ppf_q_re"), printed(values, "ppf_q_im"))
    return receiver.outputs_ratio(i_in, q_in)


def mixer_figures(waves):
    """Per path: RF conversion, fold ratio alpha, IF conversion and the LO phases at both quads."""
    time = time_axis(waves)
    paths = {}
    for path in ("I", "Q"):
        drive = phasor(time, differential(waves, [FILTER_NODES[path]]), RF)
        intermediate = differential(waves, [IF_NODES[path]])
        output = differential(waves, [OUTPUTS[path]])
        fundamental = phasor(time, intermediate, RF - LO)
        fold = phasor(time, intermediate, 3 * LO - RF)
        baseband = phasor(time, output, RF - 2 * LO)
        rf_phase = np.angle(phasor(time, differential(waves, RF_LO[path]), LO))
        if_phase = np.angle(phasor(time, differential(waves, IF_LO[path]), LO))
        if drive == 0.0 or fundamental == 0.0:
            raise ModelError(f"no RF or first IF on the {path} path")

        # the fold leaves the RF mixer conjugated, and the IF mixer turns it by twice its LO phase
        alpha = np.exp(2j * if_phase) * np.conj(fold) / fundamental
        paths[path] = {
            "rf": fundamental / drive,
            "alpha": alpha,
            "if": baseband / (fundamental * (1.0 + alpha)),
            "rf_lo": rf_phase,
            "if_lo": if_phase,
            "output": baseband,
            "input": drive,
        }
    return paths


def main():
    folder = environment("SIGNOFF_DIR")
    seed = os.environ.get("SIGNOFF_SEED", "")
    spiceinit(folder)

    filter_values = simulate(deck("model_ppf.sp", folder), folder)
    ppf = filter_ratio(filter_values)
    filter_gain = abs(complex(printed(filter_values, "ppf_i_re"), printed(filter_values, "ppf_i_im")))

    simulate(deck("model_mixers.sp", folder), folder)
    paths = mixer_figures(read(os.path.join(folder, "mixers.raw")))
    rf = paths["Q"]["rf"] / paths["I"]["rf"]
    if_ = paths["Q"]["if"] / paths["I"]["if"]
    r = receiver.path_ratio(ppf, rf, if_, paths["I"]["alpha"], paths["Q"]["alpha"])

    noise = simulate(deck("model_noise.sp", folder), folder)
    source = printed(noise, "front_source")
    front = printed(noise, "front_total")
    if source <= 0.0 or front < source:
        raise ModelError("the front noise run gave no usable source share")
    conversion = abs(paths["I"]["output"] / paths["I"]["input"])
    mixers = printed(noise, "mixer_total") / conversion ** 2
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    front_factor = 1.0 + (front - source) / (source * receiver.T0 / temperature)
    total_factor = front_factor + mixers / (source * receiver.T0 / temperature)
    noise_figure = 10.0 * np.log10(total_factor)
    snr = receiver.noise_snr_db(INPUT_DBM, noise_figure, NOISE_BANDWIDTH)

    # the .ac source is a 1-V EMF behind 50 ohm, so its incident amplitude is 0.5 V
    gain = 20.0 * np.log10(2.0 * filter_gain * conversion)
    suppression = receiver.suppression_db(r)
    common.emit("suppression_db", suppression)
    common.emit("gain_db", gain)
    common.emit("evm_pct", 100.0 * receiver.evm(r, snr))
    common.emit("evm_replica_pct", 100.0 * receiver.evm(r))
    for name, ratio in (("ppf", ppf), ("rf", rf), ("if", if_)):
        common.emit(f"{name}_gain_error_db", 20.0 * np.log10(abs(ratio)))
        common.emit(f"{name}_phase_error_deg", np.degrees(np.angle(ratio)))
    for path in ("I", "Q"):
        alpha = paths[path]["alpha"]
        common.emit(f"alpha_{path.lower()}", abs(alpha))
        common.emit(f"alpha_{path.lower()}_deg", np.degrees(np.angle(alpha)))
    rf_skew = np.angle(np.exp(1j * (paths["Q"]["rf_lo"] - paths["I"]["rf_lo"])))
    if_skew = np.angle(np.exp(1j * (paths["Q"]["if_lo"] - paths["I"]["if_lo"])))
    common.emit("rf_lo_skew_deg", np.degrees(rf_skew))
    common.emit("if_lo_skew_deg", np.degrees(if_skew))
    common.emit("front_nf_db", 10.0 * np.log10(front_factor))
    common.emit("nf_db", noise_figure)
    common.note("nf_db adds the mixers' baseband noise from .noise with the LO held static, an estimate "
                "that leaves out noise folded by the switching")
    common.emit("snr_db", snr)

    if seed or environment("SIGNOFF_CORNER") != "tt":
        return
    simulate(chain_deck(folder), folder)
    waves = read(os.path.join(folder, "wave.raw"))
    i_window, q_window = chain_measure.baseband(waves, chain_measure.START, chain_measure.LENGTH)
    transistors = chain_measure.tone_figures(i_window, q_window, TONE, chain_measure.INCIDENT)
    common.emit("chain_suppression_db", transistors["suppression_db"])
    common.emit("chain_gain_db", transistors["gain_db"])
    common.emit("gain_error_db", gain - transistors["gain_db"])
    common.emit("error_db", suppression - transistors["suppression_db"])


def chain_deck(folder):
    """The chain testbench itself, with this run's files and the outputs alone saved."""
    return deck("chain.sp", folder, (
        (".include ../spice/rx_core.spice\n", ".include header.spice\n.include netlist.spice\n"),
        (".include ../spice/rx60.spice\n", ".include rx60.spice\n"),
        ("save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) i(vcc)",
         "save v(bbip) v(bbin) v(bbqp) v(bbqn)"),
    ))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, WaveformError) as error:
        print(f"measurement failed: {error}")
        sys.exit(1)
