"""Radial-trip pre12 layout: pre1 and pre2 drawn as one cell with the kit's PCells."""
import os
import sys

import klayout.db as db

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# Device table, mirroring circuits/pre1.spice and circuits/pre2.spice. Widths are totals in um,
# as in the schematics. Each device is drawn as `parts` PCells of ng/parts fingers, or as PCells
# of the finger counts that `parts` lists (a one-finger device splits by width). RLOAD_L is
# pre1's rload_l.
PORTS = "vp vn o2p o2n c0b c1b nbias nsw ncas pbias psw pcas eb vdda vssa".split()
SWITCH_GATE = {"x1": "c0b", "x2": "c1b"}
RLOAD_L = 570.0
RLOAD_W = 0.5
RLOAD_SEGMENTS = 16

DEVICES = {
    # pre1 input pairs and current switches
    "XMN1A": dict(type="n", w=64, l=0.6, ng=8, parts=2, d="fb", g="vp", s="tn"),
    "XMN1B": dict(type="n", w=64, l=0.6, ng=8, parts=2, d="fa", g="vn", s="tn"),
    "XMNT": dict(type="n", w=4.8, l=1.2, ng=2, parts=1, d="tn", g="nbias", s="vssa"),
    "XMNSA": dict(type="n", w=48, l=0.6, ng=6, parts=2, d="fa", g="nsw", s="tn"),
    "XMNSB": dict(type="n", w=48, l=0.6, ng=6, parts=2, d="fb", g="nsw", s="tn"),
    "XMNSR": dict(type="n", w=32, l=0.6, ng=4, parts=2, d="hn", g="nsw", s="tn"),
    "XMP1A": dict(type="p", w=128, l=0.5, ng=16, parts=2, d="gb", g="vp", s="tp"),
    "XMP1B": dict(type="p", w=128, l=0.5, ng=16, parts=2, d="ga", g="vn", s="tp"),
    "XMPT": dict(type="p", w=12.8, l=1.2, ng=4, parts=1, d="tp", g="pbias", s="vdda"),
    "XMPSA": dict(type="p", w=112, l=0.5, ng=14, parts=2, d="ga", g="psw", s="tp"),
    "XMPSB": dict(type="p", w=112, l=0.5, ng=14, parts=2, d="gb", g="psw", s="tp"),
    "XMPSR": dict(type="p", w=32, l=0.5, ng=4, parts=2, d="hp", g="psw", s="tp"),
    # pre1 boost near 0 V
    "XMPH": dict(type="p", w=4, l=1.2, ng=1, parts=1, d="hn", g="hn", s="vdda"),
    "XMPK": dict(type="p", w=24, l=1.2, ng=6, parts=1, d="tp", g="hn", s="vdda"),
    "XMPX": dict(type="p", w=2, l=1.2, ng=1, parts=1, d="hx", g="hn", s="vdda"),
    "XMNXD": dict(type="n", w=2, l=2.4, ng=1, parts=1, d="hx", g="hx", s="vssa"),
    "XMNXA": dict(type="n", w=14, l=2.4, ng=8, parts=4, d="ga", g="hx", s="vssa"),
    "XMNXB": dict(type="n", w=14, l=2.4, ng=8, parts=4, d="gb", g="hx", s="vssa"),
    # pre1 boost near vdda
    "XMNH": dict(type="n", w=4, l=2.4, ng=1, parts=1, d="hp", g="hp", s="vssa"),
    "XMNK": dict(type="n", w=24, l=2.4, ng=6, parts=1, d="tn", g="hp", s="vssa"),
    "XMNY": dict(type="n", w=2, l=2.4, ng=1, parts=1, d="hy", g="hp", s="vssa"),
    "XMPYD": dict(type="p", w=2, l=1.2, ng=1, parts=1, d="hy", g="hy", s="vdda"),
    "XMPYA": dict(type="p", w=14, l=1.2, ng=8, parts=2, d="fa", g="hy", s="vdda"),
    "XMPYB": dict(type="p", w=14, l=1.2, ng=8, parts=2, d="fb", g="hy", s="vdda"),
    # pre1 folding sources, cascodes and sinks
    "XMPFA": dict(type="p", w=36.8, l=1.2, ng=10, parts=2, d="fa", g="pbias", s="vdda"),
    "XMPFB": dict(type="p", w=36.8, l=1.2, ng=10, parts=2, d="fb", g="pbias", s="vdda"),
    "XMPCA": dict(type="p", w=24, l=0.5, ng=6, parts=1, d="o1p", g="pcas", s="fa"),
    "XMPCB": dict(type="p", w=24, l=0.5, ng=6, parts=1, d="o1n", g="pcas", s="fb"),
    "XMNFA": dict(type="n", w=18.4, l=2.4, ng=5, parts=5, d="ga", g="nbias", s="vssa"),
    "XMNFB": dict(type="n", w=18.4, l=2.4, ng=5, parts=5, d="gb", g="nbias", s="vssa"),
    "XMNCA": dict(type="n", w=12, l=0.6, ng=3, parts=1, d="o1p", g="ncas", s="ga"),
    "XMNCB": dict(type="n", w=12, l=0.6, ng=3, parts=1, d="o1n", g="ncas", s="gb"),
    "XMX1": dict(type="n", w=6, l=1, ng=2, parts=1, d="x1", g="x1", s="vssa"),
    # pre1 pmos fold nodes held while disabled
    "XMEGA": dict(type="n", w=0.3, l=0.6, ng=1, parts=1, d="ga", g="eb", s="vssa"),
    "XMEGB": dict(type="n", w=0.3, l=0.6, ng=1, parts=1, d="gb", g="eb", s="vssa"),
    # pre2 pair and tail
    "XMNA": dict(type="n", w=5, l=1, ng=1, parts=2, d="o2n", g="o1p", s="t2"),
    "XMNB": dict(type="n", w=5, l=1, ng=1, parts=2, d="o2p", g="o1n", s="t2"),
    "XMNT2": dict(type="n", w=8, l=1.2, ng=4, parts=1, d="t2", g="nbias", s="vssa"),
    "XMET2": dict(type="n", w=0.3, l=0.6, ng=1, parts=1, d="t2", g="eb", s="vssa"),
    # pre2 loads, unit fingers of 0.4u/0.5u
    "XMDA": dict(type="p", w=5.2, l=0.5, ng=13, parts=[6, 7], d="o2p", g="o2p", s="vdda"),
    "XMDB": dict(type="p", w=5.2, l=0.5, ng=13, parts=[7, 6], d="o2n", g="o2n", s="vdda"),
    "XMBA": dict(type="p", w=0.8, l=0.5, ng=2, parts=2, d="o2p", g="o2n", s="vdda"),
    "XMBB": dict(type="p", w=0.8, l=0.5, ng=2, parts=2, d="o2n", g="o2p", s="vdda"),
    "XMX1A": dict(type="p", w=6, l=0.5, ng=15, parts=[7, 8], d="o2p", g="o2n", s="s1a"),
    "XMX1B": dict(type="p", w=6, l=0.5, ng=15, parts=[8, 7], d="o2n", g="o2p", s="s1b"),
    "XMX2A": dict(type="p", w=8.4, l=0.5, ng=21, parts=[10, 11], d="o2p", g="o2n", s="s2a"),
    "XMX2B": dict(type="p", w=8.4, l=0.5, ng=21, parts=[12, 9], d="o2n", g="o2p", s="s2b"),
    # pre2 switches
    "XMS1A": dict(type="p", w=10, l=0.5, ng=2, parts=1, d="s1a", g=SWITCH_GATE["x1"], s="vdda"),
    "XMS1B": dict(type="p", w=10, l=0.5, ng=2, parts=1, d="s1b", g=SWITCH_GATE["x1"], s="vdda"),
    "XMS2A": dict(type="p", w=10, l=0.5, ng=2, parts=1, d="s2a", g=SWITCH_GATE["x2"], s="vdda"),
    "XMS2B": dict(type="p", w=10, l=0.5, ng=2, parts=1, d="s2b", g=SWITCH_GATE["x2"], s="vdda"),
    # pre2 switch node pull-downs
    "XMR1A": dict(type="n", w=4, l=0.6, ng=1, parts=1, d="s1a", g=SWITCH_GATE["x1"], s="vssa"),
    "XMR1B": dict(type="n", w=4, l=0.6, ng=1, parts=1, d="s1b", g=SWITCH_GATE["x1"], s="vssa"),
    "XMR2A": dict(type="n", w=4, l=0.6, ng=1, parts=1, d="s2a", g=SWITCH_GATE["x2"], s="vssa"),
    "XMR2B": dict(type="n", w=4, l=0.6, ng=1, parts=1, d="s2b", g=SWITCH_GATE["x2"], s="vssa"),
}

