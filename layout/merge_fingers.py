"""Merge the one-finger MOS of a Magic extraction into multi-finger devices.

Magic writes one MOS instance a finger, and every bench pays for each of them. Fingers
that share all four nets, the model, the length and the finger width become one device
with the summed width, ng the finger count and the summed junction areas and perimeters,
which is the form of the schematic. Each merged device then takes one mismatch draw for
its whole area, as the schematic's own device does; merging with m would give every copy
the same draw. Devices with all four terminals on one net carry no current and no charge,
so they are dropped, and so are resistors with all three on one net. Capacitors, the other
resistors and every other element pass unchanged.

python3 layout/merge_fingers.py EXTRACTED MERGED
"""
import argparse
import sys
from pathlib import Path

from cdl import MOS_MODELS, NetlistError, logical_lines, spice_number, split_params

JUNCTION = ("ad", "as", "pd", "ps")
# the kit's three-terminal resistors, whose shorted dummy ends are dropped like MOS dummies
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")


def mos_line(words, where):
    """Nets (d, g, s, b), model and parameters of one MOS instance line."""
    positional, params = split_params(words, where)
    if len(positional) != 6:
        raise NetlistError(f"{where}: a MOS line needs a name, four nets and a model")
    name, drain, gate, source, bulk, model = positional
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    if params.get("ng", "1") not in ("1", "1.0"):
        raise NetlistError(f"{where}: {name} has ng={params['ng']}, and only single fingers are merged")
    if params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{where}: {name} has m={params['m']}")
    return name, (drain, gate, source, bulk), model.lower(), params


def number(text, where):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None


def fmt(value):
    return f"{value:.6g}"


def merge(path):
    """Text of the merged netlist, and (fingers read, devices written, dummies dropped)."""
    groups = {}
    order = []
    kept = []
    fingers = dropped = 0
    inside = False
    for line_number, line in logical_lines(path):
        where = f"{path}:{line_number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
        elif head == ".ends":
            kept.append(("devices", None))
            inside = False
        if head.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            name, nets, model, params = mos_line(words, where)
            fingers += 1
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                dropped += 1
                continue
            width = number(params["w"], where)
            key = (model, params["l"], round(width * 1e12), gate, bulk, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"model": model, "l": params["l"], "gate": gate, "bulk": bulk,
                               "first": (drain, source), "width": 0.0, "count": 0,
                               "area": {}, "perimeter": {}, "rest": {}}
                order.append(key)
            group = groups[key]
            group["width"] += width
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(params.get(area, "0"), where)
                group["perimeter"][net] = (group["perimeter"].get(net, 0.0)
                                           + number(params.get(perimeter, "0"), where))
            for key_, value in params.items():
                if key_ in ("w", "l", "ng", "m", *JUNCTION):
                    continue
                if group["rest"].setdefault(key_, value) != value:
                    raise NetlistError(f"{where}: {name} has {key_}={value}, its group {group['rest'][key_]}")
            continue
        if head.startswith("x") and len(words) > 4 and words[4].lower() in RESISTOR_MODELS:
            if words[1] == words[2] == words[3]:
                dropped += 1
                continue
        kept.append(("line", line))

    if inside:
        raise NetlistError(f"{path}: .subckt is never closed")
    if not any(kind == "devices" for kind, _ in kept):
        raise NetlistError(f"{path}: no .ends to write the devices before")

    devices = []
    for index, key in enumerate(order):
        group = groups[key]
        drain, source = group["first"]
        # the bulk's own net is the source where a finger touches it
        if drain == group["bulk"] and source != group["bulk"]:
            drain, source = source, drain
        if drain == source:
            area = {drain: group["area"][drain] / 2}
            perimeter = {drain: group["perimeter"][drain] / 2}
        else:
            area, perimeter = group["area"], group["perimeter"]
        rest = "".join(f" {key_}={value}" for key_, value in group["rest"].items())
        devices.append(
            f"XM{index} {drain} {group['gate']} {source} {group['bulk']} {group['model']}"
            f" w={fmt(group['width'])} l={group['l']} ng={group['count']}"
            f" ad={fmt(area[drain])} pd={fmt(perimeter[drain])}"
            f" as={fmt(area[source])} ps={fmt(perimeter[source])}{rest}")

    out = []
    for kind, line in kept:
        if kind == "devices":
            out.extend(devices)
        else:
            out.append(line)
    return "\n".join(out) + "\n", (fingers, len(devices), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of a Magic extraction")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        text, (fingers, devices, dropped) = merge(args.extracted)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"merge_fingers: {args.extracted} holds no MOS", file=sys.stderr)
        return 1
    header = (f"* Generated by layout/merge_fingers.py from {args.extracted}: {fingers} fingers"
              f" into {devices} devices, {dropped} shorted dummies dropped\n")
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(header + text, encoding="utf-8")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
