"""Model testbench: the block testbenches at one corner, and the model's figures from them.

usage: python3 -m model.bench

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as signoff sets them. At every
corner without a mismatch seed, and at seeds 1 to 5, it also runs the chain testbench and prints
the model's suppression less the transistors'.
"""

import os
import re
import resource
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
RF = 60.5e9
LO = 30e9
SETTLE = 1e-9
INJECTION_SETTLE = 0.5e-9
WINDOW = 2e-9
INJECTION_RF = 61e9
INJECTION_WINDOW = 1e-9
STEP = 1e-12
CHAIN_SEEDS = range(1, 6)
SHORT_CHAIN_WINDOW = 4e-9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# quad-base nets: extracted names first, then the schematic's
RF_LO = {"I": [("xrx.xcore.xmixi_lo_p", "xrx.xcore.xmixi_lo_n"), ("xrx.xcore.xmixi.lo_p", "xrx.xcore.xmixi.lo_n")],
         "Q": [("xrx.xcore.xmixq_lo_p", "xrx.xcore.xmixq_lo_n"), ("xrx.xcore.xmixq.lo_p", "xrx.xcore.xmixq.lo_n")]}
IF_LO = {"I": [("xrx.xifi.lo_p", "xrx.xifi.lo_n")], "Q": [("xrx.xifq.lo_p", "xrx.xifq.lo_n")]}
FILTER_NODES = {"I": ("xrx.ppf_ip", "xrx.ppf_in"), "Q": ("xrx.ppf_qp", "xrx.ppf_qn")}
IF_NODES = {"I": ("xrx.if_ip", "xrx.if_in"), "Q": ("xrx.if_qp", "xrx.if_qn")}
INJECTED_NODES = {"I": ("if_ip", "if_in"), "Q": ("if_qp", "if_qn")}
OUTPUTS = {"I": ("bbip", "bbin"), "Q": ("bbqp", "bbqn")}
IF_PORTS = ".subckt rx60 rfin lop lon bbip bbin bbqp bbqn en vcc vee\n"

# lines at the if nodes that reach baseband: (name, frequency, conjugated, common mode);
# the fold arrives through LO - f, the others through f - n LO with n = 1, 3 and 2
def lines_of(rf):
    return (("fundamental", rf - LO, False, False), ("fold", 3 * LO - rf, True, False),
            ("sum", rf + LO, False, False), ("feedthrough", rf, False, True))


LINES = lines_of(RF)

# the injection runs keep a 61-GHz line set, whose 1-ns window is coherent, because they cost
# four runs a seed; the conversions move little over 500 MHz of IF
INJECTION_LINES = lines_of(INJECTION_RF)

# one injection run per line, with the Q line's phase against I as the filter sets it
INJECTION_PARAMETERS = ".param line=31g qphase=-90 nphase=180 "
INJECTIONS = {"fundamental": ".param line=31g qphase=-90 nphase=180 ",
              "fold": ".param line=29g qphase=90 nphase=180 ",
              "sum": ".param line=91g qphase=-90 nphase=180 ",
              "feedthrough": ".param line=61g qphase=-90 nphase=0 "}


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


