"""Datasheet curves from a sign-off run, with the few extra runs that the curves need.

usage: python3 -m model.curves {linearity,compare,plots} [RUN_FOLDER]

linearity sweeps the input power at tt on transistors, from the compress testbench of the
run, and writes build/curves/linearity.csv. compare prints the model against the chain at
the five mismatch seeds of the chain's row and at every corner, both from the model testbench
of the run. plots draws every curve into doc/ from the run and from build/curves/. Each
picture names the run it comes from.
"""

import csv
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import chain, spectrum
from measure.raw import read

from . import bench, receiver
from .receiver import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "rx60")
CURVES = os.path.join(ROOT, "build", "curves")
DOC = os.path.join(ROOT, "doc")
LEVELS_DBM = [-50, -45, -40, -35, -30, -25, -20]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
NOTE_WINDOW = re.compile(r"note: (I|Q) window from\s+([-\d.]+) ns:\s+([-+\d.]+) dB")


class CurveError(RuntimeError):
    pass


def figures(path):
    with open(path) as handle:
        return bench.printed_values(handle.read())


def incident_amplitude(dbm):
    """Peak amplitude of the wave incident from 50 ohm at an available power."""
    return math.sqrt(100.0 * 10.0 ** ((dbm - 30.0) / 10.0))


def copy_run(source, target):
    """A run folder's deck and netlist in a fresh folder, with the run's .spiceinit."""
    os.makedirs(target, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(source, name)
        if not os.path.isfile(path):
            raise CurveError(f"no {path}: run make signoff first")
        shutil.copy(path, target)
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(source))), "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise CurveError(f"no {init}")
    shutil.copy(init, target)
    with open(os.path.join(target, "run.sp")) as handle:
        return handle.read()


def replace(text, old, new):
    try:
        return bench.replaced(text, old, new, "the deck")
    except ModelError as error:
        raise CurveError(str(error)) from error


def ngspice(folder, text):
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return bench.ngspice(path, folder)[1]


def linearity_level(run, dbm):
    folder = os.path.join(CURVES, "linearity", f"{dbm:+d}dBm")
    text = copy_run(os.path.join(run, "spec", "compress", "tt"), folder)
    text = replace(text, "vrf_low rf_mid 0 sin(0 6.3246m {tone})", f"vrf_low rf_mid 0 sin(0 {2 * incident_amplitude(dbm):.6g} {{tone}})")
    text = replace(text, "vrf_step rf_src rf_mid sin(0 13.675m {tone} 8n)", "vrf_step rf_src rf_mid dc 0")
    text = replace(text, "tran 1p 14n 4n 1p", "tran 1p 8n 4n 1p")
    if not ngspice(folder, text):
        return dbm, None
    waves = read(os.path.join(folder, "wave.raw"))
    i_window, _ = chain.baseband(waves, 4e-9, 4e-9)
    amplitude = spectrum.real_amplitude(i_window, chain.STEP, 250e6)
    return dbm, 20.0 * np.log10(amplitude / incident_amplitude(dbm))


