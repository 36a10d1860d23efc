"""Flattening of SPICE subcircuits, to find devices by what they connect."""

from dataclasses import dataclass
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    nets: list

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    def probe(self, quantity):
        """ngspice vector of a kit MOS device's operating quantity, such as ids."""
        return f"@n.{self.path}.n{self.model}[{quantity}]"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_subcircuits(texts):
    """Subcircuit name to (ports, instance lines) for every .subckt in the texts."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current[0]} has no .ends")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0][0] == "x":
                current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def instance_parts(words):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if len(nodes) < 2:
        raise NetlistError(f"instance {words[0]} has no subcircuit name")
    return nodes[:-1], nodes[-1]


def flatten(subcircuits, top, instance="xdut", nets=None):
    """Kit MOS devices under one instance of top, with their nets named from the instance."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top]
    if nets is None:
        nets = ports
    if len(nets) != len(ports):
        raise NetlistError(f"{instance}: {len(nets)} nets for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nets))

    devices = []
    for words in body:
        nodes, model = instance_parts(words)
        path = f"{instance}.{words[0]}"
        local = [mapping.get(node, node if node in ("0", "gnd") else f"{instance}.{node}")
                 for node in nodes]
        if model in KIT_MOS:
            devices.append(Device(path, model, local))
        elif model in subcircuits:
            devices.extend(flatten(subcircuits, model, path, local))
    return devices


def read_texts(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        texts.append(path.read_text())
    return texts


@dataclass
class Group:
    """Parallel devices of one model with the same gate and the same two channel nets.

    drain and source name the channel ends of the group, which need not be those of each finger,
    because extraction writes neighbouring fingers either way round.
    """
    name: str
    model: str
    gate: str
    drain: str
    source: str
    fingers: list

    def probes(self, quantity):
        return [finger.probe(quantity) for finger in self.fingers]


def parallel_groups(devices):
    """Kit MOS devices merged into one group wherever they are fingers of one device."""
    groups = {}
    for device in devices:
        key = (device.model, device.gate, frozenset((device.drain, device.source)))
        if key in groups:
            groups[key].fingers.append(device)
        else:
            groups[key] = Group(device.path, device.model, device.gate, device.drain, device.source,
                                [device])
    return list(groups.values())


def switches(devices, gate_nets, baseband_nets):
    """NMOS groups gated by an LO net with one channel end on a baseband net.

    Each group's drain is its far end and its source its baseband end.
    """
    found = []
    for group in parallel_groups(devices):
        if group.model != "sg13_lv_nmos" or group.gate not in gate_nets:
            continue
        if group.drain in baseband_nets and group.source in baseband_nets:
            raise NetlistError(f"switch {group.name} has both channel ends on baseband nets")
        if group.drain in baseband_nets:
            group.drain, group.source = group.source, group.drain
        if group.source in baseband_nets:
            found.append(group)
    return found


def branches(devices, node, excluded):
    """NMOS groups with one channel end on node and none of the excluded devices among them.

    Each group's drain is node.
    """
    found = []
    for group in parallel_groups(device for device in devices if device.path not in excluded):
        if group.model != "sg13_lv_nmos" or group.drain == group.source:
            continue
        if group.source == node:
            group.drain, group.source = group.source, group.drain
        if group.drain == node:
            found.append(group)
    return found


def far_end(device, baseband_nets):
    return device.source if device.drain in baseband_nets else device.drain
