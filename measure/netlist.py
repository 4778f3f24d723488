"""Flattens the rx60 SPICE hierarchy far enough to name every HBT's terminals."""

HBT_MODELS = {"npn13g2"}


class NetlistError(Exception):
    """A netlist that can't be read or has no such cell."""


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files."""
    cells = {}
    for path in paths:
        lines = _joined_lines(path)
        current = None
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                name = fields[1].lower()
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                current = (name, ports, [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and head.startswith("x"):
                positional = [field.lower() for field in fields[1:] if "=" not in field]
                if not positional:
                    raise NetlistError(f"{path}: instance {fields[0]} has no model")
                current[2].append((head, positional[:-1], positional[-1]))
    return cells


def _joined_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";")[0].rstrip()
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw.strip())
    return lines


def hbts(cells, top, instance, nodes=None, drawn=()):
    """Every HBT below an instance of top, as (path, collector, base, emitter) node names.

    A cell in drawn is simulated from its flat extraction, where the net n of its child x1
    is named x1_n, so nets below it are named that way too.
    """
    top = top.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports, _ = cells[top]
    nodes = nodes or ports
    mapping = dict(zip(ports, nodes))
    found = []
    _walk(cells, top, instance.lower(), mapping, found, {cell.lower() for cell in drawn})
    if not found:
        raise NetlistError(f"no HBT below {top}")
    return found


def _walk(cells, name, path, mapping, found, drawn, flat=None):
    ports, instances = cells[name]
    for instance, nodes, model in instances:
        full = [_node(node, path, mapping, flat) for node in nodes]
        if model in HBT_MODELS:
            if len(full) < 3:
                raise NetlistError(f"{path}.{instance}: HBT with {len(full)} nodes")
            found.append((f"{path}.{instance}", full[0], full[1], full[2]))
        elif model in cells:
            inner_ports, _ = cells[model]
            if len(inner_ports) != len(full):
                raise NetlistError(f"{path}.{instance}: {len(full)} nodes for {model}'s {len(inner_ports)} ports")
            if flat is not None:
                inner = (flat[0], f"{flat[1]}{instance}_")
            elif model in drawn:
                inner = (f"{path}.{instance}", "")
            else:
                inner = None
            _walk(cells, model, f"{path}.{instance}", dict(zip(inner_ports, full)), found, drawn, inner)


def _node(node, path, mapping, flat=None):
    if node in mapping:
        return mapping[node]
    if node in ("0", "gnd") or node.endswith("!"):
        return node
    if flat is not None:
        return f"{flat[0]}.{flat[1]}{node}"
    return f"{path}.{node}"


def block_of(device):
    """The leaf cell instance that holds a device, such as xrx.xlna."""
    return device.rsplit(".", 1)[0]


def save_list(devices):
    """The node voltages that an ngspice save command needs for these HBTs."""
    nodes = sorted({node for device in devices for node in device[1:] if node not in ("0", "gnd")})
    return " ".join(f"v({node})" for node in nodes)
