import klayout.db as db

# NPN ARRAY
GRID = 16                # positions a side: 12 active, two rings
TILE = 4                 # units a tile side, 3x3 tiles
RINGS = 2
BALANCE_COUNT = 86       # C on VA, B=E=VSS: the outer ring and every second inner position
INNER_BALANCE_PARITY = 0 # inner units with row + column even balance, the rest are VSS dummies
PITCH_X = 7.8            # npn13G2 pSD rings 1.1 apart
PITCH_Y = 8.9            # room for a ptap1 row, 0.31 pSD space each side
TIE_RANGE = 20.0         # LU.b: N+ outside a well to a substrate tie

# RESISTORS
RES_WIDTH = 2.0
R12_LENGTH = 77.715
R3_LENGTH = 162.0
RTOP_LENGTH = 181.86
RBOT_LENGTH = 173.3
RBOT_COUNT = 14
RES_PITCH = 3.0          # 1 um between bars
GROUP_SPACE = 4.0

# WIRES
WIDE = 0.7               # M2 to M4 lines, equal to a 2x2 via's pad
BUS_PITCH = 1.6
CB_Y = -2.0              # collector tap below each npn
CB_X = -1.1
STRAP_X = -1.45          # balance collector strap, clear of the base strip
STRAP_WIDTH = 0.25       # M1.b: 0.225 um to the base strip at -0.975
TIE_X = 2.2
GAP_Y = (3.58 + PITCH_Y - 3.13) / 2  # between npn Activ rings

METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0)}
CUTS = {"M1": (19, 0), "M2": (29, 0), "M3": (49, 0)}  # cut from this metal to the next
ORDER = ["M1", "M2", "M3", "M4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("malgap_core")


def layer(pair):
    return layout.layer(*pair)


def box(metal, x1, y1, x2, y2):
    top.shapes(layer(METALS[metal])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(metal, x1, y1, x2, y2, width=WIDE):
    half = width / 2
    box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, lower, upper):
    """2x2 cuts between each metal pair, pads of WIDE on every metal."""
    for metal in ORDER[ORDER.index(lower):ORDER.index(upper) + 1]:
        wire(metal, x, y, x, y)
    for metal in ORDER[ORDER.index(lower):ORDER.index(upper)]:
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                top.shapes(layer(CUTS[metal])).insert(db.DBox.new(x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    assert cell is not None and not cell.bbox().empty(), f"{name} {parameters} drew nothing"
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ROLES
def ring(row, column):
    return min(row, column, GRID - 1 - row, GRID - 1 - column)


def role(row, column):
    depth = ring(row, column)
    if depth == 0:
        return "balance"
    if depth < RINGS:
        return "balance" if (row + column) % 2 == INNER_BALANCE_PARITY else "dummy"
    tile = ((row - RINGS) // TILE, (column - RINGS) // TILE)
    return "Q1" if tile == (1, 1) else "Q2"


ROLES = {(row, column): role(row, column) for row in range(GRID) for column in range(GRID)}
assert sum(value == "balance" for value in ROLES.values()) == BALANCE_COUNT
TAP_NET = {"Q1": "VA", "Q2": "E2", "balance": "VA"}  # collector tap; dummies have none

# FLOORPLAN
BUSES = ["VA", "VSS", "VB", "E2", "VTOP", "VREF"]  # VSS between the amplifier inputs
BUS_Y = {net: index * BUS_PITCH for index, net in enumerate(BUSES)}
ARRAY_X = 8.0
ARRAY_Y = BUS_Y[BUSES[-1]] + PITCH_Y - GAP_Y + 2.0
VSS_LEFT = ARRAY_X - 3.35 - 1.5
VSS_RIGHT = ARRAY_X + (GRID - 1) * PITCH_X + 3.35 + 1.5
RES_X = VSS_RIGHT + 2.0
RES_Y = ARRAY_Y - 3.0
bus_ends = {net: [] for net in BUSES}


def column_x(column):
    return ARRAY_X + column * PITCH_X


def row_y(row):
    return ARRAY_Y + row * PITCH_Y


# NPN DEVICES
npn = pcell("npn13G2", Nx=1)
tie = pcell("ptap1", w="1u", l="1u")
for (row, column), kind in ROLES.items():
    x, y = column_x(column), row_y(row)
    place(npn, x, y)
    if kind == "balance":  # collector alone down to its tap
        box("M1", x + STRAP_X, y + CB_Y, x + STRAP_X + STRAP_WIDTH, y + 1.25)
        box("M1", x + STRAP_X, y + 1.01, x - 0.925, y + 1.25)
    else:
        box("M1", x - 1.45, y + CB_Y - 0.35, x - 0.75, y + 1.25)  # collector to base
    if kind in ("balance", "dummy"):
        box("M1", x - 0.35, y - 1.02, x + 0.35, y - 0.785)  # emitter to base
    if kind in TAP_NET:
        via(x + CB_X, y + CB_Y, "M1", "M3")
    wire("M2", x, y + 0.5, x, y + GAP_Y)  # emitter up to the VSS line above
    via(x, y + GAP_Y, "M2", "M3")

# SUBSTRATE TIES AND VSS LINES
for row in range(-1, GRID):
    y = row_y(row) + GAP_Y
    wire("M3", VSS_LEFT, y, VSS_RIGHT, y)
    for x in (VSS_LEFT, VSS_RIGHT):
        via(x, y, "M3", "M4")
    for column in range(GRID):
        place(tie, column_x(column) + TIE_X - 0.5, y - 0.5)
        via(column_x(column) + TIE_X, y, "M1", "M3")
for x in (VSS_LEFT, VSS_RIGHT):
    wire("M4", x, BUS_Y["VSS"], x, row_y(GRID - 1) + GAP_Y)
    bus_ends["VSS"].append(x)
    via(x, BUS_Y["VSS"], "M3", "M4")

# COLLECTOR LINES
line_net = {}
for row in range(GRID):
    taps = [(column, TAP_NET[ROLES[row, column]]) for column in range(GRID) if ROLES[row, column] in TAP_NET]
    runs = []
    for column, net in taps:
        if runs and runs[-1][2] == net:
            runs[-1][1] = column
        else:
            runs.append([column, column, net])
    y = row_y(row) + CB_Y
    for first, last, net in runs:
        wire("M3", column_x(first) + CB_X, y, column_x(last) + CB_X, y)
        line_net.update({(row, column): net for column in range(first, last + 1)})

# M4 column, net, rows with a via3, and the bus it ends on
COLUMN_LINES = [
    (0, "VA", range(GRID), None),
    (GRID - 1, "VA", range(GRID), None),
    (RINGS + 1, "E2", range(RINGS, GRID - RINGS), "E2"),
    (GRID - RINGS - 2, "E2", range(RINGS, GRID - RINGS), None),
    (RINGS + TILE + 1, "VA", [*range(RINGS), *range(RINGS + TILE, RINGS + 2 * TILE)], "VA"),
]
for column, net, rows, bus in COLUMN_LINES:
    x = column_x(column) + CB_X
    rows = list(rows)
    assert all(line_net.get((row, column)) == net for row in rows), f"column {column} would short {net}"
    for row in rows:
        via(x, row_y(row) + CB_Y, "M3", "M4")
    low = BUS_Y[bus] if bus else row_y(min(rows)) + CB_Y
    wire("M4", x, low, x, row_y(max(rows)) + CB_Y)
    if bus:
        via(x, low, "M3", "M4")
        bus_ends[bus].append(x)


# RESISTORS
def resistor_group(start, lengths, chains, exits):
    """chains: bar indices in series, entered at the first bar's bottom; exits: (bar, 'bottom' or 'top', net)."""
    placed = [(start + index * RES_PITCH, length) for index, length in enumerate(lengths)]
    for x, length in placed:
        place(pcell("rppd", w=f"{RES_WIDTH:g}u", l=f"{length:g}u", b="0"), x, RES_Y)
    centre = [x + RES_WIDTH / 2 for x, _ in placed]

    def pad(index, end):
        return RES_Y - 0.28 if end == "bottom" else RES_Y + placed[index][1] + 0.28

    def landing(index, end, x):
        y = pad(index, end) + (-0.62 if end == "bottom" else 0.62)
        box("M1", x - WIDE / 2, pad(index, end), x + WIDE / 2, y)
        return y

    for chain in chains:
        end = "bottom"
        for here, there in zip(chain, chain[1:]):
            end = "top" if end == "bottom" else "bottom"
            if abs(here - there) == 1:
                y = pad(here, end)
                box("M1", centre[here], y - 0.15, centre[there], y + 0.15)
            else:
                y = landing(here, end, centre[here])
                landing(there, end, centre[there])
                via(centre[here], y, "M1", "M2")
                via(centre[there], y, "M1", "M2")
                wire("M2", centre[here], y, centre[there], y)
    for index, end, net in exits:
        x = centre[index] + (-0.55 if end == "bottom" else 0.55)
        y = landing(index, end, x)
        via(x, y, "M1", "M2")
        wire("M2", x, y, x, BUS_Y[net])
        via(x, BUS_Y[net], "M2", "M3")
        bus_ends[net].append(x)
    return start + len(lengths) * RES_PITCH + GROUP_SPACE


# R1 (A) and R2 (B) as D ABBA ABBA ABBA ABBA D
pattern = "ABBA" * 4
r1 = [index + 1 for index, name in enumerate(pattern) if name == "A"]
r2 = [index + 1 for index, name in enumerate(pattern) if name == "B"]
count = len(pattern) + 2
next_x = resistor_group(RES_X, [R12_LENGTH] * count, [r1, r2],
                        [(0, "bottom", "VSS"), (0, "top", "VSS"), (count - 1, "bottom", "VSS"), (count - 1, "top", "VSS"),
                         (r1[0], "bottom", "VTOP"), (r2[0], "bottom", "VTOP"), (r1[-1], "bottom", "VA"), (r2[-1], "bottom", "VB")])
# R3 between two dummies: VB at the bottom, E2 at the top
next_x = resistor_group(next_x, [R3_LENGTH] * 3, [],
                        [(0, "bottom", "VSS"), (0, "top", "VSS"), (2, "bottom", "VSS"), (2, "top", "VSS"),
                         (1, "bottom", "VB"), (1, "top", "E2")])
# VREF string: D RBOT x7, RTOP x2, RBOT x7 D; RBOT runs right, then back left to VSS
half = RBOT_COUNT // 2
lengths = [RBOT_LENGTH] * (half + 1) + [RTOP_LENGTH] * 2 + [RBOT_LENGTH] * (RBOT_COUNT - half + 1)
top_pair = [half + 1, half + 2]
rbot = [*range(half + 3, half + 3 + RBOT_COUNT - half), *range(half, 0, -1)]
last = len(lengths) - 1
resistor_group(next_x, lengths, [top_pair, rbot],
               [(0, "bottom", "VSS"), (0, "top", "VSS"), (last, "bottom", "VSS"), (last, "top", "VSS"),
                (top_pair[0], "bottom", "VREF"), (top_pair[1], "bottom", "VTOP"), (rbot[0], "bottom", "VTOP"), (rbot[-1], "bottom", "VSS")])

# BUSES AND PORTS
PORT_X = 1.0
for net in BUSES:
    ends = bus_ends[net] + ([PORT_X] if net in ("VREF", "VA", "VB", "VSS") else [])
    wire("M3", min(ends), BUS_Y[net], max(ends), BUS_Y[net])
for net in ("VREF", "VA", "VB", "VSS"):
    y = BUS_Y[net]
    via(PORT_X, y, "M1", "M3")
    top.shapes(layout.layer(8, 2)).insert(db.DBox(PORT_X - WIDE / 2, y - WIDE / 2, PORT_X + WIDE / 2, y + WIDE / 2))
    top.shapes(layout.layer(8, 25)).insert(db.DText(net, db.DTrans(PORT_X, y)))

# LU.b
shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))) for name, pair in
          {"active": (1, 0), "window": (1, 20), "psd": (14, 0), "nwell": (31, 0), "contact": (6, 0)}.items()}
nplus = (shapes["active"] + shapes["window"]) - shapes["psd"] - shapes["nwell"]
ties = (shapes["active"] & shapes["psd"]).interacting(shapes["contact"])
far = nplus - ties.sized(int(TIE_RANGE / layout.dbu))
assert far.is_empty(), f"N+ beyond {TIE_RANGE} um of a substrate tie: {far}"

layout.write(output)
print(f"malgap_core {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
