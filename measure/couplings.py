"""p/n balance of the RF mixers in a capacitance-only extraction of rx_core.

usage: python3 -m measure.couplings NETLIST
"""

import sys

from .raw import WaveformError

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# mixer: (if p pin, if n pin, lo p pin, lo n pin, instance prefix)
MIXERS = {
    "I": ("ifip", "ifin", "loip", "loin", "xmixi_"),
    "Q": ("ifqp", "ifqn", "loqp", "loqn", "xmixq_"),
}

# p/n net pairs inside each mixer, by stem, and whether an extraction may lack the pair
INNER_PAIRS = [("lo_couple", False), ("lo", False), ("quad", True), ("emit", True)]


def farads(text, where):
    text = text.lower()
    scale = 1.0
    if text[-1:] in SUFFIXES:
        text, scale = text[:-1], SUFFIXES[text[-1]]
    try:
        value = float(text) * scale
    except ValueError as error:
        raise WaveformError(f"{where}: garbled capacitance '{text}'") from error
    if not value >= 0.0:
        raise WaveformError(f"{where}: capacitance {value:g} is not a positive number")
    return value


def capacitors(path):
    """{frozenset of two nets: summed farads} and {net: total farads} of every C line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: no extracted netlist") from error

    pairs = {}
    totals = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "c":
            continue
        if len(fields) < 4:
            raise WaveformError(f"{path}:{number}: garbled capacitor line")
        a, b = fields[1].lower(), fields[2].lower()
        value = farads(fields[3], f"{path}:{number}")
        key = frozenset((a, b))
        pairs[key] = pairs.get(key, 0.0) + value
        for net in {a, b}:
            totals[net] = totals.get(net, 0.0) + value
    if not pairs:
        raise WaveformError(f"{path}: no capacitors, so not a capacitance extraction")
    return pairs, totals


def balance(path):
    """Per mixer: the four IF to quad-base couplings and the two LO pin loads, in fF."""
    pairs, totals = capacitors(path)
    table = {}
    for mixer, (if_p, if_n, lo_pin_p, lo_pin_n, prefix) in MIXERS.items():
        for net in (if_p, if_n, lo_pin_p, lo_pin_n, prefix + "lo_p", prefix + "lo_n"):
            if net not in totals:
                raise WaveformError(f"{path}: net {net} is not in the extraction")
        row = {}
        for if_pin, if_name in ((if_p, "ifp"), (if_n, "ifn")):
            for base in ("lo_p", "lo_n"):
                row[f"{if_name}_{base}"] = 1e15 * pairs.get(frozenset((if_pin, prefix + base)), 0.0)
        row["lo_pin_p"] = 1e15 * totals[lo_pin_p]
        row["lo_pin_n"] = 1e15 * totals[lo_pin_n]
        row["pins"] = (if_p, if_n, lo_pin_p, lo_pin_n)
        table[mixer] = row
    return table


def worst_mismatch(table):
    """Largest p/n difference over both mixers, each quad base and the LO pins, in fF."""
    spreads = []
    for row in table.values():
        spreads.append(abs(row["ifp_lo_p"] - row["ifn_lo_p"]))
        spreads.append(abs(row["ifp_lo_n"] - row["ifn_lo_n"]))
        spreads.append(abs(row["lo_pin_p"] - row["lo_pin_n"]))
    return max(spreads)


def net_totals(path):
    """Per mixer: (pair, p net, n net, p fF, n fF) of every p/n net pair, pins first."""
    _, totals = capacitors(path)
    table = {}
    for mixer, (if_p, if_n, lo_pin_p, lo_pin_n, prefix) in MIXERS.items():
        rows = []
        candidates = [("lo pin", lo_pin_p, lo_pin_n, False)]
        for stem, optional in INNER_PAIRS:
            candidates.append((stem, f"{prefix}{stem}_p", f"{prefix}{stem}_n", optional))
        candidates.append(("if", if_p, if_n, False))
        for name, p_net, n_net, optional in candidates:
            present = [net in totals for net in (p_net, n_net)]
            if optional and not any(present):
                continue
            for net, found in zip((p_net, n_net), present):
                if not found:
                    raise WaveformError(f"{path}: net {net} is not in the extraction")
            rows.append((name, p_net, n_net, 1e15 * totals[p_net], 1e15 * totals[n_net]))
        table[mixer] = rows
    return table


def worst_total_mismatch(table):
    """Largest p/n difference of net totals over both mixers and every pair, in fF."""
    return max(abs(p_value - n_value) for rows in table.values()
               for _, _, _, p_value, n_value in rows)


def main(arguments):
    if len(arguments) != 1:
        raise WaveformError("give one extracted netlist")
    table = balance(arguments[0])
    print("| mixer | coupling | fF | coupling | fF | difference (fF) |")
    print("|---|---|---|---|---|---|")
    for mixer, row in table.items():
        if_p, if_n, lo_pin_p, lo_pin_n = row["pins"]
        for base in ("lo_p", "lo_n"):
            p_value, n_value = row[f"ifp_{base}"], row[f"ifn_{base}"]
            print(f"| {mixer} | {if_p} to {base} | {p_value:.3f} | {if_n} to {base} | {n_value:.3f} "
                  f"| {p_value - n_value:+.3f} |")
        print(f"| {mixer} | {lo_pin_p} total | {row['lo_pin_p']:.3f} | {lo_pin_n} total | "
              f"{row['lo_pin_n']:.3f} | {row['lo_pin_p'] - row['lo_pin_n']:+.3f} |")
    print(f"largest p/n difference {worst_mismatch(table):.3f} fF")

    totals = net_totals(arguments[0])
    print()
    print("| mixer | pair | p net | fF | n net | fF | difference (fF) |")
    print("|---|---|---|---|---|---|---|")
    for mixer, rows in totals.items():
        for name, p_net, n_net, p_value, n_value in rows:
            print(f"| {mixer} | {name} | {p_net} | {p_value:.3f} | {n_net} | {n_value:.3f} "
                  f"| {p_value - n_value:+.3f} |")
    print(f"largest p/n difference of net totals {worst_total_mismatch(totals):.3f} fF")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
