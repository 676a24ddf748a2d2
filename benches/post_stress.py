"""Voltages across the hv devices and node excursions past the rails in the stress record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip.netlist import flatten, read_netlist  # noqa: E402

RATING = 3.3
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
DUT = "xdut"


def rails(subcircuits, instance):
    """The nets that feed the DUT's vdda and vssa ports."""
    _name, nodes, cell = instance
    ports = subcircuits[cell][0]
    if "vdda" not in ports or "vssa" not in ports:
        raise SystemExit(f"post_stress: {cell} has no vdda and vssa ports")
    return nodes[ports.index("vdda")], nodes[ports.index("vssa")]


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


def stress(subcircuits, top, record):
    """Figures and the lines naming each device over its rating."""
    duts = [instance for instance in top if instance[0] == DUT]
    if not duts:
        raise SystemExit(f"post_stress: no instance {DUT} in the deck")
    leaves = flatten(subcircuits, duts)
    devices = [leaf for leaf in leaves if leaf[1] in DEVICES]
    if not devices:
        raise SystemExit(f"post_stress: no hv device found under {DUT}")

    record = dict(record)
    record["0"] = np.zeros_like(record["time"])
    high, low = rails(subcircuits, duts[0])
    for net in (high, low):
        if net not in record:
            raise SystemExit(f"post_stress: rail {net} is not in the record")
    supply = record[high] - record[low]

    # every net that a leaf under the DUT touches, except the rails themselves
    nets = sorted({net for _path, _cell, leaf_nets in leaves for net in leaf_nets} - {high, low})
    past_rail, past_node = -np.inf, None
    for net in nets:
        if net not in record:
            raise SystemExit(f"post_stress: net {net} is not in the record")
        excursion = float(np.max(np.maximum(record[net] - record[high], record[low] - record[net])))
        if excursion > past_rail:
            past_rail, past_node = excursion, net
    if past_node is None:
        raise SystemExit(f"post_stress: no net under {DUT} is in the record")

    lines = []
    worst_gs = worst_ds = 0.0
    over_supply, over_device = -np.inf, None
    over = 0
    for path, cell, terminals in devices:
        if len(terminals) != 4:
            raise SystemExit(f"post_stress: {path} has {len(terminals)} terminals, not 4")
        missing = [net for net in terminals if net not in record]
        if missing:
            raise SystemExit(f"post_stress: {path} net {missing[0]} is not in the record")
        drain, gate, source, _bulk = (record[net] for net in terminals)
        vgs = float(np.max(np.abs(gate - source)))
        vds = float(np.max(np.abs(drain - source)))
        spread = np.ptp(np.array([record[net] for net in terminals]), axis=0)
        excess = float(np.max(spread - supply))
        worst_gs = max(worst_gs, vgs)
        worst_ds = max(worst_ds, vds)
        if excess > over_supply:
            over_supply, over_device = excess, path
        if max(vgs, vds) > RATING:
            over += 1
            lines.append(f"# {path} ({cell}): V_GS {vgs:.3f} V, V_DS {vds:.3f} V")

    lines.append(f"# furthest past a rail: {past_node}, {past_rail:.3f} V")
    lines.append(f"# most across an hv device beyond the supply: {over_device}, {over_supply:.3f} V")
    figures = {
        "devices": len(devices),
        "max_vgs_v": worst_gs,
        "max_vds_v": worst_ds,
        "devices_over_rating": over,
        "past_rail_v": past_rail,
        "over_supply_v": over_supply,
    }
    return figures, lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    subcircuits, top = read_netlist([folder / "cells.spice", folder / "run.sp"])
    figures, lines = stress(subcircuits, top, read_record(folder / "stress.txt"))
    for line in lines:
        print(line)
    print(f"devices = {figures['devices']}")
    for name in ("max_vgs_v", "max_vds_v"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"devices_over_rating = {figures['devices_over_rating']}")
    for name in ("past_rail_v", "over_supply_v"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
