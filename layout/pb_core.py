# pb_core layout

import sys

from shapes import M2, M3, M4, NWELL, TAP_H, TRACK, Cell, column, dummied_row

# devices: drain, gate, source, W of a unit, L (um), units
DEVICES = {
    "M1": ("BIAS", "INM", "CS", 0.6, 5, 4),
    "M2": ("STG1", "INP", "CS", 0.6, 5, 4),
    "MR1": ("BIASR", "INM", "CSR", 0.6, 5, 4),
    "M3": ("BIAS", "BIAS", "VDD", 64, 0.5, 5),
    "M4": ("STG1", "BIAS", "VDD", 64, 0.5, 5),
    "MR3": ("BIASR", "BIASR", "VDD", 64, 0.5, 5),
    "M8": ("G9", "BIASR", "VDD", 64, 0.5, 8),
    "MK8": ("D8X", "BIASR", "VDD", 64, 0.5, 4),
    "M6": ("OUT", "STG1", "VDD", 64, 0.5, 40),
    "M5": ("CS", "BIAS", "TAIL", 0.7, 2, 2),
    "MR5": ("CSR", "BIASR", "TAIL", 0.7, 2, 1),
    "M7": ("OUT", "G7", "SINK", 0.517, 2, 10),
    "M9": ("G9", "G9", "VSS", 0.517, 2, 2),
    "MK9": ("D9X", "G9", "VSS", 0.517, 2, 1),
    "MS8": ("D8X", "KICK", "G9", 1, 0.15, 1),
    "MS9": ("D9X", "KICK", "G9", 1, 0.15, 1),
    "MF": ("G9", "KICK", "G7", 0.42, 0.15, 1),
}
RZ = {"w": 0.35, "segment": 2, "segments": 1}
RF = {"w": 0.35, "segment": 40, "segments": 3}
CC = {"w": 29, "l": 28, "units": 2}
CF = {"w": 18.5, "l": 18.5}

# PMOS fingers of one width, 16 um so that the wide rows stand about as tall as the capacitor column
PMOS_FINGER = 16

PORTS = "INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS G7 KICK".split()
TRUNKS = "TAIL SINK CS CSR INM INP KICK D8X D9X BIASR BIAS VDD OUT G9 G7 STG1 VSS".split()

cell = Cell("pb_core")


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


def unit_row(name):
    drain, gate, source, w, l, units = DEVICES[name]
    strips, gates = dummied_row(drain, source, gate, units)
    return strips, gates, w, l


# MK9 shares its VSS strip with M9a, so the row ends on D9X and on VSS
def sink_bias_row():
    drain, gate, source, w, l, units = DEVICES["M9"]
    strips = [DEVICES["MK9"][0], source, drain, source]
    gates = [(None, None)] + [(gate, "top")] * (units + 1) + [(None, None)]
    return [strips[0]] + strips + [strips[-1]], gates, w, l


# switches on G9 share its strip, no dummies
def switch_rows():
    ms8, ms9, mf = DEVICES["MS8"], DEVICES["MS9"], DEVICES["MF"]
    return [([ms8[0], ms8[2], ms9[0]], [(ms8[1], "top")] * 2, ms8[3], ms8[4]),
            ([mf[0], mf[2]], [(mf[1], "top")], mf[3], mf[4])]


# lower band of small devices, each unit row with a dummy at each end, then the replica row and the
# input pair rows, bottom up, with a substrate tap below each that ties the dummies off
lower = [unit_row("M5"), unit_row("MR5"), unit_row("M7"), sink_bias_row()]
taps = [0.5]
below = list(dict.fromkeys(net for strips, gates, w, l in lower + switch_rows() for net in strips))
above = list(dict.fromkeys(net for strips, gates, w, l in lower + switch_rows() for net, zone in gates if net))
y0 = taps[-1] + 0.8 + TRACK * len(below)
small_rows, x = [], 0
for strips, gates, w, l in lower:
    small_rows.append(cell.finger_row(x, y0, w, l, strips, gates, False, True, tap=taps[-1]))
    x = small_rows[-1]["x1"] + 1.5
for strips, gates, w, l in switch_rows():
    small_rows.append(cell.finger_row(x, y0, w, l, strips, gates, False, True))
    x = small_rows[-1]["x1"] + 1.5
y1 = max(row["y1"] for row in small_rows)
bands = [(small_rows, below, above, y0, y1)]
taps.append(y1 + 0.9 + TRACK * len(above))
for strips, gates, w, l in centroid_rows("MR1", None) + centroid_rows("M1", "M2")[::-1]:
    below = list(dict.fromkeys(strips))
    above = list(dict.fromkeys(net for net, zone in gates if net))
    y0 = taps[-1] + 0.8 + TRACK * len(below)
    row = cell.finger_row(0, y0, w, l, strips, gates, False, True, tap=taps[-1])
    bands.append(([row], below, above, y0, row["y1"]))
    taps.append(row["y1"] + 0.9 + TRACK * len(above))
