"""Reading a simulated SPICE netlist: subcircuits, top-level instances and their flattened leaves."""
from pathlib import Path


def logical_lines(path):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in Path(path).read_text(encoding="utf-8", errors="replace").splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Subcircuits {name: (ports, instances)} and the top-level instances of the files."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                instance = (keyword, nodes[:-1], nodes[-1])
                (subcircuits[current][1] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", mapping=None, found=None):
    """Leaf instances (path, cell, nets) under instances, with nets named as ngspice names them."""
    mapping = mapping or {}
    found = [] if found is None else found
    for name, nodes, cell in instances:
        path = f"{prefix}{name}"
        nets = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}{node}")
                for node in nodes]
        if cell in subcircuits:
            ports, body = subcircuits[cell]
            if len(ports) != len(nets):
                raise SystemExit(f"netlist: {path} has {len(nets)} nodes, {cell} has {len(ports)}")
            flatten(subcircuits, body, f"{path}.", dict(zip(ports, nets)), found)
        else:
            found.append((path, cell, nets))
    return found
