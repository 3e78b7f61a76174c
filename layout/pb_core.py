# pb_core layout

import sys

import klayout.db as db

# devices: drain, gate, source, W of a unit, L (um), units
DEVICES = {
    "M1": ("BIAS", "INM", "CS", 0.6, 5, 4),
    "M2": ("STG1", "INP", "CS", 0.6, 5, 4),
    "MR1": ("BIASR", "INM", "CSR", 0.6, 5, 4),
    "M3": ("BIAS", "BIAS", "VDD", 64, 0.5, 5),
    "M4": ("STG1", "BIAS", "VDD", 64, 0.5, 5),
    "MR3": ("BIASR", "BIASR", "VDD", 64, 0.5, 5),
    "M8": ("G7", "BIASR", "VDD", 64, 0.5, 4),
    "M6": ("OUT", "STG1", "VDD", 64, 0.5, 40),
    "M5": ("CS", "BIAS", "TAIL", 0.7, 2, 2),
    "MR5": ("CSR", "BIASR", "TAIL", 0.7, 2, 1),
    "M7": ("OUT", "G7", "SINK", 0.517, 2, 10),
    "M9": ("G7", "G7", "VSS", 0.517, 2, 1),
}
RZ = {"w": 0.35, "segment": 6, "segments": 1}
CC = {"w": 25, "l": 28, "units": 2}

# PMOS fingers of one width in rows of at most so many drain-sharing pairs
PMOS_FINGER = 8
PMOS_ROW_PAIRS = 80

PORTS = "INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS".split()
TRUNKS = "VSS TAIL SINK CS CSR INM INP G7 BIASR BIAS VDD OUT STG1".split()

