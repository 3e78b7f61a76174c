# pb_kick layout

import sys

import klayout.db as db

from shapes import M2, M4, NWELL, TAP_H, TRACK, Cell, column, dummied_row

# devices: drain, gate, source, W of a unit, L (um), units, lvt
# A 2 um device is two 1 um units, since a 2 um row brings its drain metal 0.13 um from the gate contact.
DEVICES = {
    "M1": ("ENB", "EN", "VSS", 0.42, 0.15, 1, False),
    "M2": ("ENB", "EN", "VDD", 0.84, 0.25, 1, False),
    "M3": ("RTOP", "ENB", "VDD", 0.84, 0.25, 1, False),
    "M4": ("TIME", "ENB", "VSS", 1, 0.15, 2, False),
    "M5": ("TIMEB", "TIME", "VSS", 0.42, 1, 1, False),
    "M6": ("TIMEB", "TIME", "VDD", 0.84, 1, 1, False),
    "M7": ("DONE", "TIMEB", "VSS", 0.42, 0.15, 1, False),
    "M8": ("DONE", "TIMEB", "VDD", 0.84, 0.25, 1, False),
    "M9": ("KNOR", "ENB", "VDD", 1, 0.25, 2, False),
    "M10": ("KICK", "DONE", "KNOR", 1, 0.25, 2, False),
    "M11": ("KICK", "ENB", "VSS", 0.5, 0.15, 1, False),
    "M12": ("KICK", "DONE", "VSS", 0.5, 0.15, 1, False),
    "M13": ("KICKB", "KICK", "VSS", 0.5, 0.15, 1, False),
    "M14": ("KICKB", "KICK", "VDD", 1, 0.25, 1, False),
    "M15": ("STG1", "KICK", "BIAS", 4, 0.15, 4, True),
    "M16": ("STG1", "KICKB", "BIAS", 4, 0.15, 4, False),
    "M17": ("BIASR", "KICK", "STG1", 4, 0.15, 2, True),
    "M18": ("BIASR", "KICKB", "STG1", 4, 0.15, 2, False),
    "M19": ("SENSE", "BIAS", "VDD", 4, 0.5, 24, False),
    "M20": ("SENSE", "BIAS", "SFOOT", 0.42, 20, 1, True),
    "M21": ("SFOOT", "KICK", "VSS", 1, 0.15, 1, False),
    "M22": ("SENSE", "KICK", "VDD", 0.42, 0.25, 1, False),
    "M23": ("SENSE", "SENSE", "VDD", 1, 0.5, 2, False),
    "M24": ("PULL", "SENSE", "VDD", 5.5, 0.5, 2, False),
    "M25": ("BIAS", "PULL", "VSS", 5, 0.5, 1, False),
    "M26": ("PULL", "PULL", "VSS", 1, 0.5, 1, False),
    "M27": ("PULL", "KICKB", "VSS", 0.42, 0.15, 1, False),
    "M28": ("PULL", "BIAS", "DFOOT", 0.42, 20, 1, True),
    "M29": ("DFOOT", "KICK", "VSS", 1, 0.15, 1, False),
    "M30": ("STG1", "PULL", "VSS", 5, 0.5, 3, False),
    "M31": ("PRE2", "SENSE", "VDD", 1, 0.5, 2, False),
    "M32": ("PRE2", "PRE2", "PRE1", 3, 2, 1, True),
    "M33": ("PRE1", "PRE1", "VSS", 3, 2, 1, True),
    "M34": ("FEED", "PRE2", "G7", 4, 2, 1, True),
    "M35": ("FEED", "KICKB", "VDD", 1, 0.15, 1, False),
}
PMOS = {"M2", "M3", "M6", "M8", "M9", "M10", "M14", "M16", "M18", "M19", "M22", "M23", "M24", "M31", "M35"}
MATCHED = {"M19", "M20"}
R1 = {"w": 0.35, "segment": 40, "segments": 10}
C1 = {"w": 36.5, "l": 36.5}

# Bands bottom up, the n rows then the p rows of each. The end-of-ramp detector sits at the right of the
# lower band, next to the trunks, because its weak first inverter slows with every fF on TIMEB. The
# pull-down's drain copy M28 sits beside the copy M20 that it follows.
BANDS = [
    ["M20", "M28", "M21", "M29", "M5", "M7", "M6", "M8"],
    ["M1", "M4", "M11", "M12", "M13", "M25", "M17", "M15",
     "M2", "M3", "M9", "M10", "M14", "M22", "M18", "M16", "M19"],
    ["M26", "M27", "M30", "M32", "M33", "M34", "M23", "M24", "M31", "M35"],
]

# gaps between rows, and between the n rows and the n-well
ROW_GAP = 1.0
WELL_GAP = 2.0

