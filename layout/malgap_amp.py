import re
from pathlib import Path

import klayout.db as db

# DEVICES
# name: kind, total w (um), l (um), fingers, nets as in the schematic (MOS: drain gate source bulk)
DEVICES = {
    "MTAIL": ("pmos", 5, 4, 1, "TAIL PZ VDD VDD"),
    "MINN": ("pmos", 80, 8, 8, "N0 INN TAIL TAIL"),
    "MINP": ("pmos", 80, 8, 8, "N1 INP TAIL TAIL"),
    "MLOADA": ("nmos", 24, 24, 2, "N0 N0 VSS VSS"),
    "MLOADB": ("nmos", 24, 24, 2, "N1 N0 VSS VSS"),
    "MGAIN": ("nmos", 16, 8, 2, "OUT N1 VSS VSS"),
    "MSOURCE": ("pmos", 10, 8, 1, "OUT PB VDD VDD"),
    "MDETN": ("nmos", 6, 24, 1, "DET N0 VSS VSS"),
    "MDETP": ("pmos", 2, 24, 1, "DET PZ VDD VDD"),
    "MHYS": ("pmos", 1, 36, 1, "HYS PZ VDD VDD"),
    "MHYSON": ("pmos", 1, 1, 1, "DET STARVEDB HYS VDD"),
    "MINV1P": ("pmos", 1, 2, 1, "STARVEDB DET VDD VDD"),
    "MINV1N": ("nmos", 1, 2, 1, "STARVEDB DET VSS VSS"),
    "MINV2P": ("pmos", 1, 4, 1, "STARVED STARVEDB VDD VDD"),
    "MINV2N": ("nmos", 2, 1, 1, "STARVED STARVEDB VSS VSS"),
    "MPULLVG": ("nmos", 2, 1, 1, "OUT STARVED VSS VSS"),
    "MPARK": ("nmos", 1, 1, 1, "N1 STARVED PARK VSS"),
    "MPARKD": ("nmos", 24, 6, 2, "PARK PARK VSS VSS"),
    "MPARKB": ("pmos", 1, 8, 1, "PARKS PZ VDD VDD"),
    "MPARKON": ("pmos", 1, 1, 1, "PARK STARVEDB PARKS VDD"),
    "MLCOPY": ("nmos", 4, 8, 1, "P N1 VSS VSS"),
    "MLREF": ("pmos", 4, 8, 1, "P PB VDD VDD"),
    "MLPD": ("pmos", 2, 1, 1, "P P VDD VDD"),
    "MLPM": ("pmos", 8, 1, 1, "LB P VDD VDD"),
    "MLOFF": ("nmos", 1, 8, 1, "LB NB VSS VSS"),
    "MLND": ("nmos", 1, 1, 1, "LB LB VSS VSS"),
    "MLIM": ("nmos", 1, 1, 1, "N1 LB VSS VSS"),
    "RZERO": ("rppd", 2, 115, 1, "OUT CZERO VSS"),
    "CMILLER": ("cmim", 36.5, 36.5, 1, "CZERO N1"),
    "MSLEEPN0": ("nmos", 1, 1, 1, "N0 PDI VSS VSS"),
    "MSLEEPN1": ("nmos", 1, 1, 1, "N1 PDI VSS VSS"),
    "MSLEEPDET": ("nmos", 1, 1, 1, "DET PDI VSS VSS"),
    "MSLEEPPB": ("pmos", 1, 1, 1, "PB PDBI VDD VDD"),
}

# COMMON CENTROID
# A and B are fingers of the two devices, C of a device matched to them, D a dummy finger with every
# terminal on one net, as wide as A's fingers
GROUPS = {
    "pair": {"A": "MINN", "B": "MINP", "dummy_net": "TAIL", "dummy_l": 8, "rows": ["DABBAABBAD", "DBAABBAABD"]},
    # long channel, so short dummies suffice for the outer fingers' surroundings
    # the detector copies the diode's current, so it sits in the mirror's row between dummies
    "mirror": {"A": "MLOADA", "B": "MLOADB", "C": "MDETN", "dummy_net": "VSS", "dummy_l": 2, "rows": ["DABDCD", "DBAD"]},
}

