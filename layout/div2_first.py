# ------------------------------------------------------------------------------
# div2_first.py    first divider layout, writes its GDS and PNG
# ------------------------------------------------------------------------------

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

GDS = os.path.join(ROOT, "build/gds/div2_first.gds")
PNG = os.path.join(ROOT, "doc/plots/layout_div2_first.png")
TEMP = os.path.join(ROOT, "build/tmp/layout_div2_first")

os.makedirs(TEMP, exist_ok=True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
tempfile.tempdir = TEMP

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),   "psd":    (14, 0),
    "nwell":  (31, 0),  "tgo":    (44, 0),
    "m1":     (8, 0),   "v1":     (19, 0),  "m2":     (10, 0),  "v2":     (29, 0),
    "m3":     (30, 0),  "v3":     (49, 0),  "m4":     (50, 0),  "v4":     (66, 0),
    "m5":     (67, 0),  "tv1":    (125, 0), "tm1":    (126, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5"}
VIA = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}

VIA_SIZE     = 0.19
PAD          = 0.40     # via landing on m3 and m4
WIRE         = 0.40     # stubs, trunks and lanes
SPACE        = 0.25     # kept between wires of other nets
PAIR_SPACE   = 3.00     # kept between the lanes of a differential pair
LANE_SPACE   = 1.00     # kept between signal lanes
SUPPLY_WIRE  = 3.00     # vdd33 and vss, about 14 mA each
SUPPLIES     = ("vdd33", "vss")
CHANNEL_EDGE = 0.60
STAGE_GAP    = 3.00
DEVICE_GAP   = 1.20

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div2_first")
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


# ------------------------------------------------------------------------------
# Drawn routing, kept by net for the self-check
# ------------------------------------------------------------------------------

drawn = {}


def wire(net, metal, x0, y0, x1, y1):
    name = METAL[metal]
    box(top, name, x0, y0, x1, y1)
    drawn.setdefault(name, []).append((net, db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                                    snap(max(x0, x1)), snap(max(y0, y1)))))