PORTS = "EN KICK BIAS BIASR STG1 VDD VSS DONE G7".split()
# trunk columns left to right, a column shared by a net of each band where two are named
TRUNKS = ("TIMEB/ENB/PRE1 SFOOT/KNOR/PRE2 DFOOT/FEED DONE SENSE PULL KICKB EN KICK G7 BIASR BIAS STG1 VDD "
          "RTOP TIME VSS").split()

cell = Cell("pb_kick")


# one row a unit, or for the matched pair one row of all units, sources outermost, with a dummy at each end
def device_rows(name, x, y0):
    drain, gate, source, w, l, units, lvt = DEVICES[name]
    pmos = name in PMOS
    if name in MATCHED:
        strips, gates = dummied_row(source, drain, gate, units)
        return [cell.finger_row(x, y0, w, l, strips, gates, pmos, True, lvt)]
    rows = []
    for unit in range(units):
        rows.append(cell.finger_row(x, y0, w, l, [drain, source], [(gate, "top")], pmos, True, lvt))
        x = rows[-1]["x1"] + ROW_GAP
    return rows


# route a band of rows, with a substrate tap below its n rows and an n-well tap above its p rows
def place_band(names, tap):
    below = list(dict.fromkeys(net for name in names for net in (DEVICES[name][0], DEVICES[name][2])))
    above = list(dict.fromkeys(DEVICES[name][1] for name in names))
    y0 = tap + 0.8 + TRACK * len(below)
    rows, nmos_x1, pmos_x0, x = [], None, None, 0
    for name in names:
        if name in PMOS and pmos_x0 is None:
            nmos_x1 = rows[-1]["x1"]
            x = pmos_x0 = nmos_x1 + 2 * WELL_GAP
        rows += device_rows(name, x, y0)
        x = rows[-1]["x1"] + ROW_GAP
    y1 = max(row["y1"] for row in rows)
    ntap = y1 + 0.9 + TRACK * len(above)
    return {"rows": rows, "below": below, "above": above, "y0": y0, "y1": y1, "tap": tap, "ntap": ntap,
            "nmos_x1": nmos_x1, "pmos_x0": pmos_x0, "x1": rows[-1]["x1"]}


# stack the bands, substrate tap of each above the n-well tap of the one below
bands, tap = [], 0.5
for names in BANDS:
    bands.append(place_band(names, tap))
    tap = bands[-1]["ntap"] + 1.0

# route every band and tap out to the right
right = max(band["x1"] for band in bands) + 1.2
for band in bands:
    cell.narrow_routes(band["rows"], band["below"], band["above"], band["y0"], band["y1"])
    cell.tap_strip(0, band["nmos_x1"], band["tap"], False, right)
    cell.tap_strip(band["pmos_x0"], band["x1"], band["ntap"], True, right)
    cell.box(NWELL, band["pmos_x0"] - 0.4, band["y0"] - 0.4, band["x1"] + 0.4, band["ntap"] + TAP_H / 2 + 0.4)
columns = cell.trunk_columns(max(x for net, x, y, via in cell.wires) + 1.0, TRUNKS)
trunk_x = {net: x for names, x in columns.items() for net in names.split("/")}

# capacitor right of the trunks, bottom plate to the VSS trunk in metal 2
mim_x = trunk_x["VSS"] + 3.0
mim_y = 1.0
cell.mims(mim_x, mim_y, C1["w"], C1["l"], 1)
plate_y = mim_y + C1["l"] / 2
for y in column(plate_y - 1.0, plate_y + 1.0, 0.2, 0.5):
    cell.via2(mim_x - 1.0, y)
cell.box(M2, trunk_x["VSS"], plate_y - 1.0, mim_x - 0.8, plate_y + 1.0)
cell.to_trunk("VSS", trunk_x["VSS"], plate_y)

# top plate to the TIME trunk over metal 4
time_y = plate_y + 8.0
cell.via3(trunk_x["TIME"], time_y)
cell.box(M4, trunk_x["TIME"] - 0.3, time_y - 0.3, mim_x + 1.0, time_y + 0.3)
cell.to_trunk("TIME", trunk_x["TIME"], time_y, via=False)

# Draw the timer resistor on its side, under the trunks and the capacitor, with its far end under the
# capacitor's. Its two ends face the trunks at y = 5 and 24.8, clear of the tracks that cross to the
# trunks on its right.
timer = Cell("timer")
ends = timer.resistor(0, 0, R1["w"], R1["segment"], R1["segments"])
turn = db.DCplxTrans(1, 270, False, mim_x + C1["w"] + 0.2 - timer.top.dbbox().top, 24.8)
child = cell.layout.create_cell("timer")
child.copy_tree(timer.top)
cell.top.insert(db.DCellInstArray(child.cell_index(), turn))
cell.top.flatten(True)
for net, end in zip(("TIME", "RTOP"), ends):
    head = turn * db.DPoint(*end)
    cell.via1(head.x, head.y)
    cell.to_trunk(net, head.x, head.y)

# trunks, the ports up to the top edge
cell.trunks(trunk_x, PORTS, cell.top.dbbox().top)
cell.write(sys.argv[1])