def linearity(run=RUN):
    os.makedirs(CURVES, exist_ok=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        results = list(pool.map(lambda level: linearity_level(run, level), LEVELS_DBM))
    path = os.path.join(CURVES, "linearity.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "gain_db"])
        for dbm, gain in results:
            writer.writerow([dbm, "failed" if gain is None else f"{gain:.4f}"])
    for dbm, gain in results:
        print(f"{dbm:+d} dBm: " + ("run failed" if gain is None else f"gain {gain:.2f} dB"))
    print(f"wrote {path}")
    return 0 if all(gain is not None for _, gain in results) else 1


def s11_sweep(run):
    folder = os.path.join(CURVES, "s11")
    text = copy_run(os.path.join(run, "spec", "s11", "tt"), folder)
    start = text.index(".control")
    text = text[:start] + (".control\nac lin 201 50g 70g\nlet s11 = 2 * v(rfin) - 1\n"
                           "wrdata s11.txt db(s11)\n.endc\n.end\n")
    if not ngspice(folder, text):
        raise CurveError(f"the S11 sweep failed; see {folder}/run.log")
    data = np.loadtxt(os.path.join(folder, "s11.txt"))
    return data[:, 0], data[:, 1]


def filter_sweep(run):
    """A_I and A_Q of the filter from 57 to 63 GHz, from the model testbench's own .ac deck."""
    source = os.path.join(run, "spec", "model", "tt")
    folder = os.path.join(CURVES, "filter")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(source, "model_ppf.sp")
    if not os.path.isfile(deck):
        raise CurveError(f"no {deck}: run make signoff first")
    with open(deck) as handle:
        text = handle.read()
    text = replace(text, "ac lin 1 60.25g 60.25g", "ac lin 121 57g 63g")
    start = text.index("let ppf_i_re")
    end = text.index(".endc")
    text = text[:start] + "wrdata filter.txt i_in q_in\n" + text[end:]
    shutil.copy(os.path.join(run, "spice", ".spiceinit"), folder)
    if not ngspice(folder, text):
        raise CurveError(f"the filter sweep failed; see {folder}/run.log")
    data = np.loadtxt(os.path.join(folder, "filter.txt"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def mixer_ratio(values):
    """The mixers' share of r, rebuilt from the model's printed stage figures."""
    def ratio(name):
        return 10 ** (values[f"{name}_gain_error_db"] / 20) * np.exp(1j * np.radians(values[f"{name}_phase_error_deg"]))
    def lines(path):
        return sum(values[f"{name}_{path}"] * np.exp(1j * np.radians(values[f"{name}_{path}_deg"]))
                   for name in ("alpha", "beta"))
    return receiver.path_ratio(1.0, ratio("rf"), ratio("if"), lines("i"), lines("q"))


def wake_windows(run, corner):
    found = {"I": [], "Q": []}
    with open(os.path.join(run, "spec", "wake", corner, "post.log")) as handle:
        for line in handle:
            match = NOTE_WINDOW.search(line)
            if match:
                found[match.group(1)].append((float(match.group(2)), float(match.group(3))))
    if not found["I"] or not found["Q"]:
        raise CurveError(f"no wake windows for {corner}")
    return found


def compare(run=RUN):
    spec = os.path.join(run, "spec")
    print("| seed | chain (dB) | model (dB) | model - chain (dB) |")
    print("|---|---|---|---|")
    worst = 0.0
    for seed in range(1, 6):
        values = figures(os.path.join(spec, "model", f"tt_sample_{seed}", "command.log"))
        transistors, predicted = values["chain_suppression_db"], values["suppression_db"]
        worst = max(worst, abs(predicted - transistors))
        print(f"| {seed} | {transistors:.2f} | {predicted:.2f} | {predicted - transistors:+.2f} |")
    print(f"largest difference {worst:.2f} dB")
    print()
    print("| corner | chain (dB) | model (dB) | first order (dB) | model - chain (dB) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        values = figures(os.path.join(spec, "model", corner, "command.log"))
        print(f"| {corner} | {values['chain_suppression_db']:.2f} | {values['suppression_db']:.2f} | "
              f"{values['first_order_suppression_db']:.2f} | {values['error_db']:+.2f} |")
    return 0


def plots(run=RUN, label="the last sign-off run"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(figure, name, caption):
        figure.text(0.01, 0.005, caption, fontsize=6, color="0.35")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = os.path.join(DOC, name)
        figure.savefig(path, dpi=90)
        plt.close(figure)
        print(f"wrote {path}")

    generated = f"model/curves.py, {label}"
    spec = os.path.join(run, "spec")

    # gain and suppression across the band
    points = []
    for testbench, frequency in (("band57", 57.25e9), ("chain", 60.25e9), ("band63", 63.25e9)):
        values = figures(os.path.join(spec, testbench, "tt", "post.log"))
        points.append((frequency, values["gain_db"], values["suppression_db"]))
    model = figures(os.path.join(spec, "model", "tt", "command.log"))
    frequency, i_in, q_in = filter_sweep(run)
    r = (1j * q_in / i_in) * mixer_ratio(model)
    model_suppression = [receiver.suppression_db(value) for value in r]
    centre = int(np.argmin(np.abs(frequency - 60.25e9)))
    model_gain = model["gain_db"] + 20 * np.log10(np.abs(i_in) / np.abs(i_in[centre]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(frequency / 1e9, model_gain, label="model: filter .ac, mixers of the 60.5-GHz run")
    top.plot([p[0] / 1e9 for p in points], [p[1] for p in points], "o", label="transistors, extracted core")
    top.axhline(10, color="r", lw=0.8, ls="--", label="limit")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7)
    bottom.plot(frequency / 1e9, model_suppression, label="model")
    bottom.plot([p[0] / 1e9 for p in points], [p[2] for p in points], "o", label="transistors, extracted core")
    bottom.axhline(20, color="r", lw=0.8, ls="--", label="limit")
    bottom.set_ylabel("replica suppression (dB)")
    bottom.set_xlabel("RF tone (GHz), tt")
    bottom.legend(fontsize=7)
    save(figure, "curve_band.png", generated + ", tt; the model holds the 30-GHz LO and the mixer figures of its 60.5-GHz run")

    # suppression over the mismatch seeds
    seeds = range(1, 21)
    model_seeds = [figures(os.path.join(spec, "model", f"tt_sample_{n}", "command.log")).get("suppression_db") for n in seeds]
    chain_seeds = [figures(os.path.join(spec, "model", f"tt_sample_{n}", "command.log")).get("chain_suppression_db") for n in range(1, 6)]
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(list(seeds), model_seeds, "o", label="model")
    axes.plot(range(1, 6), chain_seeds, "x", ms=9, label="transistors (chain), extracted core")
    axes.axhline(20, color="r", lw=0.8, ls="--", label="limit")
    axes.set_xlabel("mismatch seed, tt")
    axes.set_ylabel("replica suppression (dB)")
    axes.set_xticks(list(seeds))
    axes.legend(fontsize=7)
    save(figure, "curve_seeds.png", generated)

    # gain compression
    path = os.path.join(CURVES, "linearity.csv")
    if os.path.isfile(path):
        with open(path) as handle:
            rows = [row for row in csv.DictReader(handle) if row["gain_db"] != "failed"]
        power = [float(row["input_dbm"]) for row in rows]
        gain = [float(row["gain_db"]) for row in rows]
        figure, axes = plt.subplots(figsize=(6, 3))
        axes.plot(power, gain, "o-")
        axes.set_xlabel("input power (dBm), 60.25 GHz, tt")
        axes.set_ylabel("gain (dB)")
        axes.axvline(-30, color="r", lw=0.8, ls="--")
        save(figure, "curve_compression.png", f"model/curves.py linearity, transistors with the extracted core, from {label}")

    # wake-up from a long sleep
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in ("tt", "ss_cold", "ff_hot"):
        windows = wake_windows(run, corner)
        for path_name, style in (("I", "-"), ("Q", "--")):
            times = [start + 4 for start, _ in windows[path_name]]
            axes.plot(times, [max(value, -40) for _, value in windows[path_name]], style, marker="o", ms=3,
                      label=f"{path_name}, {corner}")
    axes.axhline(-1, color="r", lw=0.8, ls="--")
    axes.set_xlabel("end of 4-ns window after enable rises (ns)")
    axes.set_ylabel("gain from final (dB)")
    axes.set_ylim(-42, 2)
    axes.legend(fontsize=6, ncol=3)
    save(figure, "curve_wake.png", generated + ", long sleep; values under -40 dB drawn at -40")

    # input match
    frequency, s11 = s11_sweep(run)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(frequency / 1e9, s11)
    axes.axhline(-8, color="r", lw=0.8, ls="--")
    axes.axvspan(58, 62, color="0.9")
    axes.set_xlabel("frequency (GHz), tt")
    axes.set_ylabel("S11 (dB)")
    save(figure, "curve_s11.png", generated)
    return 0


def main(arguments):
    if not arguments or arguments[0] not in ("linearity", "compare", "plots"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    run = arguments[1] if len(arguments) > 1 else RUN
    try:
        if arguments[0] == "linearity":
            return linearity(run)
        if arguments[0] == "compare":
            return compare(run)
        label = arguments[2] if len(arguments) > 2 else "the last sign-off run"
        return plots(run, label)
    except (CurveError, KeyError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
