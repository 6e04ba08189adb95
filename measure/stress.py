import re
from itertools import combinations

from .waveform import MeasureError, column

TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "cap": ("top", "bottom"),
             "diode": ("anode", "cathode")}
GROUND = {"0", "gnd"}


def logical_lines(text):
    """A netlist's lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parse_subckt(text, name):
    """Ports and kit devices (name, kind, nets) of one subcircuit in a netlist."""
    lines = logical_lines(text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif head.startswith(".ends") and inside:
            break
        elif inside and head[0] in "xd":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            nets = words[1:words.index(model)]
            kind = ("cap" if "cap_" in model else "nmos" if "nfet" in model else "pmos" if "pfet" in model
                    else "diode" if "diode" in model else None)
            if kind is None or len(nets) != len(TERMINALS[kind]):
                raise MeasureError(f"{name}: device {words[0]} of model {model} has {len(nets)} nets")
            devices.append((words[0], kind, nets))
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if not devices:
        raise MeasureError(f"subcircuit {name} holds no kit device")
    return ports, devices


def instance_nodes(path, ports, connections, devices):
    """Devices of one instance, each terminal named by the saved vector of its node, or None on ground."""
    if len(connections) != len(ports):
        raise MeasureError(f"{path}: {len(connections)} connections for {len(ports)} ports")
    outside = dict(zip(ports, connections))
    placed = []
    for device, kind, nets in devices:
        nodes = [outside.get(net, f"{path}.{net}") for net in nets]
        placed.append((f"{path}.{device}", kind, [None if node.lower() in GROUND else node for node in nodes]))
    return placed


def node_voltage(table, node):
    if node is None:
        return None
    return column(table, f"v({node})")


def device_stress(table, device, start=0.0):
    """Largest voltage between any two terminals of one device from start on: (volts, terminal pair, time)."""
    name, kind, nodes = device
    time = column(table, "time")
    first = next((index for index, when in enumerate(time) if when >= start), None)
    if first is None:
        raise MeasureError(f"the run ends before {start:g} s")
    time = time[first:]
    waves = [None if node is None else node_voltage(table, node)[first:] for node in nodes]
    best = (-1.0, None, None)
    for (first, second) in combinations(range(len(nodes)), 2):
        one, other = waves[first], waves[second]
        if one is None and other is None:
            continue
        if one is None:
            gaps = [abs(value) for value in other]
        elif other is None:
            gaps = [abs(value) for value in one]
        else:
            gaps = [abs(a - b) for a, b in zip(one, other)]
        index = max(range(len(gaps)), key=gaps.__getitem__)
        if gaps[index] > best[0]:
            pair = f"{TERMINALS[kind][first]}-{TERMINALS[kind][second]}"
            best = (gaps[index], pair, time[index])
    return best


def ranked_stress(table, devices, start=0.0):
    """Every device with a terminal pair off ground, largest voltage first: [(volts, device, pair, time)]."""
    if not devices:
        raise MeasureError("no device to check")
    found = [(volts, device[0], pair, when) for device in devices
             for volts, pair, when in [device_stress(table, device, start)] if pair is not None]
    if not found:
        raise MeasureError("every device sits on ground alone")
    return sorted(found, key=lambda entry: entry[0], reverse=True)


def worst_stress(table, devices, start=0.0):
    """The device with the largest voltage across two of its terminals: (volts, device, pair, time)."""
    return ranked_stress(table, devices, start)[0]


def over_supply(volts, supply):
    return max(0.0, volts - supply)


def saved_nodes(devices):
    return sorted({node for _, _, nodes in devices for node in nodes if node is not None})


def split_instance(line):
    """Instance name, connections and subcircuit of one X line."""
    words = re.sub(r"\s+", " ", line).strip().split(" ")
    if len(words) < 3 or not words[0].lower().startswith("x"):
        raise MeasureError(f"not an instance line: {line}")
    return words[0], words[1:-1], words[-1]


def junction_forward(table, device, start=0.0):
    """Largest forward bias of a device's junctions from start on: n+ above its p-well, p+ below its n-well, or
    a well diode's anode above its cathode. (volts, junction, time), or None for a device without junctions."""
    name, kind, nodes = device
    if kind == "cap":
        return None
    time = column(table, "time")
    first = next((index for index, when in enumerate(time) if when >= start), None)
    if first is None:
        raise MeasureError(f"the run ends before {start:g} s")
    waves = [[0.0] * (len(time) - first) if node is None else node_voltage(table, node)[first:] for node in nodes]
    if kind == "diode":
        pairs = [("anode-cathode", waves[0], waves[1])]
    else:
        drain, _, source, body = waves
        if kind == "nmos":
            pairs = [("b-d", body, drain), ("b-s", body, source)]
        else:
            pairs = [("d-b", drain, body), ("s-b", source, body)]
    best = None
    for label, high, low in pairs:
        gaps = [a - b for a, b in zip(high, low)]
        index = max(range(len(gaps)), key=gaps.__getitem__)
        if best is None or gaps[index] > best[0]:
            best = (gaps[index], label, time[first + index])
    return best


def ranked_junctions(table, devices, start=0.0):
    """Every device with a junction, largest forward bias first: [(volts, device, junction, time)]."""
    found = [(volts, device[0], junction, when) for device in devices
             for result in [junction_forward(table, device, start)] if result is not None
             for volts, junction, when in [result]]
    if not found:
        raise MeasureError("no device with a junction to check")
    return sorted(found, key=lambda entry: entry[0], reverse=True)


def worst_junction(table, devices, start=0.0):
    """The junction with the largest forward bias over all devices: (volts, device, junction, time)."""
    return ranked_junctions(table, devices, start)[0]