# kit layers
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4 = (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
M3_LABEL = (70, 5)

# drawing pitches (um)
SD = 0.29
TAP_H = 0.49
TRACK = 0.7
TRUNK_W, TRUNK_PITCH = 1.0, 1.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pb_core")
wires = []


def snap(value):
    return round(value * 200) / 200


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch) + 1)
    start = snap((low + high - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(count)]


def via1(x, y):
    square(VIA1, x, y, 0.15)
    box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    box(M2, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    box(M3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    box(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(M4, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def to_trunk(net, x, y):
    wires.append((net, x, y))


# MOS finger row up to li: strips are the n + 1 diffusion nets, gates (net, zone), and a net of None is a dummy
def finger_row(x0, y0, w, l, strips, gates, pmos, narrow):
    pitch = SD + l
    x1, y1 = x0 + len(gates) * pitch + SD, y0 + w
    box(DIFF, x0, y0, x1, y1)
    box(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if not pmos:
        box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    centres = [x0 + SD / 2 + k * pitch for k in range(len(strips))]
    licons = column(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    li = (licons[0] - 0.165, licons[-1] + 0.165)

    # contact the sources and drains
    for x in centres:
        for y in licons:
            square(LICON, x, y, 0.17)
        box(LI, x - 0.085, li[0], x + 0.085, li[1])

    # contact each gate in its zone, a dummy on the side away from its neighbour
    # Poly contacts stand 0.32 um off the diffusion, since Magic wants 0.235 um to P diffusion (licon.9).
    # A dummy's gate and both strips are tied in li to the row-end net, so it carries no current and LVS drops it.
    contacts = {"top": y1 + 0.32, "bottom": y0 - 0.32}
    bars, pads = {}, []
    for k, (net, zone) in enumerate(gates):
        if net is None:
            neighbour = gates[1] if k == 0 else gates[k - 1]
            zone = "bottom" if neighbour[1] == "top" else "top"
        x, y = centres[k] + pitch / 2, contacts[zone]
        low = y0 - (0.485 if zone == "bottom" else 0.13)
        high = y1 + (0.485 if zone == "top" else 0.13)
        box(POLY, x - l / 2, low, x + l / 2, high)
        square(LICON, x, y, 0.17)
        box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        if net is None:
            box(LI, centres[k] - 0.085, y - 0.085, centres[k + 1] + 0.085, y + 0.085)
            for strip in centres[k:k + 2]:
                box(LI, strip - 0.085, li[1] if zone == "top" else li[0], strip + 0.085, y)
        elif narrow:
            box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
            pads.append((net, x, y))
        else:
            bars.setdefault((zone, net), []).append(x)
    zones = [zone for zone, net in bars]
    assert len(zones) == len(set(zones)), "a wide row has one gate net a zone"
    for (zone, net), xs in bars.items():
        box(LI, xs[0] - 0.165, contacts[zone] - 0.085, xs[-1] + 0.165, contacts[zone] + 0.085)

    # keep the strips that reach metal, since a dummy's outer strip is tied in li
    ends = {0, len(strips) - 1} if gates[0][0] is None else set()
    live = [(net, x) for k, (net, x) in enumerate(zip(strips, centres)) if k not in ends]
    return {"x1": x1, "y0": y0, "y1": y1, "li": li, "strips": live, "bars": bars, "pads": pads, "contacts": contacts}


# wide row: buses in metal 2 over the diffusion, gate bars beside it
def wide_routes(row, end):
    nets = list(dict.fromkeys(net for net, x in row["strips"]))
    pitch = (row["y1"] - row["y0"] - 0.8) / len(nets)
    ys = [snap(row["y0"] + 0.4 + pitch * (k + 0.5)) for k in range(len(nets))]
    mcons = column(row["li"][0], row["li"][1], 0.17, 0.36)
    for net, x in row["strips"]:
        for y in mcons:
            square(MCON, x, y, 0.17)
        box(M1, x - 0.13, mcons[0] - 0.145, x + 0.13, mcons[-1] + 0.145)
        via1(x, ys[nets.index(net)])
    for net, y in zip(nets, ys):
        first = min(x for name, x in row["strips"] if name == net)
        box(M2, first - 0.16, y - 0.3, end, y + 0.3)
        to_trunk(net, end, y)
    for (zone, net), xs in row["bars"].items():
        y = row["contacts"][zone]
        for x in xs:
            square(MCON, x, y, 0.17)
        box(M1, xs[0] - 0.145, y - 0.145, end, y + 0.145)
        via1(end - 0.2, y)
        to_trunk(net, end - 0.2, y)


# narrow rows: metal 1 stubs to tracks of metal 2, sources and drains below, gates above
def narrow_routes(rows, below, above, y0, y1):
    low = {net: y0 - 0.8 - TRACK * k for k, net in enumerate(below)}
    high = {net: y1 + 0.9 + TRACK * k for k, net in enumerate(above)}
    starts = {}
    for row in rows:
        mcons = column(row["li"][0], row["li"][1], 0.17, 0.36)
        for net, x in row["strips"]:
            for y in mcons:
                square(MCON, x, y, 0.17)
            box(M1, x - 0.13, mcons[-1] + 0.145, x + 0.13, low[net])
            via1(x, low[net])
            starts.setdefault((net, low[net]), x)
        for net, x, y in row["pads"]:
            square(MCON, x, y, 0.17)
            box(M1, x - 0.145, y - 0.145, x + 0.145, high[net])
            via1(x, high[net])
            starts.setdefault((net, high[net]), x)
    end = rows[-1]["x1"] + 1
    for (net, y), x in starts.items():
        box(M2, x - 0.16, y - 0.16, end, y + 0.16)
        to_trunk(net, end, y)


# tap strip, tied in metal 1 to a stub at its end
def tap_strip(x0, x1, y, pmos, end):
    box(TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
    box(NSDM if pmos else PSDM, x0 - 0.125, y - TAP_H / 2 - 0.125, x1 + 0.125, y + TAP_H / 2 + 0.125)
    xs = column(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for x in xs:
        square(LICON, x, y, 0.17)
    box(LI, xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    for x in column(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.36):
        square(MCON, x, y, 0.17)
    box(M1, xs[0] - 0.145, y - 0.145, end, y + 0.145)
    via1(end - 0.2, y)
    to_trunk("VDD" if pmos else "VSS", end - 0.2, y)


# common-centroid rows of unit devices, ABBA over BAAB, drains at the row ends
def centroid_rows(a, b):
    units = DEVICES[a][5]
    first = ("ABBA" * units)[:units]
    patterns = [first, first.translate(str.maketrans("AB", "BA"))] if b else ["A" * units]
    rows = []
    for pattern in patterns:
        names = [a if letter == "A" else b for letter in pattern]
        strips = [DEVICES[names[0]][0]]
        for k, name in enumerate(names):
            strips.append(DEVICES[name][2] if k % 2 == 0 else DEVICES[name][0])
        gates = [(None, None)] + [(DEVICES[name][1], "top") for name in names] + [(None, None)]
        rows.append(([strips[0]] + strips + [strips[-1]], gates, DEVICES[a][3], DEVICES[a][4]))
    return rows


def finger_pairs(name):
    drain, gate, source, w, l, units = DEVICES[name]
    pairs = w * units / (2 * PMOS_FINGER)
    assert abs(pairs - round(pairs)) < 1e-6, f"{name} is no whole number of finger pairs"
    assert l == DEVICES["M3"][4], f"{name} is not on the mirror length"
    return round(pairs)


# finger pairs sharing a drain, sources and dummies on VDD
def pair_fingers(sequence):
    strips, gates = ["VDD", "VDD"], [(None, None)]
    for name, zone in sequence:
        strips += [DEVICES[name][0], "VDD"]
        gates += [(DEVICES[name][1], zone)] * 2
    return strips + ["VDD"], gates + [(None, None)]


# resistor segments side by side, joined in metal 1 alternately at the top and the bottom
def resistor(x, y):
    w, body, count = RZ["w"], RZ["segment"], RZ["segments"]
    heads = []
    for k in range(count):
        cx = x + 2.2 * k
        box(POLY, cx - w / 2, y - 2.08, cx + w / 2, y + body + 2.08)
        box(POLYRES, cx - w / 2, y, cx + w / 2, y + body)
        box(RPM, cx - w / 2 - 0.46, y - 2.28, cx + w / 2 + 0.46, y + body + 2.28)
        box(PSDM, cx - w / 2 - 0.11, y - 2.19, cx + w / 2 + 0.11, y + body + 2.19)
        box(NPC, cx - w / 2 - 0.095, y - 2.175, cx + w / 2 + 0.095, y + body + 2.175)
        for start, sign in ((y, -1), (y + body, 1)):
            box(LICON, cx - 0.095, start, cx + 0.095, start + 2 * sign)
            box(LI, cx - w / 2, start - 0.08 * sign, cx + w / 2, start + 2.08 * sign)
            for j in range(6):
                square(MCON, cx, start + sign * (0.095 + 0.36 * j), 0.17)
            box(M1, cx - 0.2, start - 0.055 * sign, cx + 0.2, start + 2.05 * sign)
            heads.append((cx, start + 1.6 * sign))
    for k in range(count - 1):
        a, b = heads[2 * k + 1 - k % 2], heads[2 * k + 3 - k % 2]
        box(M1, a[0] - 0.2, a[1] - 0.2, b[0] + 0.2, a[1] + 0.2)
    return heads[0], heads[2 * count - 1 - (count + 1) % 2]


# MIM capacitors in a column on one bottom plate, top plates joined in metal 4
def mims(x, y):
    w, l, count = CC["w"], CC["l"], CC["units"]
    gap = 2.0
    height = count * l + (count - 1) * gap
    box(M3, x - 2.0, y - 0.2, x + w + 0.2, y + height + 0.2)
    box(M4, x + 0.2, y + 0.2, x + 1.2, y + height - 0.2)
    for k in range(count):
        base = y + k * (l + gap)
        box(CAPM, x, base, x + w, base + l)
        box(M4, x + 0.2, base + 0.2, x + w - 0.2, base + l - 0.2)
        for vx in column(x + 0.3, x + w - 0.3, 0.2, 1.0):
            for vy in column(base + 0.3, base + l - 0.3, 0.2, 1.0):
                square(VIA3, vx, vy, 0.2)
    return height


# small devices as finger rows of their units with a dummy at each end, replica row and input pair rows, bottom up, with a substrate tap below each
small = ["M5", "MR5", "M7", "M9"]
below = list(dict.fromkeys(net for name in small for net in (DEVICES[name][0], DEVICES[name][2])))
above = list(dict.fromkeys(DEVICES[name][1] for name in small))
taps = [0.5]
y0 = taps[-1] + 0.8 + TRACK * len(below)
small_rows, x = [], 0
for name in small:
    drain, gate, source, w, l, units = DEVICES[name]
    strips = [source if k % 2 else drain for k in range(units + 1)]
    strips = [strips[0]] + strips + [strips[-1]]
    gates = [(None, None)] + [(gate, "top")] * units + [(None, None)]
    small_rows.append(finger_row(x, y0, w, l, strips, gates, False, True))
    x = small_rows[-1]["x1"] + 1.5
y1 = max(row["y1"] for row in small_rows)
bands = [(small_rows, below, above, y0, y1)]
taps.append(y1 + 0.9 + TRACK * len(above))
for strips, gates, w, l in centroid_rows("MR1", None) + centroid_rows("M1", "M2")[::-1]:
    below = list(dict.fromkeys(strips))
    above = list(dict.fromkeys(net for net, zone in gates if net))
    y0 = taps[-1] + 0.8 + TRACK * len(below)
    row = finger_row(0, y0, w, l, strips, gates, False, True)
    bands.append(([row], below, above, y0, row["y1"]))
    taps.append(row["y1"] + 0.9 + TRACK * len(above))
nmos_x1 = max(row["x1"] for band in bands for row in band[0])

# mirror row interdigitated ABBA with the replica mirror and M8 beside it, then rows of M6
assert finger_pairs("M3") == finger_pairs("M4"), "M3 and M4 differ"
pattern = ("ABBA" * finger_pairs("M3"))[:2 * finger_pairs("M3")]
mirror = [("M3" if letter == "A" else "M4", "top") for letter in pattern]
mirror += [("MR3", "bottom")] * finger_pairs("MR3") + [("M8", "bottom")] * finger_pairs("M8")
pmos_rows = [mirror]
left = finger_pairs("M6")
while left:
    count = min(PMOS_ROW_PAIRS, -(-left // -(-left // PMOS_ROW_PAIRS)))
    pmos_rows.append([("M6", "top")] * count)
    left -= count
ntaps = [taps[-1] + 2.2]
wide = []
for sequence in pmos_rows:
    strips, gates = pair_fingers(sequence)
    wide.append(finger_row(0, ntaps[-1] + 1.0, PMOS_FINGER, DEVICES["M3"][4], strips, gates, True, False))
    ntaps.append(wide[-1]["y1"] + 1.0)
pmos_x1 = max(row["x1"] for row in wide)
box(NWELL, -0.4, ntaps[0] - TAP_H / 2 - 0.4, pmos_x1 + 0.4, ntaps[-1] + TAP_H / 2 + 0.4)

# route every row and tap out to the right
right = max(nmos_x1, pmos_x1) + 1.2
for band in bands:
    narrow_routes(*band)
for row in wide:
    wide_routes(row, right)
for y in taps:
    tap_strip(0, nmos_x1, y, False, right)
for y in ntaps:
    tap_strip(0, pmos_x1, y, True, right)
channel = max(x for net, x, y in wires) + 1.0
trunk_x = {net: channel + TRUNK_PITCH * k + TRUNK_W / 2 for k, net in enumerate(TRUNKS)}

# Miller resistor and capacitors right of the trunks
rz_x = trunk_x[TRUNKS[-1]] + 3.0
mim_x = rz_x + 2.2 * RZ["segments"] + 4.0
mim_y = 2.0
mim_h = mims(mim_x, mim_y)
stg1_head, zero_head = resistor(rz_x, mim_y + mim_h - 12)
via1(*stg1_head)
box(M2, trunk_x["STG1"], stg1_head[1] - 0.2, stg1_head[0] + 0.16, stg1_head[1] + 0.2)
to_trunk("STG1", trunk_x["STG1"], stg1_head[1])

# top plates from the far end of the resistor
via1(*zero_head)
via2(*zero_head)
via3(*zero_head)
box(M4, zero_head[0] - 0.3, zero_head[1] - 0.3, mim_x + 1.0, zero_head[1] + 0.3)

# bottom plate from the OUT trunk, over a bridge in metal 4
out_y = mim_y + 3.0
for y in column(out_y - 1.0, out_y + 1.0, 0.2, 0.5):
    via3(mim_x - 1.0, y)
via3(trunk_x["OUT"], out_y)
box(M4, trunk_x["OUT"] - 0.3, out_y - 1.0, mim_x - 0.7, out_y + 1.0)
wires.append(("OUT", trunk_x["OUT"], out_y))

# trunks in metal 3, a via at each wire
for net, x in trunk_x.items():
    ys = [y for name, end, y in wires if name == net]
    box(M3, x - TRUNK_W / 2, min(ys) - 0.5, x + TRUNK_W / 2, max(ys) + 0.5)
for net, x, y in wires:
    if x < trunk_x[net]:
        box(M2, x - 0.16, y - 0.16, trunk_x[net] + 0.19, y + 0.16)
    if (net, x, y) != ("OUT", trunk_x["OUT"], out_y):
        via2(trunk_x[net], y)

# label the ports on their trunks
for net in PORTS:
    ys = [y for name, end, y in wires if name == net]
    top.shapes(layout.layer(*M3_LABEL)).insert(db.DText(net, trunk_x[net], snap(sum(ys) / len(ys))))

size = top.dbbox()
print(f"pb_core: {size.width():.2f} x {size.height():.2f} um, writing {sys.argv[1]}")
layout.write(sys.argv[1])