# Device rows: the folding sinks under the rsil loads across the whole cell, the other NMOS rows
# beside the loads from the bottom up, then PMOS above both. A name stands for the next part of
# that device, "dummy:NAME" for a one-finger dummy of its part's size on the rail, "tap" for a
# substrate or well tie, and "tap:NAME" for a tie that fills the slot of one part of NAME. Ties
# are also added at the row ends and wherever devices run on past TAP_EVERY. The switch node
# pull-downs, listed last, stand on top of the other NMOS rows.
#
# Matched pairs are common-centroid. Most are mirrored about the middle of their group, ties
# included, and the rsil loads interleave ABBA with a dummy at each end. Odd finger counts need
# more than a mirror. The folding sinks (five unit fingers each) take eleven equal slots with a
# tie in the middle one, in the order ABBAB T AABAB, whose first moments balance. pre2's loads
# and cross pairs are drawn ABBA in two parts of unequal size, with ties placed between the
# parts so that the centroids agree within 0.05 um. The script prints every pair's residual.
ROWS = [
    ["dummy:XMN1A", "XMNSA", "XMN1A", "XMN1B", "XMNSB", "XMNSR", "tap", "XMNSR", "XMNSB", "XMN1B", "XMN1A", "XMNSA",
     "dummy:XMN1A", "tap", "XMNK", "XMNH", "XMNY"],
    ["XMNT", "XMNT2", "tap", "dummy:XMNA", "XMNA", "XMNB", "XMNB", "XMNA", "dummy:XMNA", "tap",
     "XMNCA", "XMNCB", "XMX1", "XMEGA", "XMEGB", "XMET2"],
    ["dummy:XMNXA", "XMNXA", "XMNXB", "tap", "XMNXB", "XMNXA", "tap",
     "XMNFA", "XMNFB", "XMNFB", "XMNFA", "XMNFB", "tap:XMNFA", "XMNFA", "XMNFA", "XMNFB", "XMNFA", "XMNFB",
     "tap", "XMNXA", "XMNXB", "tap", "XMNXB", "XMNXA", "dummy:XMNXA", "tap", "XMNXD"],
    ["XMPT", "tap", "XMPYA", "XMPFA", "tap", "XMPFB", "tap", "XMPYB", "XMPYB", "tap", "XMPFB", "tap", "XMPFA",
     "XMPYA", "tap", "XMPCA", "XMPCB", "XMS1A", "XMS1B", "XMS2A", "XMS2B", "XMPYD"],
    ["dummy:XMP1A", "XMPSA", "XMP1A", "tap", "XMP1B", "XMPSB", "XMPSR", "tap", "XMPSR", "XMPSB", "XMP1B", "tap",
     "XMP1A", "XMPSA", "dummy:XMP1A", "tap", "XMPK", "XMPH", "XMPX"],
    ["dummy:XMDA", "XMDA", "tap", "XMDB", "tap", "XMDB", "XMDA", "tap", "XMBA", "XMBB", "XMBB", "XMBA",
     "XMX1A", "tap", "XMX1B", "tap", "XMX1B", "XMX1A", "tap", "XMX2A", "tap", "XMX2B", "tap", "XMX2B", "XMX2A",
     "dummy:XMDA"],
    ["XMR1A", "XMR1B", "XMR2A", "XMR2B"],
]
# rows under the loads, and the pairs whose centroids are printed
BELOW_LOADS = [2]
MATCHED = [("XMN1A", "XMN1B"), ("XMNSA", "XMNSB"), ("XMP1A", "XMP1B"), ("XMPSA", "XMPSB"),
           ("XMPFA", "XMPFB"), ("XMPYA", "XMPYB"), ("XMNFA", "XMNFB"), ("XMNXA", "XMNXB"),
           ("XMNA", "XMNB"), ("XMDA", "XMDB"), ("XMBA", "XMBB"), ("XMX1A", "XMX1B"), ("XMX2A", "XMX2B")]