def pad(net, metal, x, y, width=PAD, height=PAD):
    wire(net, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


via_centres = {}


def via(net, lower, x, y):
    # a via closer than the via spacing to one already there is dropped
    half = VIA_SIZE / 2
    x, y = snap(x), snap(y)
    placed = via_centres.setdefault(lower, [])
    if any(abs(x - px) < 0.42 and abs(y - py) < 0.42 for px, py in placed):
        return
    placed.append((x, y))
    box(top, VIA[lower], x - half, y - half, x + half, y + half)


def stack(net, start, end, x, y, flat=False):
    # a flat m2 pad on an npn bar clears the emitter plate
    x, y = snap(x), snap(y)
    low, high = min(start, end), max(start, end)
    for metal in range(low, high):
        via(net, metal, x, y)
    for metal in range(low, high + 1):
        if metal in (1, 5) or (metal == start and metal != 2):
            continue
        if metal == 2 and low == 1:
            pad(net, 2, x, y, *((0.50, 0.29) if flat else (0.30, 0.48)))
        else:
            pad(net, metal, x, y)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    return pcells[key]


class Device:
    def __init__(self, name, kind, nets, **options):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.options = options
        self.cell = layout.create_cell(name)
        self.pins = {}
        getattr(self, "draw_" + kind)(**options)
        self.local_box = self.cell.dbbox()

    def pin(self, name, metal, x, y, direction, flat=False):
        self.pins[name] = (metal, x, y, direction, flat)

    def draw_npn(self, nx=1, emitter="down"):
        self.cell.insert(db.DCellInstArray(pcell("npn13G2", Nx=nx).cell_index(), db.DTrans()))
        right = 0.925 + 1.85 * (nx - 1)
        middle = 1.85 * (nx - 1) / 2
        collector_y = 1.13 if nx == 1 else 1.24
        self.pin("C", 1, middle, collector_y, "up", flat=True)
        self.pin("B", 1, middle, -1.14, "down", flat=True)
        gap = right + 2.425 + DEVICE_GAP / 2
        box(self.cell, "m2", right - 0.1, -0.2, gap + 0.2, 0.2)
        self.pin("E", 2, gap, 0.0, emitter)

    def draw_rppd(self, w, l, fold=False, rotate=False, direction=None):
        width, length = float(w), float(l)
        cell = pcell("rppd", w=f"{w}u", l=f"{l}u")
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        if fold:
            self.pin("A", 1, width / 2 + 0.35, -0.28, "down")
            self.pin("B", 1, width / 2 - 0.35, length + 0.28, "down")
        else:
            self.pin("A", 1, width / 2, -0.28, direction or "down")
            self.pin("B", 1, width / 2, length + 0.28, direction or "up")
        self.fold = fold

    def draw_cap(self, w, l, top_plate="port"):
        size = float(w)
        self.cell.insert(db.DCellInstArray(pcell("cmim", w=f"{w}u", l=f"{l}u").cell_index(), db.DTrans()))
        self.pin("M", 5, size / 2, -0.3, "down")
        middle = size / 2
        if top_plate == "port":
            box(self.cell, "tm1", -8.0, middle - 1.0, 0.5, middle + 1.0)
            self.port_point = (-7.5, middle)
        else:
            island = size + 1.55
            box(self.cell, "tm1", middle - 0.82, size - 0.5, middle + 0.82, island + 0.82)
            box(self.cell, "tv1", middle - 0.21, island - 0.21, middle + 0.21, island + 0.21)
            box(self.cell, "m5", middle - 0.41, island - 0.41, middle + 0.41, island + 0.41)
            self.pin("T", 5, middle, island, "up")

    def draw_mos(self, flavour):
        cell = pcell(flavour, w="10u", l="0.5u", ng="4")
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        for x in (0.07, 1.83, 3.59):
            box(self.cell, "m1", x, -0.75, x + 0.16, 0.0)
        box(self.cell, "m1", 0.07, -0.75, 3.75, -0.45)
        self.pin("S", 1, 1.91, -0.6, "down")
        for x in (1.03, 2.79):
            box(self.cell, "m1", x - 0.145, 1.0, x + 0.145, 1.5)
            box(self.cell, "v1", x - 0.095, 1.155, x + 0.095, 1.345)
        box(self.cell, "m2", 0.835, 1.05, 4.45, 1.45)
        self.pin("D", 2, 4.25, 1.25, "up")
        box(self.cell, "poly", 0.34, 2.68, 3.48, 3.04)
        box(self.cell, "cont", 1.83, 2.78, 1.99, 2.94)
        box(self.cell, "m1", 1.66, 2.73, 2.16, 2.99)
        self.pin("G", 1, 1.91, 2.86, "up")

    def draw_pmos(self):
        self.draw_mos("pmosHV")

    def draw_nmos(self):
        self.draw_mos("nmosHV")

    def draw_ptap(self, direction="down"):
        self.cell.insert(db.DCellInstArray(pcell("ptap1", w="1u", l="1u").cell_index(), db.DTrans()))
        self.pin("T", 1, 0.5, 0.5, direction)

    def draw_ntap(self, direction="down"):
        self.cell.insert(db.DCellInstArray(pcell("ntap1", w="1u", l="1u").cell_index(), db.DTrans()))
        self.pin("T", 1, 0.5, 0.5, direction)


# ------------------------------------------------------------------------------
# Schematic devices, p side
# ------------------------------------------------------------------------------

# The n side is the mirror image, made by renaming _p to _n in device and net
# names. Each entry: name, kind, nets, options.
P_LOADS = [
    ("input_cap_p",      "cap",  {"T": "in_p", "M": "base_p"},                 dict(w="5.2", l="5.2")),
    ("input_load_p",     "rppd", {"A": "input_p", "B": "input_top"},           dict(w="4", l="4.91")),
    ("buffer_load_p",    "rppd", {"A": "buffer_p", "B": "buffer_top"},         dict(w="4", l="2.84")),
    ("clock_ballast_p",  "rppd", {"A": "clock_p", "B": "clock_sink_p"},        dict(w="1", l="4.59", fold=True)),
    ("master_load_p",    "rppd", {"A": "master_p", "B": "vdd33"},              dict(w="4", l="3.62")),
    ("master_ballast_p", "rppd", {"A": "master_follow_p", "B": "master_sink_p"}, dict(w="1", l="11.4", fold=True)),
    ("slave_load_p",     "rppd", {"A": "slave_p", "B": "vdd33"},               dict(w="4", l="3.62")),
    ("slave_shift_p",    "rppd", {"A": "slave_follow_p", "B": "out_p"},        dict(w="1", l="2.97", fold=True)),
    ("slave_ballast_p",  "rppd", {"A": "out_p", "B": "slave_sink_p"},          dict(w="1", l="4.59", fold=True)),
    ("slave_speed_p",    "cap",  {"T": "slave_follow_p", "M": "out_p"},        dict(w="5.8", l="5.8", top_plate="via")),
]


def npn(name, collector, base, emitter_net, nx=1, **options):
    return (name, "npn", {"C": collector, "B": base, "E": emitter_net}, dict(nx=nx, **options))


P_PAIRS = [
    npn("input_p",            "input_n",       "base_p",          "input_tail"),
    npn("buffer_p",           "buffer_n",      "input_p",         "buffer_tail"),
    npn("clock_follower_p",   "vdd33",         "buffer_p",        "clock_p"),
    npn("clock_sink_p",       "clock_sink_p",  "bus",             "vss", 3),
    npn("master_sense_p",     "master_n",      "slave_follow_n",  "master_track"),
    npn("master_hold_p",      "master_n",      "master_follow_p", "master_hold"),
    npn("master_clock_p",     "master_track",  "clock_p",         "master_tail"),
    npn("master_follower_p",  "vdd33",         "master_p",        "master_follow_p", emitter="up"),
    npn("master_sink_p",      "master_sink_p", "bus",             "vss", 2),
    npn("slave_sense_p",      "slave_n",       "master_follow_p", "slave_track"),
    npn("slave_hold_p",       "slave_n",       "slave_follow_p",  "slave_hold"),
    npn("slave_clock_n",      "slave_hold",    "clock_p",         "slave_tail"),
    npn("slave_follower_p",   "vdd33",         "slave_p",         "slave_follow_p", emitter="up"),
    npn("slave_sink_p",       "slave_sink_p",  "bus",             "vss", 3),
]

AXIS = [
    ("tap_axis_0",      "ptap", {"T": "vss"}, {}),
    npn("input_ref",    "vdd33",       "vdd33",   "input_ref"),
    ("input_common",    "rppd", {"A": "vdd33", "B": "input_top"},           dict(w="4", l="9.45")),
    ("input_ballast",   "rppd", {"A": "input_sink", "B": "input_tail"},     dict(w="2", l="3.29")),
    npn("input_sink",   "input_sink",  "bus",     "vss", 6),
    ("buffer_common",   "rppd", {"A": "vdd33", "B": "buffer_top"},          dict(w="4", l="3.23")),
    ("buffer_ballast",  "rppd", {"A": "buffer_sink", "B": "buffer_tail"},   dict(w="4", l="3.23")),
    npn("buffer_sink",  "buffer_sink", "bus",     "vss", 10),
    ("tap_axis_1",      "ptap", {"T": "vss"}, {}),
    npn("master_tail",  "master_tail", "bus",     "vss", 6),
    ("tap_axis_2",      "ptap", {"T": "vss"}, {}),
    npn("slave_tail",   "slave_tail",  "bus",     "vss", 6),
    ("tap_axis_3",      "ptap", {"T": "vss"}, {}),
]

# stage columns: p-side loads, p-side transistors, axis devices
STAGES = [
    (["input_cap_p"],                          [],                                                         ["tap_axis_0", "input_ref"]),
    (["input_load_p"],                         ["input_p"],                                                ["input_common", "input_ballast", "input_sink"]),
    (["buffer_load_p"],                        ["buffer_p"],                                               ["buffer_common", "buffer_ballast", "buffer_sink"]),
    (["clock_ballast_p"],                      ["clock_follower_p", "clock_sink_p"],                       ["tap_axis_1"]),
    (["master_load_p"],                        ["master_clock_p", "master_sense_p", "master_hold_p"],      ["master_tail"]),
    (["master_ballast_p"],                     ["master_follower_p", "master_sink_p"],                     ["tap_axis_2"]),
    (["slave_load_p"],                         ["slave_clock_n", "slave_sense_p", "slave_hold_p"],         ["slave_tail"]),
    (["slave_shift_p", "slave_ballast_p", "slave_speed_p"], ["slave_follower_p", "slave_sink_p"],          ["tap_axis_3"]),
]

BIAS = [
    ("tap_bias_0",      "ptap", {"T": "vss"}, {}),
    npn("reference",    "ib",     "ib",   "vss"),
    npn("copy",         "copy",   "ib",   "vss"),
    ("copy_ballast",    "rppd", {"A": "copy", "B": "mirror"},              dict(w="0.5", l="23.07", direction="up")),
    ("mirror_in",       "pmos", {"D": "mirror", "G": "mirror", "S": "vdd33"}, {}),
    ("mirror_out_a",    "pmos", {"D": "helper", "G": "mirror", "S": "vdd33"}, {}),
    ("mirror_out_b",    "pmos", {"D": "helper", "G": "mirror", "S": "vdd33"}, {}),
    ("mirror_well_tap", "ntap", {"T": "vdd33"}, {}),
    ("unit_ballast",    "rppd", {"A": "unit", "B": "helper"},              dict(w="1", l="11.4", direction="up")),
    npn("unit",         "unit",   "bus",  "vss"),
    ("helper",          "nmos", {"D": "vdd33", "G": "helper", "S": "bus"}, {}),
    ("bleed",           "rppd", {"A": "vss", "B": "bus"},                  dict(w="0.5", l="7.51", direction="down")),
    ("input_ref_load",  "rppd", {"A": "vss", "B": "input_ref"},            dict(w="0.5", l="23.07", direction="down")),
    ("tap_bias_1",      "ptap", {"T": "vss"}, {}),
]

INPUT_BIAS_P = ("input_bias_p", "rppd", {"A": "input_ref", "B": "base_p"}, dict(w="0.5", l="38.6", direction="down"))

PMOS_GROUP = ["mirror_in", "mirror_out_a", "mirror_out_b", "mirror_well_tap"]


def swap(text):
    if text.endswith("_p"):
        return text[:-2] + "_n"
    if text.endswith("_n"):
        return text[:-2] + "_p"
    return text


def mirrored(entry):
    name, kind, nets, options = entry
    return swap(name), kind, {pin: swap(net) for pin, net in nets.items()}, options


# The slave clock transistor driven by clock_p sits in the p row, so neither
# clock net crosses the axis. The clock pairs steer into track and hold,
# which are not p and n names.
N_SIDE_NETS = {"master_clock_n": {"C": "master_hold"}, "slave_clock_p": {"C": "slave_track"}}


def n_side(entry):
    name, kind, nets, options = mirrored(entry)
    nets.update(N_SIDE_NETS.get(name, {}))
    return name, kind, nets, options


# ------------------------------------------------------------------------------
# Rows and columns
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, name, flip):
        self.name = name
        self.flip = flip
        self.devices = []

    def add(self, device, x, rotate=False):
        base = db.DTrans(db.DTrans.R90) if rotate else db.DTrans()
        if self.flip:
            base = db.DTrans(db.DTrans.M0) * base
        shape = device.local_box.transformed(base)
        device.base = base
        device.shape = shape
        device.x = snap(x - shape.left)
        device.row = self
        self.devices.append(device)
        return x + shape.width()

    def height(self):
        return max(device.shape.height() for device in self.devices)