def deck(template, folder, changes=(), name=None):
    """A testbench from benches/, edited by changes, with its includes pointed at this run's files."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        text = handle.read()
    for old, new in changes:
        text = replaced(text, old, new, template)
    includes = {
        "header.spice": environment("SIGNOFF_HEADER"),
        "netlist.spice": environment("SIGNOFF_NETLIST"),
    }
    if ".include rx60_if.spice\n" in text:
        includes["rx60_if.spice"] = receiver_with_if_ports(folder)
    else:
        includes["rx60.spice"] = os.path.join(ROOT, "spice", "rx60.spice")
    for include, path in includes.items():
        text = replaced(text, f".include {include}\n", f'.include "{path}"\n', template)
    path = os.path.join(folder, name or template)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def receiver_with_if_ports(folder):
    """The receiver level with its four if nodes as extra ports, so a testbench can drive them.

    Only the port list changes, so every instance keeps its name and place and a seed draws the
    same values as in the other decks.
    """
    with open(os.path.join(ROOT, "spice", "rx60.spice")) as handle:
        text = handle.read()
    text = replaced(text, IF_PORTS, IF_PORTS.rstrip("\n") + " if_ip if_in if_qp if_qn\n", "rx60.spice")
    path = os.path.join(folder, "rx60_if.spice")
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


def phasor(time, signal, frequency, settle=SETTLE, window=WINDOW):
    """Complex amplitude of one coherent line over the window."""
    samples = spectrum.window(time, signal, settle, window, STEP)
    window_time = settle + STEP * np.arange(samples.size)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * window_time))


def single_ended(waves, pair):
    try:
        return [np.real(vector(waves, f"v({node})")) for node in pair]
    except WaveformError as error:
        raise ModelError(f"the run saved no {pair}") from error


def node_lines(waves, pair, settle=SETTLE, lines=LINES, window=WINDOW):
    """The four lines of a line set at one node pair, conjugated where they reach baseband conjugated."""
    time = time_axis(waves)
    positive, negative = single_ended(waves, pair)
    values = []
    for _, frequency, conjugated, common in lines:
        line = phasor(time, (positive + negative) / 2 if common else positive - negative, frequency, settle, window)
        values.append(np.conj(line) if conjugated else line)
    return np.array(values)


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
    """Per path: the filter output, the lines at the if nodes, the measured baseband and the LO phases."""
    time = time_axis(waves)
    paths = {}
    for path in ("I", "Q"):
        drive = phasor(time, differential(waves, [FILTER_NODES[path]]), RF)
        lines = node_lines(waves, IF_NODES[path])
        paths[path] = {
            "input": drive,
            "lines": lines,
            "baseband": phasor(time, differential(waves, [OUTPUTS[path]]), RF - 2 * LO),
            "rf_lo": np.angle(phasor(time, differential(waves, RF_LO[path]), LO)),
            "if_lo": np.angle(phasor(time, differential(waves, IF_LO[path]), LO)),
        }
        if drive == 0.0 or lines[0] == 0.0:
            raise ModelError(f"no RF or first IF on the {path} path")
    return paths


def if_conversions(runs):
    """Per path: the IF mixer's conversion of each line of LINES to baseband, from one injection run per line.

    Every run also carries small amounts of the other lines (the switching RF quads turn about 2%
    of the fundamental into the fold at tt), so all conversions are solved from all runs together.
    """
    conversions = {}
    for path in ("I", "Q"):
        lines, outputs = [], []
        for name, *_ in LINES:
            if name not in runs:
                raise ModelError(f"no injection run for the {name} line")
            waves = runs[name]
            lines.append(node_lines(waves, INJECTED_NODES[path], INJECTION_SETTLE, INJECTION_LINES, INJECTION_WINDOW))
            outputs.append(phasor(time_axis(waves), differential(waves, [OUTPUTS[path]]), INJECTION_RF - 2 * LO,
                                  INJECTION_SETTLE, INJECTION_WINDOW))
        lines = np.array(lines)
        if abs(np.linalg.det(lines)) < 0.5 * abs(np.prod(np.diag(lines))):
            raise ModelError(f"the injection runs do not hold one line each on the {path} path")
        conversions[path] = dict(zip((line[0] for line in LINES), np.linalg.solve(lines, np.array(outputs))))
    return conversions


def composed_paths(mixers, conversions):
    """Per path: rf, if, alpha, beta and the predicted baseband, composed from the RF and IF mixer runs.

    alpha is the fold and beta the sum line and the feedthrough, each over the fundamental at baseband.
    """
    paths = {}
    for path in ("I", "Q"):
        lines = dict(zip((line[0] for line in LINES), mixers[path]["lines"]))
        conversion = conversions[path]
        wanted = conversion["fundamental"] * lines["fundamental"]
        alpha = receiver.fold_ratio(conversion["fundamental"], conversion["fold"], lines["fundamental"], np.conj(lines["fold"]))
        beta = (conversion["sum"] * lines["sum"] + conversion["feedthrough"] * lines["feedthrough"]) / wanted
        paths[path] = {
            "rf": lines["fundamental"] / mixers[path]["input"],
            "if": conversion["fundamental"],
            "alpha": alpha,
            "beta": beta,
            "output": wanted * (1.0 + alpha + beta),
            "input": mixers[path]["input"],
        }
    return paths


def chain_figures(folder, short=False, seeded=False):
    """The chain's figures, from its full 16-ns window or, short, from one 4-ns window ending at 8 ns."""
    simulate(chain_deck(folder, short, seeded), folder)
    waves = read(os.path.join(folder, "wave.raw"))
    length = SHORT_CHAIN_WINDOW if short else chain_measure.LENGTH
    i_window, q_window = chain_measure.baseband(waves, chain_measure.START, length)
    return chain_measure.tone_figures(i_window, q_window, TONE, chain_measure.INCIDENT)


