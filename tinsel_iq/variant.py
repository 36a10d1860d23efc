"""Variants of the top level written at run time, so that a bench reaches nets inside it."""

from tinsel_iq.netlist import NetlistError, instance_parts, logical_lines


def read_subcircuit(text, name):
    """Ports and instance lines (as word lists) of one subcircuit that holds only instances."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports = words[2:]
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            if words[0][0] != "x":
                raise NetlistError(f"{name}: {words[0]} is not a subcircuit instance")
            instance_parts(words)
            body.append(words)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if any("=" in port for port in ports):
        raise NetlistError(f"subcircuit {name} has parameters")
    return ports, body


def write_subcircuit(name, ports, body):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(words) for words in body]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def inner_nets(body):
    return {node for words in body for node in instance_parts(words)[0]}


def with_ports(text, name, nets, new_name):
    """The subcircuit with inner nets added to the end of its ports."""
    ports, body = read_subcircuit(text, name)
    nets = [net.lower() for net in nets]
    for net in nets:
        if net in ports:
            raise NetlistError(f"{net} is a port of {name} already")
        if net not in inner_nets(body):
            raise NetlistError(f"{name} has no net {net}")
    return write_subcircuit(new_name, ports + nets, body)


def split_supplies(text, name, new_name, supply="vdd"):
    """The subcircuit with the supply port of each instance on its own new port.

    Returns the text and the new ports, one for each instance that touches the supply, in the
    order of the instances.
    """
    ports, body = read_subcircuit(text, name)
    if supply not in ports:
        raise NetlistError(f"{supply} is not a port of {name}")
    split, added = [], []
    for words in body:
        nodes, _ = instance_parts(words)
        if supply in nodes:
            port = f"{supply}_{words[0]}"
            if port in ports or port in inner_nets(body):
                raise NetlistError(f"{name} has a net {port} already")
            added.append(port)
            words = [words[0]] + [port if node == supply else node for node in nodes] + words[len(nodes) + 1:]
        split.append(words)
    if not added:
        raise NetlistError(f"no instance of {name} touches {supply}")
    # the old supply port stays, so that the instance line of the original still fits
    return write_subcircuit(new_name, ports + added, split), added


def with_series_source(text, name, new_name, instance, net, source):
    """The subcircuit with a source between net and the one pin of instance on it.

    source is the element line without its nodes' names filled in: "{inside}" stands for the
    instance's side and "{outside}" for net, for example "vtone {inside} {outside} sin(...)".
    """
    ports, body = read_subcircuit(text, name)
    inside = f"{net}_{instance}"
    if inside in ports or inside in inner_nets(body):
        raise NetlistError(f"{name} has a net {inside} already")
    found = [index for index, words in enumerate(body) if words[0] == instance]
    if len(found) != 1:
        raise NetlistError(f"{name} has {len(found)} instances named {instance}")
    words = body[found[0]]
    nodes, _ = instance_parts(words)
    if nodes.count(net) != 1:
        raise NetlistError(f"{instance} has {nodes.count(net)} pins on {net}, expected one")
    position = nodes.index(net) + 1
    body[found[0]] = words[:position] + [inside] + words[position + 1:]
    text = write_subcircuit(new_name, ports, body)
    lines = text.splitlines()
    lines.insert(found[0] + 2, source.format(inside=inside, outside=net))
    return "\n".join(lines) + "\n"
