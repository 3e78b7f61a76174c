# punch_buffer macro layout and LEF

import os
import sys

import klayout.db as db
from shapes import M3, M3_LABEL, M4, M4_LABEL, TRUNK_W, Cell, column, snap

# block ports on macro nets where they differ, as in the top-level netlist
RENAMED = {"pb_core": {"INP": "IN", "INM": "OUT"}}

# pins: LEF direction, use and the sides their tracks reach
PINS = {
    "IN": ("INPUT", "SIGNAL", "E"),
    "OUT": ("OUTPUT", "SIGNAL", "E"),
    "EN": ("INPUT", "SIGNAL", "W"),
    "VPRE": ("INPUT", "SIGNAL", "W"),
    "VDD": ("INOUT", "POWER", "WE"),
    "VSS": ("INOUT", "GROUND", "WE"),
}

# Channel tracks bottom up. EN, KICK and DONE switch rail to rail, so they stay below the VDD track,
# and IN, which may draw no charge, sits at the top beside VSS.
TRACKS = "EN KICK DONE VDD VPRE TAIL SINK G7 BIASR BIAS STG1 OUT VSS IN".split()

# metal 4 tracks of the channel, widened for the supplies and the 4 pF load
TRACK_W, TRACK_GAP = 0.8, 0.8
WIDE = {"OUT": 2.0, "VDD": 3.0, "VSS": 3.0}
GAP = 2.0

folder = sys.argv[1]
macro = Cell("punch_buffer")
layout = macro.layout


# read a block, with its port trunks by label
def block(name):
    layout.read(os.path.join(folder, f"{name}.gds"))
    cell = layout.cell(name)
    ports = {}
    for shape in cell.shapes(layout.layer(*M3_LABEL)).each():
        if shape.is_text():
            net = RENAMED.get(name, {}).get(shape.text.string, shape.text.string)
            ports.setdefault(net, []).append(shape.dtext.x)
    return cell, cell.dbbox(), ports


def place(cell, box, x, y):
    dx, dy = snap(x - box.left), snap(y - box.bottom)
    macro.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    return dx, dy


# kick and sleep side by side, clear of the core's trunk columns, which come down across the channel
core, core_box, core_ports = block("pb_core")
core_xs = [x - core_box.left for xs in core_ports.values() for x in xs]
band = (min(core_xs) - 2 * TRUNK_W, max(core_xs) + 2 * TRUNK_W)
stubs, cursor, lower_top = [], 0.0, 0.0
for name in ("pb_kick", "pb_sleep"):
    cell, box, ports = block(name)
    xs = [x - box.left for trunk in ports.values() for x in trunk]
    if cursor + max(xs) > band[0] and cursor + min(xs) < band[1]:
        cursor = band[1] - min(xs)
    dx, dy = place(cell, box, cursor, 0.0)
    stubs += [(net, x + dx, box.top + dy) for net, trunk in ports.items() for x in trunk]
    lower_top = max(lower_top, box.height())
    cursor += box.width() + GAP

# channel tracks
assert {net for net, x, y in stubs} <= set(TRACKS), "a block port has no track"
tracks, y = {}, lower_top + GAP
for net in TRACKS:
    width = WIDE.get(net, TRACK_W)
    tracks[net] = (y + width / 2, width)
    y += width + TRACK_GAP
dx, dy = place(core, core_box, 0.0, y - TRACK_GAP + GAP)
core_stubs = [(net, x + dx, core_box.bottom + dy) for net, trunk in core_ports.items() for x in trunk]
left, right = min(0.0, core_box.left + dx), max(cursor - GAP, core_box.right + dx)

# stubs in metal 3 from each trunk end to its track, with a via array at the crossing
for net, x, end in stubs + core_stubs:
    centre, width = tracks[net]
    low, high = (end - 0.5, centre + width / 2) if end < centre else (centre - width / 2, end + 0.5)
    macro.box(M3, x - TRUNK_W / 2, low, x + TRUNK_W / 2, high)
    for vx in column(x - 0.4, x + 0.4, 0.2, 0.4):
        for vy in column(centre - width / 2 + 0.1, centre + width / 2 - 0.1, 0.2, 0.4):
            macro.via3(vx, vy)

# tracks in metal 4, pins across the whole macro
pin_boxes = {}
for net, (centre, width) in tracks.items():
    xs = [x for name, x, end in stubs + core_stubs if name == net]
    x1, x2 = min(xs) - TRUNK_W / 2, max(xs) + TRUNK_W / 2
    sides = PINS.get(net, ("", "", ""))[2]
    x1, x2 = left if "W" in sides else x1, right if "E" in sides else x2
    macro.box(M4, x1, centre - width / 2, x2, centre + width / 2)
    if net in PINS:
        pin_boxes[net] = db.DBox(x1, centre - width / 2, x2, centre + width / 2)
        label = x1 + 1.0 if "W" in sides else x2 - 1.0
        macro.top.shapes(layout.layer(*M4_LABEL)).insert(db.DText(net, snap(label), snap(centre)))

# write the GDS
gds = os.path.join(folder, "punch_buffer.gds")
macro.write(gds)

# write the LEF, pins on their tracks and every other metal under obstructions
size = macro.top.dbbox()
origin = db.DTrans(-size.left, -size.bottom)
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO punch_buffer",
         "  CLASS BLOCK ;", "  FOREIGN punch_buffer %.3f %.3f ;" % (0.0 - size.left, 0.0 - size.bottom), "  ORIGIN 0 0 ;",
         "  SIZE %.3f BY %.3f ;" % (size.width(), size.height())]


def rect(box):
    box = origin * box
    return "        RECT %.3f %.3f %.3f %.3f ;" % (box.left, box.bottom, box.right, box.top)


for net, (direction, use, sides) in PINS.items():
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", "      LAYER met4 ;",
              rect(pin_boxes[net]), "    END", f"  END {net}"]
lines += ["  OBS"]
for name in ("li1", "met1", "met2", "met3"):
    lines += [f"      LAYER {name} ;", rect(size)]
metal4 = db.Region(macro.top.begin_shapes_rec(layout.layer(*M4)))
for box in pin_boxes.values():
    metal4 -= db.Region(box.to_itype(layout.dbu))
lines += ["      LAYER met4 ;"]
lines += [rect(polygon.bbox().to_dtype(layout.dbu)) for polygon in metal4.merged().each()]
lines += ["  END", "END punch_buffer", "", "END LIBRARY", ""]
lef = os.path.join(folder, "punch_buffer.lef")
print(f"punch_buffer: writing {lef}")
with open(lef, "w") as out:
    out.write("\n".join(lines))
