"""Flat list of the kit MOS in a hierarchy of our own SPICE subcircuits, with their nodes as ngspice names them."""
import re
from dataclasses import dataclass

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (instance name, nodes, master)


@dataclass
class Device:
    path: str
    kind: str  # "n" or "p"
    master: str
    drain: str
    gate: str
    source: str
    body: str


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing before it: {raw[:60]!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(texts):
    """Every .subckt in the texts; the first definition of a name wins, as in ngspice."""
    found, stack = {}, []
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                stack.append(Subcircuit(words[1], ports, []))
            elif words[0] == ".ends":
                if not stack:
                    raise NetlistError(f".ends with no .subckt open")
                done = stack.pop()
                found.setdefault(done.name, done)
            elif words[0][0] == "x" and stack:
                plain = [word for word in words[1:] if "=" not in word and word != "params:"]
                if not plain:
                    raise NetlistError(f"an instance with no master: {line[:60]!r}")
                stack[-1].instances.append((words[0], plain[:-1], plain[-1]))
    if stack:
        raise NetlistError(f".subckt {stack[-1].name} is never closed")
    return found


def flatten(subcircuits, top_instances, prefix=""):
    """The kit MOS under the given (name, nodes, master) instances, with hierarchical node names."""
    devices = []
    for name, nodes, master in top_instances:
        path = prefix + name
        if MOS.match(master):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS with {len(nodes)} nodes")
            devices.append(Device(path, MOS.match(master)[1], master, *nodes))
            continue
        if master not in subcircuits:
            continue  # a kit cell, resistor or capacitor
        child = subcircuits[master]
        if len(child.ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for {master}, which has {len(child.ports)} ports")
        binding = dict(zip(child.ports, nodes))

        def outer(node):
            return node if ground(node) else binding.get(node, f"{path}.{node}")

        inner = [(instance, [outer(node) for node in inner_nodes], inner_master) for instance, inner_nodes, inner_master in child.instances]
        devices += flatten(subcircuits, inner, path + ".")
    return devices


def ground(node):
    return node in ("0", "gnd")