RSIL_ORDER = "ABBA" * (RLOAD_SEGMENTS // 2)
RSIL_ENDS = {"A": ("o1p", "x1"), "B": ("o1n", "x1")}

# Kit rules measured here on our own shapes
LU_B_MAX = 20.0
# layer, width above, parallel run above, least space beside
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24), ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24), ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24), ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24), ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# Drawing pitches, um
DEVICE_GAP = 0.8
TAP_GAP = 1.2
TAP_EVERY = 24.0
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.8
SPINE_PITCH = 0.8
RSIL_PITCH = 1.5
WELL_GAP = 3.0
COLUMN_GAP = 3.0

# Nets that swing rail to rail on a code change. Their spines stand NOISY_GAP from their
# neighbours, and in a channel each gets a track of its own between two vssa shield tracks.
# Packed side by side they coupled about 40 fF into each other, which kicked a switch node
# 0.27 V below vssa when x1 and x2 switched in opposite directions.
NOISY = {"c0b", "c1b", "s1a", "s1b", "s2a", "s2b"}
NOISY_GAP = 2.0
SHIELD = "vssa"

# Signal nets whose capacitance sets the delay. Each gets a track of its own with an empty
# track on either side, and its spine keeps NOISY_GAP from its neighbours too. Packed beside
# vdda and each other, o2p alone carried 46 fF to vdda.
SIGNAL = {"o1p", "o1n", "o2p", "o2n"}

