"""Writes the HBT terminal lists of the receiver and the nodes that a save command records.

Below a drawn cell the nets carry their flat extracted names, and a --schematic run keeps the
hierarchical ones, so both lists are written and the save command records both.

usage: python3 -m measure.probes OUT_DIR NETLIST...
"""

import json
import os
import sys

from .netlist import NetlistError, hbts, read_subcircuits, save_list

TOP = "rx60"
INSTANCE = "xrx"
DRAWN = ["rx_core"]
TOP_NODES = ["rfin", "lop", "lon", "bbip", "bbin", "bbqp", "bbqn", "en", "vcc", "0"]


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, paths = arguments[0], arguments[1:]
    try:
        cells = read_subcircuits(paths)
        drawn = hbts(cells, TOP, INSTANCE, TOP_NODES, DRAWN)
        schematic = hbts(cells, TOP, INSTANCE, TOP_NODES)
    except NetlistError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)
    for name, devices in (("hbt.json", drawn), ("hbt_schematic.json", schematic)):
        with open(os.path.join(folder, name), "w") as handle:
            json.dump([list(device) for device in devices], handle, indent=0)
    with open(os.path.join(folder, "hbt_nodes.txt"), "w") as handle:
        handle.write(save_list(drawn + schematic) + "\n")
    print(f"probes: {len(drawn)} HBTs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
