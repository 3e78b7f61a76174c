# pb_core layout

import sys

from shapes import M2, M4, NWELL, TAP_H, TRACK, Cell, column, dummied_row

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


# small devices as finger rows of their units with a dummy at each end, replica row and input pair rows, bottom up,
# with a substrate tap below each that ties the dummies off
small = ["M5", "MR5", "M7", "M9"]
below = list(dict.fromkeys(net for name in small for net in (DEVICES[name][0], DEVICES[name][2])))
above = list(dict.fromkeys(DEVICES[name][1] for name in small))
taps = [0.5]
y0 = taps[-1] + 0.8 + TRACK * len(below)
small_rows, x = [], 0
for name in small:
    drain, gate, source, w, l, units = DEVICES[name]
    strips, gates = dummied_row(drain, source, gate, units)
    small_rows.append(cell.finger_row(x, y0, w, l, strips, gates, False, True, tap=taps[-1]))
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

# Miller resistor and capacitors right of the trunks
rz_x = trunk_x[TRUNKS[-1]] + 3.0
mim_x = rz_x + 2.2 * RZ["segments"] + 4.0
mim_y = 2.0
mim_h = cell.mims(mim_x, mim_y, CC["w"], CC["l"], CC["units"])
stg1_head, zero_head = cell.resistor(rz_x, mim_y + mim_h - 12, RZ["w"], RZ["segment"], RZ["segments"])
cell.via1(*stg1_head)
cell.box(M2, trunk_x["STG1"], stg1_head[1] - 0.2, stg1_head[0] + 0.16, stg1_head[1] + 0.2)
cell.to_trunk("STG1", trunk_x["STG1"], stg1_head[1])

# top plates from the far end of the resistor
cell.via1(*zero_head)
cell.via2(*zero_head)
cell.via3(*zero_head)
cell.box(M4, zero_head[0] - 0.3, zero_head[1] - 0.3, mim_x + 1.0, zero_head[1] + 0.3)

# bottom plate from the OUT trunk, over a bridge in metal 4
out_y = mim_y + 3.0
for y in column(out_y - 1.0, out_y + 1.0, 0.2, 0.5):
    cell.via3(mim_x - 1.0, y)
cell.via3(trunk_x["OUT"], out_y)
cell.box(M4, trunk_x["OUT"] - 0.3, out_y - 1.0, mim_x - 0.7, out_y + 1.0)
cell.to_trunk("OUT", trunk_x["OUT"], out_y, via=False)

# trunks, the ports down to the bottom edge
cell.trunks(trunk_x, PORTS, cell.top.dbbox().bottom)
cell.write(sys.argv[1])