# pre1's tail hand-over nets carry DC and follow only the input common mode. Their spines keep
# HANDOVER_GAP from the signal spines all the same, so that they stay clear of o1 and o2.
HANDOVER = {"hn", "hp", "hx", "hy"}
HANDOVER_GAP = 5.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pre12")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
port_pin, port_text = layout.layer(30, 2), layout.layer(30, 25)


def um(value):
    return f"{round(value, 4):g}u"


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(left, bottom, right, top_edge))


def pcell(name, params, x, y):
    """Place one PCell variant at (x, y) and return its boxes on Metal1 and GatPoly."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} {params} was not made")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    found = {}
    for key in ("Metal1", "GatPoly"):
        found[key] = [part.shape().dbbox().transformed(part.dtrans()).moved(x, y)
                      for part in cell.begin_shapes_rec(layer[key]).each()]
    return found


class Element:
    """A PCell of a row. Terminals are (side, net, x from the left edge, y from the baseline)."""

    def __init__(self, kind, width, height, terminals, draw, gates=()):
        self.kind, self.width, self.height = kind, width, height
        self.terminals, self.draw = terminals, draw
        self.gates, self.device = list(gates), None


def mos(kind, finger_w, l, ng, d, g, s):
    pitch = l + 0.38
    width = ng * pitch + 0.3
    gate_left, gate_right = 0.34, 0.34 + (ng - 1) * pitch + l
    terminals = [("down", g, (gate_left + gate_right) / 2, -0.52)]
    terminals += [("up", s if index % 2 == 0 else d, 0.15 + index * pitch, 0.0) for index in range(ng + 1)]

    def draw(x, y):
        name = "nmosHV" if kind == "n" else "pmosHV"
        shapes = pcell(name, {"w": um(finger_w * ng), "l": um(l), "ng": ng}, x, y)
        strips = sorted({round((b.left + b.right) / 2 - x, 3) for b in shapes["Metal1"]})
        gates = sorted({(round(b.left - x, 3), round(b.right - x, 3)) for b in shapes["GatPoly"]})
        expected = [round(0.15 + index * pitch, 3) for index in range(ng + 1)]
        if strips != expected or len(gates) != ng or gates[0][0] != gate_left:
            raise SystemExit(f"{name} w={finger_w * ng} l={l} ng={ng} is not drawn where expected")

        # gate strap under the fingers
        for left, right in gates:
            box("GatPoly", x + left, y - 0.70, x + right, y)
            box("Cont", x + (left + right) / 2 - 0.08, y - 0.60, x + (left + right) / 2 + 0.08, y - 0.44)
        box("GatPoly", x + gate_left, y - 0.70, x + gate_right, y - 0.34)
        box("Metal1", x + gate_left, y - 0.65, x + gate_right, y - 0.39)
        if kind == "p":
            box("pSD", x - 0.18, y - 0.9, x + width + 0.18, y + finger_w + 0.4)

    gates = [gate_left + index * pitch + l / 2 for index in range(ng)]
    return Element(kind, width, finger_w, terminals, draw, gates)


def tap(kind, height, width=None):
    # ntap1 is 1 um wide, the least that its buried layer allows
    width = width or (0.78 if kind == "n" else 1.0)
    height = max(height, 1.0)
    name, net = ("ptap1", "vssa") if kind == "n" else ("ntap1", "vdda")

    def draw(x, y):
        pcell(name, {"w": um(width), "l": um(height)}, x, y)

    return Element("tap", width, height, [("up", net, width / 2, height / 2)], draw)


def rsil(bottom, top_net, length):
    def draw(x, y):
        pcell("rsil", {"w": um(RLOAD_W), "l": um(length)}, x, y)

    terminals = [("down", bottom, RLOAD_W / 2, -0.2), ("up", top_net, RLOAD_W / 2, length + 0.2)]
    return Element("r", RLOAD_W, length, terminals, draw)


def split(name):
    """Finger width and the fingers of each part of a device. A one-finger device splits by width."""
    spec = DEVICES[name]
    parts = spec["parts"]
    if spec["ng"] == 1:
        return spec["w"] / parts, [1] * parts
    if isinstance(parts, list):
        if sum(parts) != spec["ng"]:
            raise SystemExit(f"{name}: parts {parts} do not add up to ng={spec['ng']}")
        return spec["w"] / spec["ng"], parts
    if spec["ng"] % parts:
        raise SystemExit(f"{name}: ng={spec['ng']} does not split into {parts} parts")
    return spec["w"] / spec["ng"], [spec["ng"] // parts] * parts


def device_row(row):
    """Elements of a row, with None for a tie of default width and a number for a wider one."""
    elements, used = [], {}
    for entry in row:
        if entry == "tap":
            elements.append(None)
            continue
        name = entry.split(":")[-1]
        spec = DEVICES[name]
        finger_w, fingers = split(name)
        if entry.startswith("tap:"):
            # a tie as wide as one part, so that the slots either side keep their pitch
            part = mos(spec["type"], finger_w, spec["l"], fingers[0], "", "", "")
            elements.append(part.width + 2 * DEVICE_GAP - 2 * TAP_GAP)
            continue
        if entry.startswith("dummy:"):
            rail = "vssa" if spec["type"] == "n" else "vdda"
            elements.append(mos(spec["type"], finger_w, spec["l"], 1, rail, rail, rail))
            continue
        index = used.get(name, 0)
        used[name] = index + 1
        if index >= len(fingers):
            raise SystemExit(f"{name}: more parts in the rows than the {len(fingers)} in the table")
        element = mos(spec["type"], finger_w, spec["l"], fingers[index], spec["d"], spec["g"], spec["s"])
        element.device = name
        elements.append(element)
    return elements, used


def with_taps(elements, kind):
    """Ties from the row, one at each end, and more wherever devices run on past TAP_EVERY."""
    height = max(element.height for element in elements if isinstance(element, Element))
    placed, run = [tap(kind, height)], 0.0
    for element in elements:
        if not isinstance(element, Element):
            if placed[-1].kind != "tap":
                placed.append(tap(kind, height, element))
            run = 0.0
            continue
        if run + element.width > TAP_EVERY:
            placed.append(tap(kind, height))
            run = 0.0
        placed.append(element)
        run += element.width + DEVICE_GAP
    if placed[-1].kind != "tap":
        placed.append(tap(kind, height))
    return placed


def load_row():
    """Both rsil loads as ABBA segments in series, a dummy segment at each end."""
    length = RLOAD_L / RLOAD_SEGMENTS
    elements, count = [rsil("vssa", "vssa", length)], {"A": 0, "B": 0}
    for side in RSIL_ORDER:
        k = count[side]
        count[side] += 1
        start = RSIL_ENDS[side][0] if k == 0 else f"r{side.lower()}{k}"
        end = RSIL_ENDS[side][1] if k == RLOAD_SEGMENTS - 1 else f"r{side.lower()}{k + 1}"
        # even segments run up from their start, odd ones back down
        elements.append(rsil(start, end, length) if k % 2 == 0 else rsil(end, start, length))
    elements.append(rsil("vssa", "vssa", length))
    return elements


# Rows and their x positions
rows, row_kinds = [load_row()], ["r"]
placed_parts = {}
for row in ROWS:
    elements, used = device_row(row)
    for name, count in used.items():
        placed_parts[name] = placed_parts.get(name, 0) + count
    kind = DEVICES[next(entry for entry in row if entry != "tap").split(":")[-1]]["type"]
    rows.append(with_taps(elements, kind))
    row_kinds.append(kind)
for name in DEVICES:
    wanted = len(split(name)[1])
    if placed_parts.get(name, 0) != wanted:
        raise SystemExit(f"{name}: {placed_parts.get(name, 0)} parts placed, {wanted} in the table")

below = [index + 1 for index in BELOW_LOADS]
nmos = [index for index, kind in enumerate(row_kinds) if kind == "n" and index not in below]
pmos = [index for index, kind in enumerate(row_kinds) if kind == "p"]

# The NMOS rows stand to the right of the loads, the PMOS rows above both
positions = []
for row, (elements, kind) in enumerate(zip(rows, row_kinds)):
    x, xs = 0.0, []
    if row in nmos:
        x = len(rows[0]) * RSIL_PITCH + COLUMN_GAP
    for index, element in enumerate(elements):
        if index:
            before = elements[index - 1]
            if element.kind == "r":
                x += RSIL_PITCH - RLOAD_W
            elif "tap" in (element.kind, before.kind):
                x += TAP_GAP
            else:
                x += DEVICE_GAP
        xs.append(x)
        x += element.width
    positions.append(xs)


def centroid(name):
    """Mean gate position of a device; its fingers all have the same width."""
    gates = [x + gate for elements, xs in zip(rows, positions) for element, x in zip(elements, xs)
             if element.device == name for gate in element.gates]
    return sum(gates) / len(gates)


offsets = [f"{a}/{b[-1]} {centroid(a) - centroid(b):+.3f}" for a, b in MATCHED]
print("centroid of A less that of B, um: " + ", ".join(offsets))

# Channels: one below and one above each row, a track per net or per group of nets that
# do not overlap. Nets in more than one channel, and ports, also get a Metal3 spine line.
channel_points = []
for elements, xs in zip(rows, positions):
    for side in ("down", "up"):
        points = {}
        for element, x in zip(elements, xs):
            for where, net, dx, dy in element.terminals:
                if where == side:
                    points.setdefault(net, []).append((x + dx, dy))
        channel_points.append(points)

seen = {}
for points in channel_points:
    for net in points:
        seen[net] = seen.get(net, 0) + 1
spine_nets = PORTS + sorted(net for net, n in seen.items() if n > 1 and net not in PORTS)
for net in PORTS:
    if net not in seen:
        print(f"note: port {net} reaches no device, so it is only a labelled Metal3 line")
# Each spine stands at the median of its net's terminals, so that the tracks stay short. The
# first drawing ran every spine down the left edge, and the long tracks put over 100 fF on
# o1 and o2, which cost 5 ns of delay. Spines whose channels overlap in height keep
# SPINE_PITCH apart, and NOISY_GAP more beside a noisy net.
def spine_gap(net, other):
    pair = {net, other}
    if pair & SIGNAL and pair & HANDOVER:
        return SPINE_PITCH + HANDOVER_GAP
    return SPINE_PITCH + (NOISY_GAP if pair & (NOISY | SIGNAL) else 0.0)


height_order = [2 * index + side for index in below for side in (0, 1)] + [0]
height_order += [2 * index + side for index in nmos for side in (0, 1)] + [1]
height_order += [2 * index + side for index in pmos for side in (0, 1)]
rank = {channel: order for order, channel in enumerate(height_order)}

terminal_x, ranks = {}, {}
for channel, points in enumerate(channel_points):
    for net, where in points.items():
        terminal_x.setdefault(net, []).extend(x for x, _ in where)
        ranks.setdefault(net, []).append(rank[channel])

def median_x(net):
    xs = sorted(terminal_x.get(net, [-2.0]))
    return xs[len(xs) // 2]


spine_x, reach = {}, {}
for net in sorted(spine_nets, key=median_x):
    wanted = round(median_x(net), 1)
    low, high = min(ranks.get(net, [0])) - 1, max(ranks.get(net, [0])) + 1
    for step in range(2000):
        x = wanted + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        if all(abs(x - other_x) >= spine_gap(net, other)
               or low > other_high or other_low > high
               for other, (other_x, other_low, other_high) in reach.items()):
            break
    else:
        raise SystemExit(f"no place for the spine of {net}")
    spine_x[net], reach[net] = x, (x, low, high)

channel_tracks = []
for points in channel_points:
    spans = []
    for net, where in points.items():
        xs = [x for x, _ in where] + ([spine_x[net]] if net in spine_x else [])
        spans.append((min(xs) - 0.25, max(xs) + 0.25, net))
    tracks = []
    for left, right, net in sorted(span for span in spans if span[2] not in NOISY | SIGNAL):
        for track in tracks:
            if track[-1][1] + TRACK_PITCH - TRACK_WIDTH <= left:
                track.append((left, right, net))
                break
        else:
            tracks.append([(left, right, net)])

    # spaced tracks
    signal = sorted(span for span in spans if span[2] in SIGNAL)
    for span in signal:
        tracks += [[], [span]]
    if signal:
        tracks.append([])

    # shielded tracks
    noisy = sorted(span for span in spans if span[2] in NOISY)
    if noisy:
        shield = (min([spine_x[SHIELD]] + [left for left, _, _ in noisy]) - 0.25,
                  max([spine_x[SHIELD]] + [right for _, right, _ in noisy]) + 0.25, f"shield:{SHIELD}")
        for span in noisy:
            tracks += [[shield], [span]]
        tracks.append([shield])
    channel_tracks.append(tracks)

# Rows and channels from the bottom up
def channel_span(count):
    return 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH


def place(index, y, up_from=None):
    """Place row index with its lower channel from y; return where its upper channel ends."""
    below, above = channel_tracks[2 * index], channel_tracks[2 * index + 1]
    down_y = [y + CHANNEL_MARGIN + k * TRACK_PITCH for k in range(len(below))][::-1]
    y += channel_span(len(below)) + 0.7
    baselines[index] = y
    y += max(element.height for element in rows[index]) + 0.4
    y = max(y, up_from or y)
    track_y[2 * index], track_y[2 * index + 1] = down_y, [y + CHANNEL_MARGIN + k * TRACK_PITCH for k in range(len(above))]
    return y + channel_span(len(above))


baselines, track_y = [0.0] * len(rows), [None] * (2 * len(rows))

# The NMOS rows' tracks cross the loads to reach the spine, so they must stay clear of the
# loads' own channels. They start above the lower one, and the upper one waits above them.
loads_y = 0.0
for index in below:
    loads_y = place(index, loads_y)
place(0, loads_y)
y = baselines[0] - 0.7
for index in nmos:
    y = place(index, y)
y = place(0, loads_y, up_from=y) + WELL_GAP
for index in pmos:
    y = place(index, y)

# Devices
for elements, xs, y0 in zip(rows, positions, baselines):
    for element, x in zip(elements, xs):
        element.draw(x, y0)


def via1(x, y):
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Stubs, tracks and spine
spine_y = {}
for channel, (tracks, ys) in enumerate(zip(channel_tracks, track_y)):
    row = channel // 2
    points = channel_points[channel]
    for track, yt in zip(tracks, ys):
        for left, right, net in track:
            box("Metal2", left, yt - TRACK_WIDTH / 2, right, yt + TRACK_WIDTH / 2)
            shield = net.startswith("shield:")
            net = net.split(":")[-1]
            for x, dy in [] if shield else points[net]:
                start = baselines[row] + dy
                box("Metal1", x - 0.08, min(start, yt), x + 0.08, max(start, yt))
                via1(x, yt)
            if net in spine_x:
                xs = spine_x[net]
                box("Via2", xs - 0.095, yt - 0.095, xs + 0.095, yt + 0.095)
                spine_y.setdefault(net, []).append(yt)

for net in spine_nets:
    xs, ys = spine_x[net], spine_y.get(net, [0.0])
    low, high = min(ys) - 0.25, max(ys) + 0.25
    if high - low < 2.0:
        high = low + 2.0
    box("Metal3", xs - 0.15, low, xs + 0.15, high)
    if net in PORTS:
        top.shapes(port_pin).insert(db.DBox(xs - 0.15, low, xs + 0.15, high))
        top.shapes(port_text).insert(db.DText(net, db.DTrans(xs, (low + high) / 2)))

# Wells and thick oxide
for elements, xs, y0, kind in zip(rows, positions, baselines, row_kinds):
    if kind == "r":
        continue
    left, right = xs[0], xs[-1] + elements[-1].width
    height = max(element.height for element in elements)
    box("ThickGateOx", left - 0.7, y0 - 1.2, right + 0.7, y0 + height + 0.7)
if pmos:
    first, last = pmos[0], pmos[-1]
    right = max(positions[index][-1] + rows[index][-1].width for index in pmos)
    height = max(element.height for element in rows[last])
    box("NWell", -1.0, baselines[first] - 1.9, right + 1.0, baselines[last] + height + 1.0)

# Write the GDS before judging the rules, so a broken rule still leaves it for the kit's DRC
output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pre12.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
bbox = top.dbbox()
print(f"pre12: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2, written to {output}")


# Rule measurements on the drawn shapes
def region(name):
    return db.Region(top.begin_shapes_rec(layer[name])).merged()


def lu_b():
    """Largest distance from any N+ diffusion outside an NWell to a substrate tie, or None."""
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    nplus, ties = (activ - psd) - nwell, (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return None
    low, high = 0.0, 1000.0
    while high - low > 0.01:
        middle = (low + high) / 2
        radius = round(middle / layout.dbu)
        disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
        # the 64-gon lies inside the circle, so the figure errs high by under 0.2%
        if (nplus - ties.minkowski_sum(disc)).is_empty():
            high = middle
        else:
            low = middle
    return high


def least_wide_space(name, width, run, probe):
    """Least space between a line wider than width and another shape over a run above run."""
    shapes = region(name)
    half = round((width / 2 + 0.001) / layout.dbu)
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return None, 0
    least, lines = None, 0
    for polygon in shapes.interacting(wide).each():
        lines += 1
        own = db.Region(polygon)
        pairs = (wide & own).separation_check(shapes - own, round(probe / layout.dbu), False, db.Region.Euclidian,
                                              None, round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            least = distance if least is None else min(least, distance)
    return least if least is not None else probe, lines


broken = []
distance = lu_b()
if distance is None:
    print(f"LU.b: no substrate tie drawn (rule: at most {LU_B_MAX:g} um from every N+ diffusion)")
    broken.append("LU.b")
else:
    print(f"LU.b: N+ diffusion lies at most {distance:.2f} um from a substrate tie (rule: at most {LU_B_MAX:g} um)")
    if distance > LU_B_MAX:
        broken.append("LU.b")
for name, width, run, space in WIDE_RULES:
    least, lines = least_wide_space(name, width, run, max(3.0, 4 * space))
    label = f"{name} beside lines wider than {width:g} um over a run above {run:g} um"
    if least is None:
        print(f"{label}: no such line drawn (rule: space at least {space:g} um)")
        continue
    exceeds = "at least " if least >= max(3.0, 4 * space) else ""
    print(f"{label}: least space {exceeds}{least:.3f} um on {lines} lines (rule: at least {space:g} um)")
    if least < space:
        broken.append(f"{name} wide space")
if broken:
    raise SystemExit(f"pre12: kit rules broken on the drawn shapes: {', '.join(broken)}")
