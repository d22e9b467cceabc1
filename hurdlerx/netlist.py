# ==============================================================================
# netlist.py    SPICE hierarchy reader and flattener
# ==============================================================================
"""Flatten the lane to kit devices with ngspice's node names."""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[;$].*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def element(words):
    plain = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() in "xm" and plain:
        return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()
    return words[0].lower(), [node.lower() for node in plain[:2]], ""


def read(paths):
    """Subcircuits and top-level elements of the files, in order."""
    subcircuits, top, inside = {}, [], None
    for path in paths:
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", Path(path).read_text())
        for line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first == ".include":
                more, extra = read([words[1].strip("'\"")])
                subcircuits.update(more)
                top.extend(extra)
            elif first == ".subckt":
                inside = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
            elif first.startswith(".ends"):
                subcircuits[inside.name] = inside
                inside = None
            elif first.startswith("."):
                continue
            else:
                (inside.elements if inside else top).append(element(words))
    return subcircuits, top


def flatten(elements, subcircuits, prefix="", nodes=None):
    """Yield (instance, model, {pin: node}) for every kit device under the elements."""
    nodes = nodes or {}

    def name_of(node):
        if node in ("0", "gnd"):
            return "0"
        return nodes.get(node, f"{prefix}{node}")

    for instance, pins, model in elements:
        if model in KIT_DEVICES:
            yield prefix + instance, model, dict(zip(KIT_DEVICES[model], map(name_of, pins)))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(inner.ports) != len(pins):
                raise ValueError(f"{prefix}{instance}: {len(pins)} nodes for the {len(inner.ports)} ports of {model}")
            yield from flatten(inner.elements, subcircuits, f"{prefix}{instance}.",
                               dict(zip(inner.ports, map(name_of, pins))))


def instances(elements, subcircuits, prefix="", nodes=None):
    """Yield (path, subcircuit, {port: node}) for every subcircuit instance under the elements."""
    nodes = nodes or {}

    def name_of(node):
        return "0" if node in ("0", "gnd") else nodes.get(node, f"{prefix}{node}")

    for instance, pins, model in elements:
        if model in subcircuits:
            inner = subcircuits[model]
            mapping = dict(zip(inner.ports, map(name_of, pins)))
            yield prefix + instance, model, mapping
            yield from instances(inner.elements, subcircuits, f"{prefix}{instance}.", mapping)
