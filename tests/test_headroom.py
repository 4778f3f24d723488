import json
import os

import numpy as np
import pytest

from measure import common, headroom, netlist
from measure.raw import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_worst_pick_is_the_same_in_either_order():
    values = {"xrx.xlna.xq1": 1.31, "xrx.xlna.xq2": 1.42, "xrx.xspl.xq1": 1.12}
    reverse = dict(reversed(list(values.items())))
    assert headroom.worst(values, max) == headroom.worst(reverse, max) == ("xrx.xlna.xq2", 1.42)
    assert headroom.worst(values, min) == headroom.worst(reverse, min) == ("xrx.xspl.xq1", 1.12)


def test_worst_pick_breaks_ties_by_name():
    forward = {"b": 1.0, "a": 1.0}
    assert headroom.worst(forward, max) == headroom.worst(dict(reversed(list(forward.items()))), max) == ("a", 1.0)


def test_worst_pick_of_nothing_fails():
    with pytest.raises(WaveformError):
        headroom.worst({}, max)


def hierarchy_devices():
    cells = netlist.read_subcircuits([os.path.join(CASES, "hierarchy.spice")])
    return netlist.hbts(cells, "rx60", "xrx", ["rfin", "lop", "lon", "bbip", "bbin", "bbqp", "bbqn", "en", "vcc", "0"])


def test_hierarchy_is_walked_to_every_hbt():
    devices = hierarchy_devices()
    assert devices == [
        ("xrx.xp.xq1", "bbip", "xrx.xp.in1", "xrx.mid"),
        ("xrx.xp.xq2", "bbin", "xrx.xp.in2", "xrx.mid"),
        ("xrx.xq3", "xrx.mid", "en", "0"),
    ]


def test_summary_names_the_device_and_reads_both_orders():
    devices = hierarchy_devices()
    time = np.arange(4.0)
    waves = {
        "time": time,
        "v(bbip)": np.array([2.0, 2.1, 2.0, 2.0]),
        "v(bbin)": np.array([1.9, 1.9, 1.9, 1.6]),
        "v(xrx.mid)": np.full(4, 0.7),
        "v(xrx.xp.in1)": np.full(4, 1.5),
        "v(xrx.xp.in2)": np.full(4, 1.5),
        "v(en)": np.full(4, 1.6),
    }
    for order in (devices, list(reversed(devices))):
        (device, highest), (low_device, lowest), (vbc_device, vbc), _ = headroom.summary(waves, order)
        assert (device, highest) == ("xrx.xp.xq1", pytest.approx(1.4))
        assert (low_device, lowest) == ("xrx.xq3", pytest.approx(0.7))
        assert (vbc_device, vbc) == ("xrx.xq3", pytest.approx(0.9))


def test_missing_node_fails():
    devices = hierarchy_devices()
    with pytest.raises(WaveformError):
        headroom.summary({"time": np.arange(2.0)}, devices)


def test_unknown_top_fails():
    cells = netlist.read_subcircuits([os.path.join(CASES, "hierarchy.spice")])
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(cells, "nocell", "x")


def test_nets_below_a_drawn_cell_take_their_extracted_names():
    cells = netlist.read_subcircuits([os.path.join(CASES, "hierarchy.spice")])
    devices = netlist.hbts(cells, "top", "xt", ["in", "0"], drawn=["core"])
    assert devices == [
        ("xt.xc.xp.xq1", "in", "xt.xc.xp_in1", "xt.xc.mid"),
        ("xt.xc.xp.xq2", "xt.out", "xt.xc.xp_in2", "xt.xc.mid"),
        ("xt.xc.xq4", "in", "xt.xc.mid", "0"),
        ("xt.xq5", "xt.out", "in", "0"),
    ]
    schematic = netlist.hbts(cells, "top", "xt", ["in", "0"])
    assert schematic[0] == ("xt.xc.xp.xq1", "in", "xt.xc.xp.in1", "xt.xc.mid")


def write_lists(folder):
    drawn = [("xt.xc.xq1", "xt.xc.xp_out", "xt.xc.xp_in", "0")]
    schematic = [("xt.xc.xq1", "xt.xc.xp.out", "xt.xc.xp.in", "0")]
    paths = []
    for name, rows in (("hbt.json", drawn), ("hbt_schematic.json", schematic)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            json.dump([list(row) for row in rows], handle)
        paths.append(path)
    return paths, drawn, schematic


def test_the_run_picks_the_list_whose_nodes_it_saved(tmp_path):
    paths, drawn, schematic = write_lists(str(tmp_path))
    flat = {"v(xt.xc.xp_out)": np.ones(2), "v(xt.xc.xp_in)": np.ones(2)}
    tree = {"v(xt.xc.xp.out)": np.ones(2), "v(xt.xc.xp.in)": np.ones(2)}
    assert common.devices(flat, paths) == drawn
    assert common.devices(tree, paths) == schematic
    assert common.devices({**tree, **flat}, paths) == drawn


def test_a_run_with_neither_list_fails(tmp_path):
    paths, _, _ = write_lists(str(tmp_path))
    with pytest.raises(WaveformError):
        common.devices({"v(xt.xc.xp_out)": np.ones(2), "v(xt.xc.xp.in)": np.ones(2)}, paths)


def test_a_missing_or_garbled_list_fails(tmp_path):
    paths, _, _ = write_lists(str(tmp_path))
    flat = {"v(xt.xc.xp_out)": np.ones(2), "v(xt.xc.xp_in)": np.ones(2)}
    with open(paths[1], "w") as handle:
        handle.write("[[1, 2]]")
    with pytest.raises(WaveformError):
        common.devices(flat, paths)
    os.remove(paths[0])
    with pytest.raises(WaveformError):
        common.devices(flat, paths)