devices = {}


def make(entry):
    name, kind, nets, options = entry
    device = Device(name, kind, nets, **options)
    devices[name] = device
    return device


by_name = {entry[0]: entry for entry in P_LOADS + P_PAIRS + AXIS}

rows = [Row("bias_top", False), Row("loads_p", False), Row("pairs_p", False), Row("axis", False),
        Row("pairs_n", True), Row("loads_n", True), Row("bias", True)]
bias_top, loads_p, pairs_p, axis, pairs_n, loads_n, bias = rows

x = 0.0
for loads, pairs, centre in STAGES:
    ends = []
    for group, row_p, row_n in ((loads, loads_p, loads_n), (pairs, pairs_p, pairs_n)):
        cursor = x
        for name in group:
            cursor = row_p.add(make(by_name[name]), cursor)
            row_n.add(make(n_side(by_name[name])), cursor - devices[name].shape.width())
            cursor += DEVICE_GAP
        ends.append(cursor)
    cursor = x
    for name in centre:
        cursor = axis.add(make(by_name[name]), cursor) + DEVICE_GAP
    ends.append(cursor)
    x = max(ends) + STAGE_GAP - DEVICE_GAP

input_x = devices["input_cap_p"].shape.right + 2 * DEVICE_GAP
bias_top.add(make(INPUT_BIAS_P), input_x, rotate=True)
cursor = bias.add(make(n_side(INPUT_BIAS_P)), input_x, rotate=True) + 2 * DEVICE_GAP
for entry in BIAS:
    gap = 0.6 if entry[0] in PMOS_GROUP[1:] else DEVICE_GAP * 2
    lying = entry[1] == "rppd"
    cursor = bias.add(make(entry), cursor, rotate=lying) + gap