nmos_x1 = max(row["x1"] for band in bands for row in band[0])

# mirror row interdigitated ABBA with the replica mirror and M8 beside it, then two rows of M6 with MK8
# at the end of the second
assert finger_pairs("M3") == finger_pairs("M4"), "M3 and M4 differ"
pattern = ("ABBA" * finger_pairs("M3"))[:2 * finger_pairs("M3")]
mirror = [("M3" if letter == "A" else "M4", "top") for letter in pattern]
mirror += [("MR3", "bottom")] * finger_pairs("MR3") + [("M8", "bottom")] * finger_pairs("M8")
output = finger_pairs("M6")
split = (output + finger_pairs("MK8")) // 2
pmos_rows = [mirror, [("M6", "top")] * split,
             [("M6", "top")] * (output - split) + [("MK8", "bottom")] * finger_pairs("MK8")]
ntaps = [taps[-1] + 2.2]
wide = []
for sequence in pmos_rows:
    strips, gates = pair_fingers(sequence)
    wide.append(cell.finger_row(0, ntaps[-1] + 1.0, PMOS_FINGER, DEVICES["M3"][4], strips, gates, True, False))
    ntaps.append(wide[-1]["y1"] + 1.0)
pmos_x1 = max(row["x1"] for row in wide)
cell.box(NWELL, -0.4, ntaps[0] - TAP_H / 2 - 0.4, pmos_x1 + 0.4, ntaps[-1] + TAP_H / 2 + 0.4)

# route every row and tap out to the right
right = max(nmos_x1, pmos_x1) + 1.2
for band in bands:
    cell.narrow_routes(*band)
for row in wide:
    cell.wide_routes(row, right)
for y in taps:
    cell.tap_strip(0, nmos_x1, y, False, right)
for y in ntaps:
    cell.tap_strip(0, pmos_x1, y, True, right)
trunk_x = cell.trunk_columns(max(x for net, x, y, via in cell.wires) + 1.0, TRUNKS)


# resistor end to its trunk in metal 2
def head_to_trunk(net, head):
    cell.via1(*head)
    cell.box(M2, trunk_x[net], head[1] - 0.2, head[0] + 0.16, head[1] + 0.2)
    cell.to_trunk(net, trunk_x[net], head[1])


# resistor end up to metal 4
def head_to_m4(head):
    cell.via1(*head)
    cell.via2(*head)
    cell.via3(*head)


# filter resistor right of the trunks, its G7 end level with the filter capacitor, and the Miller resistor above it
cf_y = 1.0
rf_x = trunk_x["VSS"] + 2.5
rf_y = cf_y + 13.6
g7_head, g9_head = cell.resistor(rf_x, rf_y, RF["w"], RF["segment"], RF["segments"])
head_to_trunk("G9", g9_head)
head_to_trunk("G7", g7_head)
stg1_head, zero_head = cell.resistor(rf_x, rf_y + RF["segment"] + 6.0, RZ["w"], RZ["segment"], RZ["segments"])
head_to_trunk("STG1", stg1_head)

# filter capacitor right of them, bottom plate joined to the VSS trunk in metal 3 under the resistors
mim_x = rf_x + 2.2 * (RF["segments"] - 1) + 3.5
cell.mims(mim_x, cf_y, CF["w"], CF["l"], 1)
cell.box(M3, trunk_x["VSS"], cf_y + 2.0, mim_x - 1.9, cf_y + 6.0)
head_to_m4(g7_head)
cell.box(M4, g7_head[0] - 0.3, g7_head[1] - 0.3, mim_x + 1.0, g7_head[1] + 0.3)

# Miller capacitors above it, top plates from the far end of Rz
mim_y = cf_y + CF["l"] + 2.4
cell.mims(mim_x, mim_y, CC["w"], CC["l"], CC["units"])
head_to_m4(zero_head)
cell.box(M4, zero_head[0] - 0.3, zero_head[1] - 0.3, mim_x + 1.0, zero_head[1] + 0.3)

# bottom plate from the OUT trunk, over a bridge in metal 4 across the filter resistor
out_y = mim_y + 14.0
for y in column(out_y - 1.0, out_y + 1.0, 0.2, 0.5):
    cell.via3(mim_x - 1.0, y)
cell.via3(trunk_x["OUT"], out_y)
cell.box(M4, trunk_x["OUT"] - 0.3, out_y - 1.0, mim_x - 0.7, out_y + 1.0)
cell.to_trunk("OUT", trunk_x["OUT"], out_y, via=False)

# trunks, the ports down to the bottom edge
cell.trunks(trunk_x, PORTS, cell.top.dbbox().bottom)
cell.write(sys.argv[1])