# ROWS
# bottom to top: the net of the row's well (VSS: substrate, no well), then its items, transistors first
ROWS = [
    ("VSS", ["mirror/0", "MPARK", "MPULLVG", "MSLEEPDET", "MINV1N", "MINV2N", "MLND", "MLOFF"]),
    ("VSS", ["mirror/1", "MSLEEPN0", "MSLEEPN1", "MGAIN", "MPARKD", "MLIM", "MLCOPY"]),
    ("VSS", ["RZERO"]),
    # the limit's PMOS before the Miller capacitor: the well of this row and the next must not reach under it
    ("VDD", ["MTAIL", "MSOURCE", "MDETP", "MSLEEPPB", "MLREF", "MLPD", "MLPM", "CMILLER"]),
    ("VDD", ["MHYS", "MHYSON", "MINV1P", "MINV2P", "MPARKB", "MPARKON"]),
    ("TAIL", ["pair/0"]),
    ("TAIL", ["pair/1"]),
]

PORTS = "INP INN OUT N1 PB NB PZ PDI PDBI VDD VSS STARVED".split()
SCHEMATIC = "ip/malgap_amp.spice"

# RULES AND PITCHES (um)
GAP = 1.5            # between item boxes in a row
PITCH = 0.8          # Metal2 tracks and Metal3 spines
WIRE = 0.36          # Metal2 and Metal3 width, under the wide-metal spacing
STUB = 0.22          # Metal1 stubs
VIA = 0.19
TIE_GAP = 0.8        # row box to its tie strip, tie strip to the next channel
CHANNEL_MARGIN = 0.8
LATCHUP = 20.0       # every N+ area outside a well within this of a substrate tie

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("malgap_amp")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV, GATPOLY, CONT, METAL1, PIN1, TEXT1 = layer(1), layer(5), layer(6), layer(8), layer(8, 2), layer(8, 25)
VIA1, METAL2, VIA2, METAL3 = layer(19), layer(10), layer(29), layer(30)
NWELL, PSD, THICKOX = layer(31), layer(14), layer(44)


def box(target, x0, y0, x1, y1):
    top.shapes(target).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(target, x, y, size):
    box(target, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# SCHEMATIC CHECK
# the table must say what the schematic says, so that a changed circuit stops the build here
def check_schematic(path):
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+malgap_amp\b(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"{path}: no subcircuit malgap_amp")
    header = re.search(r"(?im)^\.subckt\s+malgap_amp\s+(.*)$", text).group(1).split()
    problems = []
    if [port.upper() for port in header] != PORTS:
        problems.append(f"ports {header} differ from {PORTS}")
    models = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "cmim"}
    found = set()
    for line in body.group(1).split("\n"):
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        name = words[0][1:].upper()
        found.add(name)
        model = next((word for word in words if word in models), None)
        nets = " ".join(words[1:words.index(model)]).upper() if model else ""
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        size = (float(params.get("w", "0").rstrip("u")), float(params.get("l", "0").rstrip("u")))
        if name not in DEVICES:
            problems.append(f"{name} is in the schematic, not in DEVICES")
            continue
        kind, w, l, fingers, table_nets = DEVICES[name]
        if models.get(model) != kind or nets != table_nets or abs(size[0] - w) > 1e-6 or abs(size[1] - l) > 1e-6:
            problems.append(f"{name}: schematic {model} {nets} w={size[0]} l={size[1]}, table {kind} {table_nets} w={w} l={l}")
        if params.get("ng", "1") != "1" or params.get("b", "0") != "0":
            problems.append(f"{name}: ng or b other than 1 and 0 is not drawn")
    for name in DEVICES:
        if name not in found:
            problems.append(f"{name} is in DEVICES, not in the schematic")
    if problems:
        raise SystemExit("layout table out of date with " + path + ":\n  " + "\n  ".join(problems))


# PCELLS
library = db.Library.library_by_name("SG13_dev")
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"PCell {name} {params} drew nothing")
        pcells[key] = cell
    return pcells[key]