# ------------------------------------------------------------------------------
# Pins to channels
# ------------------------------------------------------------------------------

# Channel k lies above row k. A pin reaches the channel above it on m4 and
# the channel below it on m2, so stubs from the two sides never meet, and
# trunks run on m3. Nets in several channels get a vertical m4 lane.
pins = []
for index, row in enumerate(rows):
    for device in row.devices:
        for pin, (metal, px, py, direction, flat) in device.pins.items():
            net = device.nets[pin]
            point = device.base * db.DPoint(px, py)
            if row.flip:
                direction = "up" if direction == "down" else "down"
            channel = index if direction == "up" else index + 1
            pins.append(dict(net=net, device=device, metal=metal, x=device.x + point.x,
                             local_y=point.y, channel=channel, row=index, flat=flat))

channel_nets = [dict() for _ in range(len(rows) + 1)]
for item in pins:
    channel_nets[item["channel"]].setdefault(item["net"], []).append(item["x"])


def width_of(net):
    return SUPPLY_WIRE if net in SUPPLIES else WIRE


# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------

# m4 is taken, by band, where a pin climbs to the channel above. Band 2k is
# channel k and band 2k+1 is row k.
occupied = []
for item in pins:
    if item["channel"] == item["row"]:
        occupied.append((2 * item["row"], 2 * item["row"] + 1, item["x"] - PAD / 2, item["x"] + PAD / 2, item["net"], False))
    elif item["metal"] == 5:
        occupied.append((2 * item["row"] + 1, 2 * item["row"] + 1, item["x"] - PAD / 2, item["x"] + PAD / 2, item["net"], False))

