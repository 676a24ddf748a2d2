"""Largest |V_GS| and |V_DS| of every hv device in the stress record, with each one over the rating."""
import os
import re
import sys
from pathlib import Path

import numpy as np

RATING = 3.3
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(path):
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
    """Subcircuits (ports, instances) and the top-level instances of the deck."""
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


def flatten(subcircuits, instances, prefix, mapping, found):
    for name, nodes, cell in instances:
        path = f"{prefix}{name}"
        nets = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}{node}")
                for node in nodes]
        if cell in DEVICES:
            found.append((path, cell, nets))
        elif cell in subcircuits:
            ports, body = subcircuits[cell]
            if len(ports) != len(nets):
                raise SystemExit(f"post_stress: {path} has {len(nets)} nodes, {cell} has {len(ports)}")
            flatten(subcircuits, body, f"{path}.", dict(zip(ports, nets)), found)


def read_record(path):
    """Node voltages of a wrdata 'all' record; branch currents and repeated scales are dropped."""
    with open(path, encoding="utf-8") as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"post_stress: {path} is empty, truncated or garbled")
    data = np.array(rows, dtype=float)
    keep = {}
    for index, name in enumerate(names):
        if index and (name == "time" or "#" in name):
            continue
        keep.setdefault(name.lower(), data[:, index])
    return keep


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    subcircuits, top = read_netlist([folder / "cells.spice", folder / "run.sp"])
    top = [instance for instance in top if instance[0] == "xdut"]
    devices = []
    flatten(subcircuits, top, "", {}, devices)
    if not devices:
        raise SystemExit("post_stress: no hv device found under xdut")

    record = read_record(folder / "stress.txt")
    record["0"] = np.zeros_like(record["time"])

    worst_gs = worst_ds = 0.0
    over = 0
    for path, cell, (drain, gate, source, _bulk) in devices:
        missing = [net for net in (drain, gate, source) if net not in record]
        if missing:
            raise SystemExit(f"post_stress: {path} net {missing[0]} is not in the record")
        vgs = float(np.max(np.abs(record[gate] - record[source])))
        vds = float(np.max(np.abs(record[drain] - record[source])))
        worst_gs = max(worst_gs, vgs)
        worst_ds = max(worst_ds, vds)
        if max(vgs, vds) > RATING:
            over += 1
            print(f"# {path} ({cell}): V_GS {vgs:.3f} V, V_DS {vds:.3f} V")
    print(f"devices = {len(devices)}")
    print(f"max_vgs_v = {worst_gs:.4f}")
    print(f"max_vds_v = {worst_ds:.4f}")
    print(f"devices_over_rating = {over}")


if __name__ == "__main__":
    main()
