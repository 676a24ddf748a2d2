"""Schematic netlists in CDL for the kit's KLayout LVS, written from the project's SPICE subcircuits."""
import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Kit devices read here, and where the body of each MOS sits
MOS_MODELS = {
    "sg13_hv_nmos": "substrate", "sg13_lv_nmos": "substrate",
    "sg13_hv_pmos": "nwell", "sg13_lv_pmos": "nwell",
}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}
MOS_PARAMETERS = {"w", "l", "ng", "m"}
RESISTOR_PARAMETERS = {"w", "l", "m", "b", "ps"}

SUBSTRATE_NET = "sub"
WELL_SUFFIX = "_nwell"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
NUMBER_IN_EXPRESSION = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                                  re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    target: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    instances: list = field(default_factory=list)
    where: str = ""


@dataclass
class Device:
    """One CDL element: letter M or R, its nets in CDL order, and its sizes as CDL text."""
    letter: str
    name: str
    model: str
    nets: list
    params: dict


@dataclass
class Extraction:
    """The layout side as the kit's deck wrote it, unsimplified."""
    cell: str
    ports: list
    devices: list


# Numbers and parameter expressions

def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    value = float(found.group(1))
    return value * SCALE[found.group(2).lower()] if found.group(2) else value


def evaluate(text, scope, where):
    """A parameter value: a number, a parameter name, or an expression in braces or quotes."""
    text = text.strip()
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        expression = text[1:-1]
    elif NUMBER.match(text):
        return spice_number(text)
    else:
        expression = text
    python = NUMBER_IN_EXPRESSION.sub(lambda found: repr(spice_number(found.group(0))), expression.lower())
    try:
        tree = ast.parse(python.strip(), mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"{where}: '{node.id}' in '{text}' is no parameter here")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"{where}: cannot evaluate '{text}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetlistError(f"{where}: '{text}' divides by zero") from None


# Project SPICE