left_edge = min(row.devices[0].x + row.devices[0].shape.left for row in rows)
right_edge = max(device.x + device.shape.right for row in rows for device in row.devices)

lanes = {}
spans = {}
for net in sorted({item["net"] for item in pins}, key=lambda n: (n not in SUPPLIES, n)):
    channels = sorted({item["channel"] for item in pins if item["net"] == net})
    if len(channels) < 2:
        continue
    first, last = 2 * channels[0], 2 * channels[-1]
    spans[net] = (channels[0], channels[-1])
    half = width_of(net) / 2
    # start where the trunks the lane joins are shortest in total
    reach = []
    for channel in channels:
        xs = [item["x"] for item in pins if item["net"] == net and item["channel"] == channel]
        reach.append((min(xs), max(xs)))
    centre = min((x for ends in reach for x in ends),
                 key=lambda x: sum(max(start - x, 0, x - end) for start, end in reach))
    for step in range(0, 20000):
        candidate = snap(centre + (step // 2) * 0.05 * (1 if step % 2 == 0 else -1))
        if candidate - half < left_edge or candidate + half > right_edge:
            continue
        # a lane beside a climb of its own net, but not on it, leaves a notch
        clear = all(b1 < first or b0 > last
                    or other == net and (net in SUPPLIES or abs(candidate - (x0 + x1) / 2) < 0.01)
                    or candidate + half + gap <= x0 or candidate - half - gap >= x1
                    for b0, b1, x0, x1, other, lane in occupied
                    for gap in [PAIR_SPACE if other == swap(net)
                                else LANE_SPACE if lane and net not in SUPPLIES and other not in SUPPLIES
                                else SPACE])
        if clear:
            break
    else:
        raise SystemExit(f"no lane for {net}")
    lanes[net] = candidate
    occupied.append((first, last, candidate - half, candidate + half, net, True))
    for channel in channels:
        channel_nets[channel][net].append(candidate)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

tracks = []   # per channel: net -> (offset below the channel top, width)
heights = []
for nets in channel_nets:
    lines = []    # each line: [end x, width, nets]
    order = sorted(nets.items(), key=lambda item: (item[0] not in SUPPLIES, min(item[1])))
    for net, xs in order:
        start, end = min(xs) - 1.0, max(xs) + 1.0
        for line in lines:
            if net not in SUPPLIES and line[1] == WIRE and line[0] + SPACE + 0.4 < start:
                line[0] = end
                line[2].append(net)
                break
        else:
            lines.append([end, width_of(net), [net]])
    offsets = {}
    depth = CHANNEL_EDGE
    for end, width, members in lines:
        for net in members:
            offsets[net] = (depth + width / 2, width)
        depth += width + SPACE + 0.1
    tracks.append(offsets)
    heights.append(depth - SPACE - 0.1 + CHANNEL_EDGE if lines else 2 * CHANNEL_EDGE)

# rows and channels top down
channel_top = []
row_bottom = []
y = 0.0
for index, row in enumerate(rows):
    channel_top.append(y)
    y -= heights[index]
    y -= row.height()
    row_bottom.append(y)
channel_top.append(y)
y -= heights[-1]
bottom_edge = y

for index, row in enumerate(rows):
    for device in row.devices:
        if row.flip:
            device.y = snap(row_bottom[index] + row.height() - device.shape.top)
        else:
            device.y = snap(row_bottom[index] - device.shape.bottom)
        trans = db.DTrans(db.DVector(device.x, device.y)) * device.base
        top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        device.trans = trans


def track_y(channel, net):
    offset, width = tracks[channel][net]
    return channel_top[channel] - offset


# ------------------------------------------------------------------------------
# Stubs, trunks and lanes
# ------------------------------------------------------------------------------

for item in pins:
    device = item["device"]
    px = snap(item["x"])
    py = snap(device.y + item["local_y"])
    ty = track_y(item["channel"], item["net"])
    net = item["net"]
    landings = (-0.8, 0.0, 0.8) if net in SUPPLIES else (0.0,)
    if item["channel"] == item["row"]:
        stack(net, item["metal"], 4, px, py, item["flat"])
        wire(net, 4, px - WIRE / 2, py - PAD / 2, px + WIRE / 2, ty + max(landings) + PAD / 2)
        for dy in landings:
            stack(net, 3, 4, px, ty + dy)
    else:
        stack(net, item["metal"], 2, px, py, item["flat"])
        wire(net, 2, px - 0.15, py, px + 0.15, ty + min(landings))
        for dy in landings:
            pad(net, 2, px, ty + dy, 0.3, 0.48)
            stack(net, 2, 3, px, ty + dy)
    item["y"] = py

for channel, nets in enumerate(channel_nets):
    for net, xs in nets.items():
        offset, width = tracks[channel][net]
        ty = channel_top[channel] - offset
        reach = max(PAD, width) / 2
        wire(net, 3, min(xs) - reach, ty - width / 2, max(xs) + reach, ty + width / 2)

for net, lx in lanes.items():
    first, last = spans[net]
    half = width_of(net) / 2
    y0, y1 = track_y(first, net), track_y(last, net)
    wire(net, 4, lx - half, y1 - tracks[last][net][1] / 2, lx + half, y0 + tracks[first][net][1] / 2)
    for channel in range(first, last + 1):
        if net in tracks[channel]:
            ty = track_y(channel, net)
            if net in SUPPLIES:
                for dx in (-0.8, 0.0, 0.8):
                    for dy in (-0.8, 0.0, 0.8):
                        via(net, 3, lx + dx, ty + dy)
            else:
                via(net, 3, lx, ty)


# ------------------------------------------------------------------------------
# Well of the mirror
# ------------------------------------------------------------------------------

well = db.DBox()
for name in PMOS_GROUP:
    device = devices[name]
    inner = db.DBox(0, 0, 3.82, 2.5) if name != "mirror_well_tap" else db.DBox(0, 0, 1, 1)
    well += inner.transformed(device.trans)
well = well.enlarged(0.62, 0.62)
box(top, "nwell", well.left, well.bottom, well.right, well.top)
box(top, "tgo", well.left, well.bottom, well.right, well.top)


# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

def label(text, metal_name, point):
    number, _ = LAYERS[metal_name]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(point.x, point.y))))


