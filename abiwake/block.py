"""Copies of the block's top cell with inner nets brought out or rewired, for the loop questions"""

import re

from .celltest import joined
from .errors import InputError

TOP = "relax_osc"
NET = re.compile(r"[A-Za-z_][\w.#]*")


def top_cell(text, top=TOP):
    """(ports, instances) of the top subcircuit, each instance as (name, nodes, cell, parameters).

    Only subcircuit instances are allowed in the top, since the block places cells and nothing else.
    """
    ports, found, inside = None, [], False
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            if ports is not None:
                raise InputError(f"the netlist defines the subcircuit {top} twice")
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if words[0][0] not in "xX":
            raise InputError(f"the top cell {top} holds {words[0]}, which is not a cell instance")
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        if len(nodes) < 2:
            raise InputError(f"the instance {words[0]} of {top} names no nodes")
        found.append((words[0], nodes[:-1], nodes[-1], parameters))
    if ports is None:
        raise InputError(f"the netlist has no subcircuit {top}")
    if inside:
        raise InputError(f"the subcircuit {top} has no .ends")
    if not found:
        raise InputError(f"the top cell {top} places no cell")
    return ports, found


def nets(text, top=TOP):
    """Every net that the top cell's instances or ports name."""
    ports, found = top_cell(text, top)
    return set(ports) | {node for _, nodes, _, _ in found for node in nodes}


def copy(text, name, expose=(), rewire=None, cells=None, top=TOP):
    """The top cell as the subcircuit name, with inner nets added to its ports.

    expose lists nets added as ports after the top's own, in that order; each must be a net of the copy.
    rewire maps an instance to {old net: new net}, and every node of that instance on the old net moves to
    the new one. cells maps an instance to (cell, extra nodes): the instance places that cell instead, with
    the extra nodes after its own. Every named instance and net must exist, so a renamed net in the
    netlist fails the copy rather than leaving a loop closed.
    """
    rewire, cells = dict(rewire or {}), dict(cells or {})
    ports, found = top_cell(text, top)
    names = {instance for instance, _, _, _ in found}
    unknown = sorted((set(rewire) | set(cells)) - names)
    if unknown:
        raise InputError(f"the top cell {top} has no instance {', '.join(unknown)}")
    if not NET.fullmatch(name):
        raise InputError(f"{name!r} is not a subcircuit name")

    # Rewire and swap each instance
    lines = []
    for instance, nodes, cell, parameters in found:
        moves = rewire.get(instance, {})
        absent = [net for net in moves if net not in nodes]
        if absent:
            raise InputError(f"the instance {instance} of {top} has no net {', '.join(absent)}")
        nodes = [moves.get(node, node) for node in nodes]
        if instance in cells:
            cell, extra = cells[instance]
            nodes = nodes + list(extra)
        lines.append(" ".join([instance, *nodes, cell, *parameters]))

    # Bring the named nets out
    known = set(ports) | {node for line in lines for node in line.split()[1:]}
    expose = list(expose)
    for net in expose:
        if not NET.fullmatch(net):
            raise InputError(f"{net!r} is not a net name")
        if net not in known:
            raise InputError(f"the copy of {top} has no net {net} to bring out")
        if net in ports:
            raise InputError(f"{net} is already a port of {top}")
    if len(set(expose)) != len(expose):
        raise InputError("a net is brought out twice")
    return "\n".join([" ".join([".subckt", name, *ports, *expose]), *lines, ".ends"]) + "\n"


def cell_copy(text, cell, name, edit, ports=(), tail=()):
    """The subcircuit cell as the subcircuit name, with ports added after its own.

    edit(words) takes the words of each element line and returns the lines that stand for it, and the tail
    lines go before .ends. Comment lines are kept as they are.
    """
    lines, inside = [], False
    for line in joined(text):
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                lines.append(" ".join([".subckt", name, *words[2:], *ports]))
            continue
        if words and words[0].lower() == ".ends":
            return "\n".join([*lines, *tail, ".ends"]) + "\n"
        lines += edit(words) if words and not words[0].startswith("*") else [line]
    raise InputError(f"the netlist has no subcircuit {cell} with an .ends")
