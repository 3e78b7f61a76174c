# pb_sleep layout

import sys

from shapes import M1, M2, MCON, NWELL, SD, TAP_H, TRACK, Cell, column, snap

# devices: drain, gate, source, W of a finger, L (um), fingers
DEVICES = {
    "M1": ("ENB", "EN", "VSS", 0.42, 0.15, 1),
    "M2": ("ENB", "EN", "VDD", 0.84, 0.25, 1),
    "M3": ("ENA", "ENB", "VSS", 1, 0.15, 1),
    "M4": ("ENA", "ENB", "VDD", 1, 0.25, 2),
    "M5": ("ANOR", "ENB", "VDD", 1, 0.25, 4),
    "M6": ("ANOR2", "DONEB", "ANOR", 1, 0.25, 4),
    "M20": ("ACT", "KICK", "ANOR2", 1, 0.25, 4),
    "M7": ("ACT", "ENB", "VSS", 1, 0.15, 1),
    "M8": ("ACT", "KICK", "VSS", 1, 0.15, 1),
    "M21": ("ACT", "DONEB", "VSS", 1, 0.15, 1),
    "M18": ("DONEB", "DONE", "VSS", 0.42, 0.15, 1),
    "M19": ("DONEB", "DONE", "VDD", 0.84, 0.25, 1),
    "M9": ("HOLD", "ACT", "VSS", 0.5, 0.15, 1),
    "M10": ("HOLD", "ACT", "VDD", 1, 0.25, 1),
    "M11": ("BIAS", "ENA", "VDD", 1, 0.5, 1),
    "M12": ("STG1", "ENA", "VDD", 1, 0.5, 1),
    "M17": ("BIASR", "ENA", "VDD", 1, 0.5, 1),
    "M13": ("TAIL", "ENA", "VSS", 1, 0.15, 4),
    "M14": ("SINK", "ENA", "VSS", 1, 0.15, 20),
    # Keep the hold nfet on 5 um fingers. At 2.5 um the narrow-width shift of its threshold upset the charge
    # balance with the pfet at the release, and the excursion at ss_cold_low and 0.9 V rose from 7 to 12 mV.
    "M15": ("OUT", "HOLD", "VPRE", 5, 0.15, 8),
    "M16": ("OUT", "ACT", "VPRE", 2.5, 0.15, 16),
    "M22": ("BALANCE", "IN", "BALANCE", 0.6, 5.3, 3),
    "M23": ("BALANCE", "TAIL", "VSS", 3, 0.5, 2),
    "M24": ("BALANCE", "TAIL", "BALUP", 0.6, 0.15, 1),
    "M25": ("BALUP", "ENB", "VDD", 0.6, 0.15, 1),
    "M26": ("RELEASE", "BALANCE", "VDD", 0.42, 2, 1),
    "M27": ("VDD", "VPRE", "RELEASE", 2, 1, 1),
    "M28": ("RELEASE", "VDD", "RELSINK", 0.42, 20, 1),
    "M29": ("RELEASE", "IN", "RELEASE", 0.6, 6.5, 2),
    "M30": ("RELSINK", "ACT", "VSS", 0.42, 0.15, 1),
}
LVT = {"M22", "M23", "M27", "M28", "M29"}

# logic and pull-up rows left to right, pmos then nmos, the footers last beside the trunks
PMOS_ROWS = [["M25"], ["M24"], ["M26"], ["M11", "M12"], ["M17"], ["M2", "M19"],
             ["M10", "M4", "M4"] + ["M5", "M6", "M20", "M20", "M6", "M5"] * 2]
NMOS_ROWS = [["M1"], ["M18"], ["M3", "M7"], ["M8"], ["M21"], ["M9"], ["M30"], ["M28"], ["M27"], ["M29"] * 2,
             ["M22"] * 3, ["M23"] * 2, ["M13"] * 4 + ["M14"] * 20]
ROW_GAP, WELL_GAP = 0.7, 1.2

# gap between two lvt rows, whose implant edges must stand 0.38 um apart
LVT_GAP = 0.8

# tracks below and above the logic band, nearest first, with STG1 and the bias nets between the supplies
BELOW = "SINK TAIL ACT ENB DONEB HOLD ENA VDD STG1 VSS BIAS BIASR BALANCE BALUP RELEASE RELSINK".split()
ABOVE = "ENA ENB DONEB KICK DONE EN ACT TAIL BALANCE VDD VPRE IN".split()

PORTS = "EN KICK VPRE OUT BIAS BIASR STG1 TAIL SINK VDD VSS DONE IN".split()
TRUNKS = ("OUT VPRE SINK TAIL VSS HOLD ACT ENA ENB DONEB KICK DONE EN BIAS BIASR VDD STG1 BALANCE BALUP RELEASE "
          "RELSINK IN").split()

cell = Cell("pb_sleep")


