# Drawing primitives shared by the block layouts

import klayout.db as db

# kit layers
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4 = (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
M3_LABEL, M4_LABEL = (70, 5), (71, 5)

# drawing pitches (um)
SD = 0.29
TAP_H = 0.49
TRACK = 0.7
TRUNK_W, TRUNK_PITCH = 1.0, 1.8


def snap(value):
    return round(value * 200) / 200


def column(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch) + 1)
    start = snap((low + high - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(count)]


# strips and gates of a row of units that share their strips alternately, with a dummy at each end
def dummied_row(outer, inner, gate, units):
    strips = [inner if k % 2 else outer for k in range(units + 1)]
    gates = [(None, None)] + [(gate, "top")] * units + [(None, None)]
    return [strips[0]] + strips + [strips[-1]], gates


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.wires = []

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(M2, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box(M3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.box(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box(M4, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    # a wire end in metal 2 for a trunk, or in metal 3 with via=False
    def to_trunk(self, net, x, y, via=True):
        self.wires.append((net, x, y, via))

    # MOS finger row up to li: strips are the n + 1 diffusion nets, gates (net, zone), and a net of None is a dummy
    # A dummy's gate and outer strip go to the tap strip centred at y = tap where one is given, else to its strips.
    def finger_row(self, x0, y0, w, l, strips, gates, pmos, narrow, lvt=True, tap=None):
        pitch = SD + l
        x1, y1 = x0 + len(gates) * pitch + SD, y0 + w
        self.box(DIFF, x0, y0, x1, y1)
        self.box(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt and not pmos:
            self.box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        centres = [x0 + SD / 2 + k * pitch for k in range(len(strips))]
        licons = column(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
        li = (licons[0] - 0.165, licons[-1] + 0.165)

        # contact the sources and drains
        for x in centres:
            for y in licons:
                self.square(LICON, x, y, 0.17)
            self.box(LI, x - 0.085, li[0], x + 0.085, li[1])

        # contact each gate in its zone, a dummy on the side away from its neighbour
        # Poly contacts stand 0.32 um off the diffusion, since Magic wants 0.235 um to P diffusion (licon.9).
        # A dummy's gate and both strips are tied in li to the row-end net, so it carries no current and LVS drops it.
        # Tied to the tap instead, its gate and outer strip sit on the rail and its inner strip on the row-end net,
        # a defined off bias. ngspice gives a dummy with every terminal on one net a non-finite flicker noise.
        contacts = {"top": y1 + 0.32, "bottom": y0 - 0.32}
        bars, pads, heads = {}, [], []
        for k, (net, zone) in enumerate(gates):
            if net is None:
                neighbour = gates[1] if k == 0 else gates[k - 1]
                zone = "bottom" if neighbour[1] == "top" else "top"
            x, y = centres[k] + pitch / 2, contacts[zone]
            heads.append((zone, net, x))
            low = y0 - (0.485 if zone == "bottom" else 0.13)
            high = y1 + (0.485 if zone == "top" else 0.13)
            self.box(POLY, x - l / 2, low, x + l / 2, high)
            self.square(LICON, x, y, 0.17)
            self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            if net is None and tap is not None:
                assert zone == "bottom", "a dummy tied to the tap below has its gate contact at the bottom"
                outer = centres[0] if k == 0 else centres[k + 1]
                self.box(LI, min(outer - 0.085, x - 0.165), y - 0.085, max(outer + 0.085, x + 0.165), y + 0.085)
                self.box(LI, outer - 0.085, tap - 0.085, outer + 0.085, li[0])
            elif net is None:
                self.box(LI, centres[k] - 0.085, y - 0.085, centres[k + 1] + 0.085, y + 0.085)
                for strip in centres[k:k + 2]:
                    self.box(LI, strip - 0.085, li[1] if zone == "top" else li[0], strip + 0.085, y)
            elif narrow:
                self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
                pads.append((net, x, y))
            else:
                bars.setdefault((zone, net), []).append(x)
        zones = [zone for zone, net in bars]
        assert len(zones) == len(set(zones)), "a wide row has one gate net a zone"
        for (zone, net), xs in bars.items():
            self.box(LI, xs[0] - 0.165, contacts[zone] - 0.085, xs[-1] + 0.165, contacts[zone] + 0.085)

        # Widen gates shorter than a contact into one poly head for each run of a net, and cover each zone in one
        # piece of npc, since lone heads and npc squares at this pitch stand closer than their spacing.
        # Neighbouring gates of two nets in one zone need L of at least 0.25 um.
        if l < 0.27:
            for zone in dict.fromkeys(zone for zone, net, x in heads):
                xs = [x for name, net, x in heads if name == zone]
                y = contacts[zone]
                self.box(NPC, xs[0] - 0.185, y - 0.185, xs[-1] + 0.185, y + 0.185)
            runs = []
            for zone, net, x in heads:
                if runs and runs[-1][:2] == [zone, net] and x - runs[-1][3] < pitch + 0.01:
                    runs[-1][3] = x
                else:
                    runs.append([zone, net, x, x])
            for zone, net, first, last in runs:
                y = contacts[zone]
                self.box(POLY, first - 0.135, y - 0.165, last + 0.135, y + 0.165)
                self.box(LI, first - 0.165, y - 0.085, last + 0.165, y + 0.085)

        # keep the strips that reach metal, since a dummy's outer strip is tied in li
        ends = {0, len(strips) - 1} if gates[0][0] is None else set()
        live = [(net, x) for k, (net, x) in enumerate(zip(strips, centres)) if k not in ends]
        return {"x1": x1, "y0": y0, "y1": y1, "li": li, "strips": live, "bars": bars, "pads": pads,
                "contacts": contacts}

    # wide row: buses in metal 2 over the diffusion, gate bars beside it
    def wide_routes(self, row, end):
        nets = list(dict.fromkeys(net for net, x in row["strips"]))
        pitch = (row["y1"] - row["y0"] - 0.8) / len(nets)
        ys = [snap(row["y0"] + 0.4 + pitch * (k + 0.5)) for k in range(len(nets))]
        mcons = column(row["li"][0], row["li"][1], 0.17, 0.36)
        for net, x in row["strips"]:
            for y in mcons:
                self.square(MCON, x, y, 0.17)
            self.box(M1, x - 0.13, mcons[0] - 0.145, x + 0.13, mcons[-1] + 0.145)
            self.via1(x, ys[nets.index(net)])
        for net, y in zip(nets, ys):
            first = min(x for name, x in row["strips"] if name == net)
            self.box(M2, first - 0.16, y - 0.3, end, y + 0.3)
            self.to_trunk(net, end, y)
        for (zone, net), xs in row["bars"].items():
            y = row["contacts"][zone]
            for x in xs:
                self.square(MCON, x, y, 0.17)
            self.box(M1, xs[0] - 0.145, y - 0.145, end, y + 0.145)
            self.via1(end - 0.2, y)
            self.to_trunk(net, end - 0.2, y)

    # narrow rows: metal 1 stubs to tracks of metal 2, sources and drains below, gates above
    def narrow_routes(self, rows, below, above, y0, y1):
        low = {net: y0 - 0.8 - TRACK * k for k, net in enumerate(below)}
        high = {net: y1 + 0.9 + TRACK * k for k, net in enumerate(above)}
        starts = {}
        for row in rows:
            mcons = column(row["li"][0], row["li"][1], 0.17, 0.36)
            for net, x in row["strips"]:
                for y in mcons:
                    self.square(MCON, x, y, 0.17)
                self.box(M1, x - 0.13, mcons[-1] + 0.145, x + 0.13, low[net])
                self.via1(x, low[net])
                starts.setdefault((net, low[net]), x)
            for net, x, y in row["pads"]:
                self.square(MCON, x, y, 0.17)
                self.box(M1, x - 0.145, y - 0.145, x + 0.145, high[net])
                self.via1(x, high[net])
                starts.setdefault((net, high[net]), x)
        end = rows[-1]["x1"] + 1
        for (net, y), x in starts.items():
            self.box(M2, x - 0.16, y - 0.16, end, y + 0.16)
            self.to_trunk(net, end, y)

    # tap strip, tied in metal 1 to a stub at its end
    def tap_strip(self, x0, x1, y, pmos, end):
        self.box(TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
        self.box(NSDM if pmos else PSDM, x0 - 0.125, y - TAP_H / 2 - 0.125, x1 + 0.125, y + TAP_H / 2 + 0.125)
        xs = column(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
        for x in xs:
            self.square(LICON, x, y, 0.17)
        self.box(LI, xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
        for x in column(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.36):
            self.square(MCON, x, y, 0.17)
        self.box(M1, xs[0] - 0.145, y - 0.145, end, y + 0.145)
        self.via1(end - 0.2, y)
        self.to_trunk("VDD" if pmos else "VSS", end - 0.2, y)

    # res_high_po segments side by side, joined in metal 1 alternately at the top and the bottom
    def resistor(self, x, y, w, body, count):
        heads = []
        for k in range(count):
            cx = x + 2.2 * k
            self.box(POLY, cx - w / 2, y - 2.08, cx + w / 2, y + body + 2.08)
            self.box(POLYRES, cx - w / 2, y, cx + w / 2, y + body)
            self.box(RPM, cx - w / 2 - 0.46, y - 2.28, cx + w / 2 + 0.46, y + body + 2.28)
            self.box(PSDM, cx - w / 2 - 0.11, y - 2.19, cx + w / 2 + 0.11, y + body + 2.19)
            self.box(NPC, cx - w / 2 - 0.095, y - 2.175, cx + w / 2 + 0.095, y + body + 2.175)
            for start, sign in ((y, -1), (y + body, 1)):
                self.box(LICON, cx - 0.095, start, cx + 0.095, start + 2 * sign)
                self.box(LI, cx - w / 2, start - 0.08 * sign, cx + w / 2, start + 2.08 * sign)
                for j in range(6):
                    self.square(MCON, cx, start + sign * (0.095 + 0.36 * j), 0.17)
                self.box(M1, cx - 0.2, start - 0.055 * sign, cx + 0.2, start + 2.05 * sign)
                heads.append((cx, start + 1.6 * sign))
        for k in range(count - 1):
            a, b = heads[2 * k + 1 - k % 2], heads[2 * k + 3 - k % 2]
            self.box(M1, a[0] - 0.2, a[1] - 0.2, b[0] + 0.2, a[1] + 0.2)
        return heads[0], heads[2 * count - 1 - (count + 1) % 2]

    # MIM capacitors in a column on one bottom plate, top plates joined in metal 4
    def mims(self, x, y, w, l, count):
        gap = 2.0
        height = count * l + (count - 1) * gap
        self.box(M3, x - 2.0, y - 0.2, x + w + 0.2, y + height + 0.2)
        self.box(M4, x + 0.2, y + 0.2, x + 1.2, y + height - 0.2)
        for k in range(count):
            base = y + k * (l + gap)
            self.box(CAPM, x, base, x + w, base + l)
            self.box(M4, x + 0.2, base + 0.2, x + w - 0.2, base + l - 0.2)
            for vx in column(x + 0.3, x + w - 0.3, 0.2, 1.0):
                for vy in column(base + 0.3, base + l - 0.3, 0.2, 1.0):
                    self.square(VIA3, vx, vy, 0.2)
        return height

    # vertical metal 3 trunks left to right from x, one a net
    def trunk_columns(self, x, nets):
        return {net: x + TRUNK_PITCH * k + TRUNK_W / 2 for k, net in enumerate(nets)}

    # Trunks in metal 3 with a via at each wire. Port trunks run on to the cell's edge at y = edge,
    # where the macro meets them, and carry the port's label.
    def trunks(self, trunk_x, ports, edge):
        for net, x in trunk_x.items():
            ys = [y for name, end, y, via in self.wires if name == net] or [edge]
            low, high = min(ys) - 0.5, max(ys) + 0.5
            if net in ports:
                low, high = min(low, edge), max(high, edge)
            self.box(M3, x - TRUNK_W / 2, low, x + TRUNK_W / 2, high)
        for net, x, y, via in self.wires:
            if x < trunk_x[net]:
                self.box(M2, x - 0.16, y - 0.16, trunk_x[net] + 0.19, y + 0.16)
            if via:
                self.via2(trunk_x[net], y)
        for net in ports:
            ys = [y for name, end, y, via in self.wires if name == net] or [edge]
            label = db.DText(net, trunk_x[net], snap(sum(ys) / len(ys)))
            self.top.shapes(self.layout.layer(*M3_LABEL)).insert(label)

    def write(self, path):
        size = self.top.dbbox()
        print(f"{self.name}: {size.width():.2f} x {size.height():.2f} um, writing {path}")
        self.layout.write(path)