def shapes_of(cell, target):
    return sorted((shape.to_dtype(layout.dbu) for shape in db.Region(cell.begin_shapes_rec(target)).each()),
                  key=lambda shape: shape.bbox().left)


# ITEMS
# Each item draws itself with its box's lower left corner at (x, y) and returns its terminals:
# (net, x, y) where a Metal1 stub may start and run straight down to the channel below.
class Item:
    def __init__(self, width, height):
        self.width, self.height = width, height

    def draw(self, x, y):
        raise NotImplementedError


class Finger(Item):
    """One single-finger HV MOS with a poly pad and contact below its gate."""

    def __init__(self, kind, w, l, nets):
        self.kind, self.nets = kind, nets.split()
        drain, gate, source, self.bulk = self.nets
        self.order = [source, gate, drain]
        self.cell = pcell("nmosHV" if kind == "nmos" else "pmosHV", w=f"{w}u", l=f"{l}u", ng="1")
        extent = self.cell.dbbox()
        self.left, self.bottom = extent.left, -1.4
        super().__init__(extent.width(), extent.top - self.bottom)
        strips = [shape.bbox() for shape in shapes_of(self.cell, METAL1)]
        self.source_x, self.drain_x = strips[0].center().x, strips[-1].center().x
        gate = shapes_of(self.cell, GATPOLY)[0].bbox()
        self.gate = (gate.left, gate.right, gate.bottom)

    def draw(self, x, y):
        dx, dy = x - self.left, y - self.bottom
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy)))
        left, right, bottom = self.gate
        middle = (left + right) / 2
        box(GATPOLY, dx + left, dy + bottom, dx + right, dy - 1.0)
        square(CONT, dx + middle, dy - 0.7, 0.16)
        box(METAL1, dx + middle - STUB / 2, dy - 0.83, dx + middle + STUB / 2, dy - 0.57)
        box(THICKOX, dx + self.left, dy - 1.4, dx + self.left + self.width, dy)
        ends = [(dx + self.source_x, dy + 0.3), (dx + middle, dy - 0.57), (dx + self.drain_x, dy + 0.3)]
        return [(net, *place) for net, place in zip(self.order, ends)]


class Resistor(Item):
    """An rppd turned to lie along the row, ends on Metal1 at both sides."""

    def __init__(self, w, l, nets):
        self.nets = nets.split()
        self.order = [self.nets[1], self.nets[0]]
        self.cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
        self.w, self.l = w, l
        extent = self.cell.dbbox()
        super().__init__(extent.height(), extent.width())

    def draw(self, x, y):
        # turned by 90 degrees: the PCell's body from y 0 to l lies from x -l to 0
        extent = self.cell.dbbox()
        dx, dy = x + extent.top, y - extent.left
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans(1, 90, False, dx, dy)))
        low, high = dy + 0.02 + 0.1, dy + self.w - 0.02
        # the PCell's first end (y below 0) turns to the right, its second to the left
        return [(self.nets[1], dx - self.l - 0.28, low), (self.nets[0], dx + 0.28, low)]


class Capacitor(Item):
    """A cap_cmim; top plate (first net) by a TopMetal1 tab, bottom plate by a Metal5 tab, both stacked to Metal1."""

    def __init__(self, w, l, nets):
        self.nets = nets.split()
        self.order = [self.nets[1], self.nets[0]]
        self.cell = pcell("cmim", w=f"{w}u", l=f"{l}u")
        self.w, self.l = w, l
        self.stack5 = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
        self.stack_top = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
        extent = self.cell.dbbox()
        self.left, self.bottom = extent.left, -2.9
        super().__init__(extent.width(), extent.top - self.bottom)

    def draw(self, x, y):
        dx, dy = x - self.left, y - self.bottom
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy)))
        # the TopMetal1 tab leaves flush with the plate's corner: no notch, nothing facing the MIM
        plate = shapes_of(self.cell, layer(126))[0].bbox()
        bottom_x, top_x, stack_y = 1.0, plate.right - 0.82, -2.0
        box(layer(67), dx + bottom_x - 0.5, dy - 0.6, dx + bottom_x + 0.5, dy + stack_y)
        top.insert(db.DCellInstArray(self.stack5.cell_index(), db.DTrans(dx + bottom_x, dy + stack_y)))
        box(layer(126), dx + top_x - 0.82, dy + plate.bottom + 1.0, dx + top_x + 0.82, dy + stack_y)
        top.insert(db.DCellInstArray(self.stack_top.cell_index(), db.DTrans(dx + top_x, dy + stack_y)))
        return [(self.nets[1], dx + bottom_x, dy + stack_y), (self.nets[0], dx + top_x, dy + stack_y)]