# chain fingers so that each shares a strip with the one before
def chain(names, zone="top"):
    drain, gate, source, w, l, units = DEVICES[names[0]]
    assert all(DEVICES[name][3:5] == (w, l) for name in names), f"{names} differ in W or L"
    for start in (drain, source):
        strips = [start]
        for name in names:
            drain, gate, source = DEVICES[name][:3]
            if strips[-1] not in (drain, source):
                break
            strips.append(source if strips[-1] == drain else drain)
        else:
            return strips, [(DEVICES[name][1], zone) for name in names], w, l
    raise ValueError(f"{names} share no strips")


# draw half of the hold gate as one row, right-aligned to the logic band beside the trunks
def hold_row(name, y, pmos, zone):
    strips, gates, w, l = chain([name] * DEVICES[name][5], zone)
    x0 = snap(band_x1 - len(gates) * (SD + l) - SD)
    row = cell.finger_row(x0, y, w, l, strips, gates, pmos, False)
    row["x0"] = x0
    return row


# check every logic device is drawn with its own number of fingers
drawn = [name for row in PMOS_ROWS + NMOS_ROWS for name in row]
assert set(DEVICES) - set(drawn) == {"M15", "M16"}, "a device has no row"
for name in drawn:
    assert drawn.count(name) == DEVICES[name][5], f"{name} has {drawn.count(name)} fingers drawn"

# place the logic rows left to right, with the n-well edge between the pmos and the nmos
band, x = [], 0
for k, names in enumerate(PMOS_ROWS + NMOS_ROWS):
    if k == len(PMOS_ROWS):
        pmos_x1 = x - ROW_GAP
        x = pmos_x1 + WELL_GAP
    strips, gates, w, l = chain(names)
    lvt = any(name in LVT for name in names)
    if band and lvt and band[-1][-1]:
        x += LVT_GAP - ROW_GAP
    band.append((x, w, l, strips, gates, k < len(PMOS_ROWS), lvt))
    x += len(gates) * (SD + l) + SD + ROW_GAP
band_x1 = x - ROW_GAP

# draw the hold nfet at the bottom, its gate towards the substrate tap
hold_n = hold_row("M15", 0.2, False, "top")
ptap = hold_n["y1"] + 1.0

# draw the logic rows over their shared tracks
y0 = ptap + 0.8 + TRACK * len(BELOW)
rows = [cell.finger_row(x, y0, w, l, strips, gates, pmos, True, lvt) for x, w, l, strips, gates, pmos, lvt in band]
y1 = max(row["y1"] for row in rows)
ntap = y1 + 0.9 + TRACK * len(ABOVE)

# join the inner strips of the series stack over the row, one height a net, so they need no track
series = next(row for row in rows if any(net == "ANOR" for net, x in row["strips"]))
mcons = column(series["li"][0], series["li"][1], 0.17, 0.36)
for net, height in (("ANOR", series["y0"] + 0.26), ("ANOR2", series["y1"] - 0.26)):
    inner = [x for name, x in series["strips"] if name == net]
    series["strips"] = [(name, x) for name, x in series["strips"] if name != net]
    height = snap(height)
    for x in inner:
        for y in mcons:
            cell.square(MCON, x, y, 0.17)
        cell.box(M1, x - 0.13, mcons[0] - 0.145, x + 0.13, mcons[-1] + 0.145)
        cell.via1(x, height)
    cell.box(M2, inner[0] - 0.16, height - 0.16, inner[-1] + 0.16, height + 0.16)

# draw the hold pfet at the top, its gate towards the n-tap strip
hold_p = hold_row("M16", ntap + 1.0, True, "bottom")

# cover the pmos rows, the n-tap strip and the hold pfet in n-well
cell.box(NWELL, -0.4, y0 - 0.4, pmos_x1 + 0.4, ntap + TAP_H / 2 + 0.4)
cell.box(NWELL, -0.4, ntap - TAP_H / 2 - 0.4, band_x1 + 0.4, ntap + TAP_H / 2 + 0.4)
cell.box(NWELL, hold_p["x0"] - 0.4, ntap - TAP_H / 2 - 0.4, band_x1 + 0.4, hold_p["y1"] + 0.4)

# route every row and tap out to the right
right = band_x1 + 1.2
cell.wide_routes(hold_n, right)
cell.narrow_routes(rows, BELOW, ABOVE, y0, y1)
cell.wide_routes(hold_p, right)
cell.tap_strip(0, band_x1, ptap, False, right)
cell.tap_strip(0, band_x1, ntap, True, right)

# run the trunks, the ports up to the top edge
trunk_x = cell.trunk_columns(max(x for net, x, y, via in cell.wires) + 1.0, TRUNKS)
cell.trunks(trunk_x, PORTS, cell.top.dbbox().top)
left = cell.top.dbbox().left
print("trunks from the left edge (um): " + ", ".join(f"{net} {trunk_x[net] - left:.2f}" for net in TRUNKS))
cell.write(sys.argv[1])