def main():
    folder = environment("SIGNOFF_DIR")
    seed = os.environ.get("SIGNOFF_SEED", "")
    spiceinit(folder)

    filter_values = simulate(deck("model_ppf.sp", folder), folder)
    ppf = filter_ratio(filter_values)
    filter_gain = abs(complex(printed(filter_values, "ppf_i_re"), printed(filter_values, "ppf_i_im")))

    simulate(deck("model_mixers.sp", folder), folder)
    mixers = mixer_figures(read(os.path.join(folder, "mixers.raw")))
    runs = {}
    for name, parameters in INJECTIONS.items():
        simulate(deck("model_if.sp", folder, ((INJECTION_PARAMETERS, parameters),), name=f"model_if_{name}.sp"), folder)
        os.replace(os.path.join(folder, "if.raw"), os.path.join(folder, f"if_{name}.raw"))
        runs[name] = read(os.path.join(folder, f"if_{name}.raw"))
    conversions = if_conversions(runs)
    paths = composed_paths(mixers, conversions)
    rf = paths["Q"]["rf"] / paths["I"]["rf"]
    if_ = paths["Q"]["if"] / paths["I"]["if"]
    if_fold = conversions["Q"]["fold"] / conversions["I"]["fold"]
    r = receiver.path_ratio(ppf, rf, if_, paths["I"]["alpha"] + paths["I"]["beta"], paths["Q"]["alpha"] + paths["Q"]["beta"])
    first_order = receiver.path_ratio(ppf, rf, if_, paths["I"]["alpha"], paths["Q"]["alpha"])

    # the mixer run's own baseband, against which the composition is checked
    measured = (mixers["Q"]["baseband"] / mixers["Q"]["input"]) / (mixers["I"]["baseband"] / mixers["I"]["input"])
    mixer_run_suppression = receiver.suppression_db(ppf * measured)

    noise = simulate(deck("model_noise.sp", folder), folder)
    source = printed(noise, "front_source")
    front = printed(noise, "front_total")
    if source <= 0.0 or front < source:
        raise ModelError("the front noise run gave no usable source share")
    conversion = abs(paths["I"]["output"] / paths["I"]["input"])
    mixer_noise = printed(noise, "mixer_total") / conversion ** 2
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    front_factor = 1.0 + (front - source) / (source * receiver.T0 / temperature)
    total_factor = front_factor + mixer_noise / (source * receiver.T0 / temperature)
    noise_figure = 10.0 * np.log10(total_factor)
    snr = receiver.noise_snr_db(INPUT_DBM, noise_figure, NOISE_BANDWIDTH)

    # the .ac source is a 1-V EMF behind 50 ohm, so its incident amplitude is 0.5 V
    gain = 20.0 * np.log10(2.0 * filter_gain * conversion)
    suppression = receiver.suppression_db(r)
    common.emit("suppression_db", suppression)
    common.emit("gain_db", gain)
    common.emit("evm_pct", 100.0 * receiver.evm(r, snr))
    common.emit("evm_replica_pct", 100.0 * receiver.evm(r))
    common.emit("iq_gain_error_db", 20.0 * np.log10(abs(r)))
    common.emit("iq_phase_error_deg", np.degrees(np.angle(r)))
    for name, ratio in (("ppf", ppf), ("rf", rf), ("if", if_), ("if_fold", if_fold)):
        common.emit(f"{name}_gain_error_db", 20.0 * np.log10(abs(ratio)))
        common.emit(f"{name}_phase_error_deg", np.degrees(np.angle(ratio)))
    for path in ("I", "Q"):
        for name in ("alpha", "beta"):
            value = paths[path][name]
            common.emit(f"{name}_{path.lower()}", abs(value))
            common.emit(f"{name}_{path.lower()}_deg", np.degrees(np.angle(value)))

        # the composed baseband against the one of the RF run, as a check of superposition
        composed = paths[path]["output"] / mixers[path]["baseband"]
        common.emit(f"compose_{path.lower()}_db", 20.0 * np.log10(abs(composed)))
        common.emit(f"compose_{path.lower()}_deg", np.degrees(np.angle(composed)))
    common.emit("first_order_suppression_db", receiver.suppression_db(first_order))
    common.emit("mixer_run_suppression_db", mixer_run_suppression)
    rf_skew = np.angle(np.exp(1j * (mixers["Q"]["rf_lo"] - mixers["I"]["rf_lo"])))
    if_skew = np.angle(np.exp(1j * (mixers["Q"]["if_lo"] - mixers["I"]["if_lo"])))
    common.emit("rf_lo_skew_deg", np.degrees(rf_skew))
    common.emit("if_lo_skew_deg", np.degrees(if_skew))
    common.emit("front_nf_db", 10.0 * np.log10(front_factor))
    common.emit("nf_db", noise_figure)
    common.note("nf_db adds the mixers' baseband noise from .noise with the LO held static, an estimate "
                "that leaves out noise folded by the switching")
    common.emit("snr_db", snr)

    if seed:
        if int(seed) not in CHAIN_SEEDS:
            return
        transistors = chain_figures(folder, seeded=True)
        common.emit("chain_suppression_db", transistors["suppression_db"])
        common.emit("seed_error_db", suppression - transistors["suppression_db"])
        return

    # no row judges the chain away from tt, so there one 4-ns window does, at 8 ns of run instead of 20
    short = environment("SIGNOFF_CORNER") != "tt"
    transistors = chain_figures(folder, short)
    if short:
        common.note("chain figures from one 4-ns window, 4 to 8 ns")
    common.emit("chain_suppression_db", transistors["suppression_db"])
    common.emit("chain_gain_db", transistors["gain_db"])
    common.emit("gain_error_db", gain - transistors["gain_db"])
    common.emit("error_db", suppression - transistors["suppression_db"])


def chain_deck(folder, short=False, seeded=False):
    """The chain testbench itself, with this run's files and the outputs alone saved."""
    changes = [
        (".include ../spice/rx_core.spice\n", ".include header.spice\n.include netlist.spice\n"),
        (".include ../spice/rx60.spice\n", ".include rx60.spice\n"),
        ("save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) i(vcc)",
         "save v(bbip) v(bbin) v(bbqp) v(bbqn)"),
    ]
    if short:
        changes.append(("tran 1p 20n 4n 1p", "tran 1p 8n 4n 1p"))

    # klu met a singular extracted node at the operating point of one seed
    if seeded:
        changes.append((".option num_threads=1 klu\n", ".option num_threads=1\n"))
    return deck("chain.sp", folder, changes)


def cpu_note():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.note(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
        cpu_note()
    except (ModelError, WaveformError) as error:
        print(f"measurement failed: {error}")
        sys.exit(1)