def items_of(name):
    """The items that a name in ROWS stands for: a device's fingers, or one row of a group."""
    if "/" in name:
        group_name, row = name.split("/")
        group = GROUPS[group_name]
        items = []
        for letter in group["rows"][int(row)]:
            if letter == "D":
                kind, w, _, fingers, _ = DEVICES[group["A"]]
                net = group["dummy_net"]
                items.append(Finger(kind, w / fingers, group["dummy_l"], f"{net} {net} {net} {net}"))
            else:
                kind, w, l, fingers, nets = DEVICES[group[letter]]
                items.append(Finger(kind, w / fingers, l, nets))
        return items
    kind, w, l, fingers, nets = DEVICES[name]
    if kind == "rppd":
        return [Resistor(w, l, nets)]
    if kind == "cmim":
        return [Capacitor(w, l, nets)]
    return [Finger(kind, w / fingers, l, nets) for _ in range(fingers)]


def check_rows():
    placed = []
    for _, names in ROWS:
        for name in names:
            if "/" in name:
                group = GROUPS[name.split("/")[0]]
                row = group["rows"][int(name.split("/")[1])]
                placed += [group[letter] for letter in row if letter != "D"]
            else:
                placed += [name] * DEVICES[name][3]
    for name, (kind, _, _, fingers, _) in DEVICES.items():
        if kind in ("rppd", "cmim"):
            fingers = 1
        if placed.count(name) != fingers:
            raise SystemExit(f"{name}: {placed.count(name)} fingers placed, {fingers} in DEVICES")
    for well, names in ROWS:
        for name in names:
            for item in items_of(name):
                if isinstance(item, Finger) and item.bulk != well:
                    raise SystemExit(f"{name}: bulk {item.bulk} in a row on {well}")


# BUILD
check_schematic(SCHEMATIC)
check_rows()

rows = [(well, [item for name in names for item in items_of(name)]) for well, names in ROWS]

# a first pass draws nothing: it learns each row's terminals and so each channel's tracks
channels = []
for well, items in rows:
    channels.append(list(dict.fromkeys(net for item in items for net in item.order)))

anchors = {}
for index, nets in enumerate(channels):
    for net in nets:
        anchors.setdefault(net, []).append(("track", index))
for index, (well, _) in enumerate(rows):
    anchors.setdefault(well, []).append(("tie", index))
spined = [net for net in anchors if len(anchors[net]) > 1]

pad_x = 0.0
spine_x = {net: 1.5 + PITCH * number for number, net in enumerate(spined)}
rows_x = 1.5 + PITCH * len(spined) + 2.0

track_y, tie_y, tie_boxes = {}, {}, []
terminals = []
y = 0.0
for index, (well, items) in enumerate(rows):
    for number, net in enumerate(channels[index]):
        track_y[(net, index)] = y + CHANNEL_MARGIN + PITCH * number
    y += 2 * CHANNEL_MARGIN + PITCH * (len(channels[index]) - 1)
    x = rows_x
    boxes = []
    for item in items:
        for net, stub_x, stub_y in item.draw(x, y):
            terminals.append((net, index, stub_x, stub_y))
        boxes.append((item, db.DBox(x, y, x + item.width, y + item.height)))
        x += item.width + GAP
    # the tie strip runs just above the transistors, so that a tall capacitor beside them leaves them near it
    fingers = [place for item, place in boxes if isinstance(item, Finger)] or [place for _, place in boxes]
    span = db.DBox()
    for place in fingers:
        span += place
    tie_y[index] = span.top + TIE_GAP + 0.5
    for item, place in boxes:
        if place.right > span.left and place.left < span.right and place.top > span.top:
            raise SystemExit(f"row {index}: an item taller than the transistors lies under the tie strip")
    tie_boxes.append(span)
    y = max(place.top for _, place in boxes)
    y = max(y, tie_y[index] + 0.5) + TIE_GAP