for side in ("p", "n"):
    cap = devices["input_cap_" + side]
    label("in_" + side, "tm1", cap.trans * db.DPoint(*cap.port_point))
    speed = devices["slave_speed_" + side]
    label("out_" + side, "m5", speed.trans * db.DPoint(5.8 / 2, 5.8 / 2))

for net in ("ib", "vdd33", "vss"):
    channel = min(index for index, nets in enumerate(channel_nets) if net in nets)
    label(net, "m3", db.DPoint(min(channel_nets[channel][net]), track_y(channel, net)))


# ------------------------------------------------------------------------------
# Self-check of the routing
# ------------------------------------------------------------------------------

problems = []
for name, shapes in drawn.items():
    shapes = sorted(shapes, key=lambda item: item[1].left)
    for index, (net, shape) in enumerate(shapes):
        grown = shape.enlarged(0.21 - 0.001, 0.21 - 0.001)
        for other, neighbour in shapes[index + 1:]:
            if neighbour.left > grown.right:
                break
            if other != net and grown.overlaps(neighbour):
                problems.append(f"{name}: {net} {shape} against {other} {neighbour}")
for line in problems[:40]:
    print(line)
if problems:
    raise SystemExit(f"{len(problems)} routing conflicts")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)

bounds = top.dbbox()
print(f"div2_first: {bounds.width():.2f} x {bounds.height():.2f} um, "
      f"box {bounds}, area {bounds.width() * bounds.height():.0f} um2")


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

import klayout.lay as lay  # noqa: E402

PICTURE_LAYERS = [
    ("nwell", 0x80c080), ("activ", 0x40a040), ("poly", 0xd04040), ("m1", 0x4060ff),
    ("m2", 0xc060c0), ("m3", 0x30b0b0), ("m4", 0xd09020), ("m5", 0x909090), ("tm1", 0x806040),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.clear_layers()
for name, colour in PICTURE_LAYERS:
    number, datatype = LAYERS[name]
    properties = lay.LayerProperties()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
width = 800
height = int(width * bounds.height() / bounds.width()) + 1
view.save_image_with_options(PNG, width, height, 1, 2, 0, bounds.enlarged(1.0, 1.0), False)
print(f"wrote {os.path.relpath(PNG, ROOT)}")