def logical_lines(path):
    """(line number, text) with comments dropped and continuation lines joined."""
    try:
        raw_lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    lines = []
    for number, raw in enumerate(raw_lines, 1):
        line = re.sub(r";.*$|\s\$\s.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def split_words(line):
    """Words of a line, with 'key = value' closed up and braced expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current = [], 0, ""
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        elif not character.isspace():
            current += character
    if depth:
        raise NetlistError("unbalanced braces")
    if current:
        words.append(current)
    return words


def split_params(words, where):
    """Positional words, then key=value pairs; a positional word after a pair is a slip."""
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"{where}: cannot read '{word}'")
            if key.lower() in params:
                raise NetlistError(f"{where}: {key} is given twice")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, params


def read_subcircuits(paths):
    """Every subcircuit of the files, by lower-case name."""
    subcircuits, current = {}, None
    if not paths:
        raise NetlistError("no SPICE files given")
    for path in paths:
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            try:
                words = split_words(line)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                positional, defaults = split_params([word for word in words[1:] if word.lower() != "params:"], where)
                if not positional:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = positional[0].lower()
                if name in subcircuits:
                    raise NetlistError(f"{where}: {name} is defined twice (also {subcircuits[name].where})")
                ports = [port.lower() for port in positional[1:]]
                if len(set(ports)) != len(ports):
                    raise NetlistError(f"{where}: {name} names a port twice")
                current = Subcircuit(name, ports, defaults, where=where)
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1].lower() != current.name:
                    raise NetlistError(f"{where}: .ends {words[1]} closes {current.name}")
                subcircuits[current.name] = current
                current = None
            elif keyword == ".end":
                continue
            elif keyword.startswith("."):
                raise NetlistError(f"{where}: {words[0]} is not read here")
            elif not current:
                raise NetlistError(f"{where}: {words[0]} stands outside a subcircuit")
            else:
                positional, params = split_params(words[1:], where)
                if keyword[0] != "x":
                    # refused only when the cell being written reaches it
                    current.instances.append(Instance(words[0], [], "", {}, where))
                    continue
                if len(positional) < 2:
                    raise NetlistError(f"{where}: {words[0]} names no nodes")
                current.instances.append(Instance(words[0], [node.lower() for node in positional[:-1]],
                                                  positional[-1].lower(), params, where))
        if current:
            raise NetlistError(f"{path}: {current.name} has no .ends")
    return subcircuits


def flat_devices(subcircuits, cell):
    """Ports of cell and its kit devices, flattened, with instance paths joined by dots."""
    cell = cell.lower()
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the SPICE files")
    top = subcircuits[cell]
    devices, names = [], set()

    def expand(subcircuit, prefix, nets, scope, stack):
        for instance in subcircuit.instances:
            local = [nets.get(node, f"{prefix}{node}") for node in instance.nodes]
            path = f"{prefix}{instance.name}"
            if not instance.target:
                raise NetlistError(f"{instance.where}: {instance.name} has no device in the layout "
                                   f"(only X lines of kit devices and subcircuits are read)")
            if instance.target in subcircuits:
                child = subcircuits[instance.target]
                if child.name in stack:
                    raise NetlistError(f"{instance.where}: {child.name} calls itself")
                if len(instance.nodes) != len(child.ports):
                    raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                       f"{child.name} has {len(child.ports)} ports")
                unknown = sorted(set(instance.params) - set(child.defaults))
                if unknown:
                    raise NetlistError(f"{instance.where}: {child.name} has no parameter {', '.join(unknown)}")
                given = {key: evaluate(value, scope, instance.where) for key, value in instance.params.items()}
                inner = parameter_scope(child, given)
                expand(child, f"{path}.", dict(zip(child.ports, local)), inner, stack + [child.name])
            elif instance.target in MOS_MODELS or instance.target in RESISTOR_MODELS:
                if path.lower() in names:
                    raise NetlistError(f"{instance.where}: {path} is named twice")
                names.add(path.lower())
                devices.append(kit_device(instance, path, local, scope))
            else:
                raise NetlistError(f"{instance.where}: {instance.name} calls {instance.target}, "
                                   f"which is neither a subcircuit nor a kit device read here")

    expand(top, "", {port: port for port in top.ports}, parameter_scope(top, {}), [top.name])
    return top.ports, devices


def parameter_scope(subcircuit, given):
    """Parameters of a subcircuit: the values given on its call, else its defaults in order."""
    scope = dict(given)
    for key, value in subcircuit.defaults.items():
        if key not in given:
            scope[key] = evaluate(value, scope, subcircuit.where)
    return scope


def kit_device(instance, path, nets, scope):
    model, where = instance.target, instance.where
    mos = model in MOS_MODELS
    count, allowed = (4, MOS_PARAMETERS) if mos else (3, RESISTOR_PARAMETERS)
    if len(nets) != count:
        raise NetlistError(f"{where}: {instance.name} ({model}) has {len(nets)} nodes, the kit's device has {count}")
    unknown = sorted(set(instance.params) - allowed)
    if unknown:
        raise NetlistError(f"{where}: {instance.name} has parameters {', '.join(unknown)}, "
                           f"which the schematic netlist does not carry")
    values = {key: evaluate(value, scope, where) for key, value in instance.params.items()}
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {instance.name} has no {key}")
        if values[key] <= 0:
            raise NetlistError(f"{where}: {instance.name} has {key} = {values[key]:g}")
    params = {"w": micro(values["w"]), "l": micro(values["l"])}
    if mos:
        params["ng"] = whole(values.get("ng", 1), "ng", instance)
        params["m"] = whole(values.get("m", 1), "m", instance)
        return Device("M", path, model, nets, params)
    params["ps"] = micro(values.get("ps", 0.0))
    params["b"] = whole(values.get("b", 0), "b", instance, least=0)
    params["m"] = whole(values.get("m", 1), "m", instance)
    return Device("R", path, model, nets, params)


def micro(value):
    return f"{value * 1e6:.10g}u"


def whole(value, key, instance, least=1):
    if value != round(value) or value < least:
        raise NetlistError(f"{instance.where}: {instance.name} has {key} = {value:g}")
    return str(int(round(value)))


# Layout side

def read_extraction(path):
    """The single flat circuit of a netlist that the kit's deck extracted."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    lines = []
    for raw in text.splitlines():
        if not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circuits = []
    for line in lines:
        words = [re.sub(r"\\(.)", r"\1", word) for word in line.split()]
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            circuits.append(Extraction(words[1].lower(), [word.lower() for word in words[2:]], []))
        elif keyword == ".ENDS":
            continue
        elif not circuits:
            raise NetlistError(f"{path}: '{line}' stands outside a circuit")
        elif keyword[0] == "X":
            raise NetlistError(f"{path}: {words[0]} is a subcircuit call; the layout must be extracted flat")
        else:
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise NetlistError(f"{path}: cannot read '{line}'")
            circuits[-1].devices.append(Device(keyword[0], words[0], positional[-1].lower(),
                                               [net.lower() for net in positional[:-1]],
                                               {key.lower(): value for key, value in params.items()}))
    if len(circuits) != 1:
        raise NetlistError(f"{path}: {len(circuits)} circuits, one flat circuit expected")
    return circuits[0]


def layout_ties(cell, ports, devices, extraction):
    """Bodies moved onto the substrate and well nets, with the taps and tied-off dummies of the layout.

    The taps' count and sizes and the dummies come from the layout, but every well and tie must
    match a body net of the schematic, so a missing tie or a well on the wrong net still fails.
    """
    if extraction.cell != cell:
        raise NetlistError(f"the extraction is of {extraction.cell}, not {cell}")
    nets = set(ports) | {net for device in devices for net in device.nets}

    # schematic bodies
    substrate_bodies, well_bodies = set(), set()
    for device in devices:
        if device.letter == "R" or MOS_MODELS[device.model] == "substrate":
            substrate_bodies.add(device.nets[-1])
        else:
            well_bodies.add(device.nets[-1])
    if len(substrate_bodies) > 1:
        raise NetlistError(f"substrate bodies are on {', '.join(sorted(substrate_bodies))}, "
                           f"but the cell has one substrate")
    clash = sorted(({SUBSTRATE_NET} | {net + WELL_SUFFIX for net in well_bodies}) & nets)
    if clash:
        raise NetlistError(f"the schematic uses the net name {clash[0]}, which is kept for a body")

    # taps of the layout
    ptaps = [device for device in extraction.devices if device.model == "ptap1"]
    ntaps = [device for device in extraction.devices if device.model == "ntap1"]
    substrates = {tap.nets[1] for tap in ptaps}
    if len(substrates) > 1:
        raise NetlistError(f"ptap1 taps sit on {len(substrates)} separate substrate nets")
    layout_substrate = substrates.pop() if substrates else None
    if substrate_bodies and not ptaps:
        raise NetlistError(f"no ptap1 in the layout ties the substrate to {min(substrate_bodies)}")
    substrate_tie = min(substrate_bodies) if substrate_bodies else None
    if ptaps and not substrate_tie:
        substrate_tie = ptaps[0].nets[0]
        if substrate_tie not in nets:
            raise NetlistError(f"ptap1 ties the substrate to {substrate_tie}, which the schematic does not name")

    well_of = {}
    for tap in ntaps:
        well_of.setdefault(tap.nets[1], set()).add(tap.nets[0])
    well_net, layout_well = {}, {}
    for well, ties in sorted(well_of.items()):
        if len(ties) > 1:
            raise NetlistError(f"one NWell is tied to {', '.join(sorted(ties))}")
        tie = ties.pop()
        if tie not in nets:
            raise NetlistError(f"ntap1 ties an NWell to {tie}, which the schematic does not name")
        if tie in layout_well:
            raise NetlistError(f"two NWells are tied to {tie}; the schematic does not say which PMOS sits in which")
        layout_well[tie] = well
        well_net[well] = tie + WELL_SUFFIX
    untied = sorted(well_bodies - set(layout_well))
    if untied:
        raise NetlistError(f"no ntap1 in the layout ties an NWell to {untied[0]}")

    # bodies onto the substrate and the wells
    moved = []
    for device in devices:
        if device.letter == "M" and MOS_MODELS[device.model] == "nwell":
            body = device.nets[-1] + WELL_SUFFIX
        else:
            body = SUBSTRATE_NET
        moved.append(Device(device.letter, device.name, device.model, device.nets[:-1] + [body], device.params))

    added = []
    for index, tap in enumerate(ptaps, 1):
        added.append(Device("R", f"ptap{index}", "ptap1", [substrate_tie, SUBSTRATE_NET], tap_params(tap)))
    for index, tap in enumerate(ntaps, 1):
        added.append(Device("R", f"ntap{index}", "ntap1", [tap.nets[0], well_net[tap.nets[1]]], tap_params(tap)))

    # Tied-off dummies have every terminal but the body on the net that ties their body, so they
    # carry no current. The layout's are copied unless the schematic lists its own, which would
    # count them twice. Any other layout device is left to the compare.
    listed = [device for device in devices if len(set(device.nets)) == 1]
    dummies = 0
    for device in [] if listed else extraction.devices:
        if device.letter == "M" and device.model in MOS_MODELS and len(device.nets) == 4:
            drain, gate, source, body = device.nets
            if MOS_MODELS[device.model] == "substrate":
                tied = drain == gate == source == substrate_tie and body == layout_substrate
                cdl_body = SUBSTRATE_NET
            else:
                tied = drain == gate == source and layout_well.get(drain) == body
                cdl_body = well_net.get(body)
            if tied:
                dummies += 1
                added.append(Device("M", f"dummy{dummies}", device.model, [drain] * 3 + [cdl_body],
                                    {**sizes(device, ("w", "l")), "ng": "1", "m": "1"}))
        elif device.letter == "R" and device.model in RESISTOR_MODELS and len(device.nets) == 3:
            first, second, body = device.nets
            if first == second == substrate_tie and body == layout_substrate:
                dummies += 1
                added.append(Device("R", f"dummy{dummies}", device.model, [first, first, SUBSTRATE_NET],
                                    sizes(device, ("w", "l", "ps", "b", "m"))))
    return moved + added


def tap_params(tap):
    found = sizes(tap, ("a", "p"))
    return {"A": found["a"], "P": found["p"]}


def sizes(device, keys):
    """Sizes of an extracted device, as the deck wrote them."""
    missing = [key for key in keys if key not in device.params]
    if missing:
        raise NetlistError(f"the extracted {device.model} {device.name} has no {', '.join(missing)}")
    return {key: device.params[key] for key in keys}


# CDL

def cdl_text(cell, ports, devices, title):
    lines = [f"* {title}", "", f".SUBCKT {cell} {' '.join(ports)}"]
    for device in devices:
        sizes = " ".join(f"{key}={value}" for key, value in device.params.items())
        line = f"{device.letter}{device.name} {' '.join(device.nets)} {device.model} {sizes}"
        lines.append(line)
    lines += [".ENDS", ""]
    return "\n".join(lines)


def schematic_cdl(spice_paths, cell, extracted):
    """CDL text of cell, its bodies tied as the layout in the extracted netlist ties them, and a count."""
    cell = cell.lower()
    subcircuits = read_subcircuits(spice_paths)
    ports, devices = flat_devices(subcircuits, cell)
    if not devices:
        raise NetlistError(f"{cell} holds no kit device")
    tied = layout_ties(cell, ports, devices, read_extraction(extracted))
    added = tied[len(devices):]
    count = [f"{len(devices)} schematic devices"]
    for kind in ("ptap", "ntap", "dummy"):
        count.append(f"{sum(device.name.startswith(kind) for device in added)} {kind}")
    return cdl_text(cell, ports, tied, f"{cell}: schematic for the kit's KLayout LVS"), ", ".join(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("spice", nargs="+", help="SPICE files with the subcircuits")
    parser.add_argument("--extracted", required=True, help="unsimplified netlist that the kit's deck extracted")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text, count = schematic_cdl(args.spice, args.cell, args.extracted)
    except NetlistError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"cdl: {args.out}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