# STUBS
for net, index, stub_x, stub_y in terminals:
    level = track_y[(net, index)]
    box(METAL1, stub_x - STUB / 2, level - VIA / 2 - 0.05, stub_x + STUB / 2, stub_y)
    square(VIA1, stub_x, level, VIA)

# TRACKS
ports_done = set()
for (net, index), level in track_y.items():
    ends = [stub_x for name, row, stub_x, _ in terminals if name == net and row == index]
    if net in spine_x:
        ends.append(spine_x[net])
        square(VIA2, spine_x[net], level, VIA)
    if net in PORTS and net not in ports_done:
        ports_done.add(net)
        ends.append(pad_x)
        square(VIA1, pad_x, level, VIA)
        box(METAL1, pad_x - 0.25, level - 0.25, pad_x + 0.25, level + 0.25)
        box(PIN1, pad_x - 0.25, level - 0.25, pad_x + 0.25, level + 0.25)
        top.shapes(TEXT1).insert(db.DText(net, db.DTrans(pad_x, level)))
    box(METAL2, min(ends) - 0.15, level - WIRE / 2, max(ends) + 0.15, level + WIRE / 2)

# ports with no device on them
spare_y = -1.0
for net in PORTS:
    if net not in ports_done:
        box(METAL1, pad_x - 0.25, spare_y - 0.25, pad_x + 0.25, spare_y + 0.25)
        box(PIN1, pad_x - 0.25, spare_y - 0.25, pad_x + 0.25, spare_y + 0.25)
        top.shapes(TEXT1).insert(db.DText(net, db.DTrans(pad_x, spare_y)))
        spare_y -= PITCH

# TIES AND WELLS
wells = {}
for index, (well, items) in enumerate(rows):
    span = tie_boxes[index]
    strip = pcell("ptap1" if well == "VSS" else "ntap1", w=f"{round(span.width(), 2)}u", l="1u")
    level = tie_y[index]
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(span.left, level - 0.5)))
    box(METAL1, spine_x[well] - 0.2, level - 0.25, span.left + 1.0, level + 0.25)
    square(VIA1, spine_x[well], level, VIA)
    box(METAL2, spine_x[well] - 0.2, level - 0.2, spine_x[well] + 0.2, level + 0.2)
    square(VIA2, spine_x[well], level, VIA)
    if well != "VSS":
        well_box = db.DBox(span.left - 1.0, span.bottom - 0.5, span.right + 1.0, level + 1.0)
        if well in wells and wells[well][1] == index - 1:
            well_box += wells[well][0]
        wells[well] = (well_box, index)
        top.shapes(NWELL).insert(well_box)

# SPINES
for net, spine in spine_x.items():
    heights = [track_y[(net, index)] if kind == "track" else tie_y[index] for kind, index in anchors[net]]
    box(METAL3, spine - WIRE / 2, min(heights) - 0.15, spine + WIRE / 2, max(heights) + 0.15)

# LATCH-UP
everything = db.Region(top.begin_shapes_rec(ACTIV))
well_region = db.Region(top.begin_shapes_rec(NWELL))
psd_region = db.Region(top.begin_shapes_rec(PSD))
nplus = everything - psd_region - well_region
ties = (everything & psd_region) - well_region
far = nplus - ties.sized(int(LATCHUP / layout.dbu))
if not far.is_empty():
    raise SystemExit(f"N+ farther than {LATCHUP} um from a substrate tie at {far.bbox().to_dtype(layout.dbu)}")

bbox = top.dbbox()
print(f"malgap_amp: {bbox.width():.2f} x {bbox.height():.2f} um, {len(terminals)} terminals, {len(spined)} spines")
layout.write(output)
