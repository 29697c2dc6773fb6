import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# device sizes, total w and l in um and the fingers (or m units) each is drawn as
SIZE = {
    "loop": (40, 2, 4),        # xm_in xm_fa1 xm_ch1 xm_cc1 xm_x1 xm_out xm_fa2 xm_ch2 xm_cc2 xm_y2
    "q": (84, 2, 8),           # xm_q
    "cb": (0.42, 8, 1),        # xm_cb
    "mirror": (2, 8, 4),       # xm_pk1 xm_pc1 xm_pk2 xm_pc2, pfet_01v8_lvt
    "follower": (13.44, 8, 32),  # xm_pf1 xm_pf2, m=32 units of w=0.42
    "pcb": (1.68, 8, 4),       # xm_pcb, m=4 units of w=0.42
    "sink": (2, 2, 1),         # xm_fb1 xm_fb2
    "dd": (0.84, 16, 1),
    "da": (0.94, 16, 1),
    "lo": (40, 0.5, 4),        # xm_lo, nfet_01v8_lvt
    "lim": (0.42, 4, 1),       # xm_lim1 xm_lim2
    "follow": (12, 1, 2),      # xm_ls
    "lr1": (1, 0.5, 1),        # xm_lr1, nfet_01v8_lvt
    "lr2": (1, 1, 1),          # xm_lr2
    "pr": (0.84, 8, 2),        # xm_pr, m=2 units of w=0.42
    "reset": (0.42, 0.5, 1),   # xm_r1n xm_r2n xm_r1p xm_r2p
}
MIM_SIDE = 30                  # xc1 xc2, cap_mim_m3_1 units
MIM_UNITS = 34

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
PORTS = ["vdd", "vss", "iin", "isig", "idamp", "iq", "vbp", "rst", "rst_b"]

SD = 0.6        # source or drain column
GAP = 0.35      # diffusion to gate contact pad
PAD = 0.45
TRACK = 0.8     # met2 track pitch
TRUNK = 1.0     # met3 trunk pitch

cell = gdstk.Cell("lbp_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(layer, x, y, side):
    x, y = snap(x), snap(y)
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def spread(low, high, pitch):
    """Centres of contacts from low to high (both inclusive), at least pitch apart and centred."""
    if high - low < pitch:
        return [(low + high) / 2]
    count = int((high - low) / pitch + 1e-6) + 1
    step = (high - low) / (count - 1)
    return [low + k * step for k in range(count)]


def via1(x, y):
    square("via1", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)
    rect("met2", x - 0.2, y - 0.16, x + 0.2, y + 0.16)


def finger(size):
    w, l, count = SIZE[size]
    return w / count, l


def fingers(pairs, source, dummy=None):
    """Source, drain, source ... nets and gate nets of finger pairs that share their drain."""
    nets, gates = [source], []
    for drain, gate in pairs:
        nets += [drain, source]
        gates += [gate, gate]
    if dummy:
        nets, gates = [source] + nets + [source], [dummy] + gates + [dummy]
    return nets, gates


class Band:
    """A row of finger stacks with their tops aligned under one tap strip, gate tracks below and
    source and drain tracks above, all in met2 running right to the trunks."""

    def __init__(self, kind):
        self.kind, self.stacks, self.taps, self.islands = kind, [], [], []

    def stack(self, x, size, nets, gates, lvt=False):
        w, l = finger(size)
        self.stacks.append((x, w, l, nets, gates, lvt))
        return x + len(nets) * SD + len(gates) * l

    def tap(self, x0, x1, net):
        self.taps.append((x0, x1, net))

    def island(self, x0, x1):
        self.islands.append((x0, x1))

    def draw(self, y0, straps):
        gate_nets = list(dict.fromkeys(g for s in self.stacks for g in s[4]))
        top_nets = list(dict.fromkeys([n for s in self.stacks for n in s[3]] + [t[2] for t in self.taps]))
        gate_y = {net: y0 + 0.7 + k * TRACK for k, net in enumerate(gate_nets)}
        top = y0 + 0.7 + (len(gate_nets) - 1) * TRACK + 0.9 + PAD + GAP + max(s[1] for s in self.stacks)
        tap0, tap1 = top + 0.4, top + 0.9
        top_y = {net: tap1 + 0.9 + k * TRACK for k, net in enumerate(top_nets)}
        self.top, self.bottom_pad = top, top
        implant, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")

        for x0, w, l, nets, gates, lvt in self.stacks:
            bottom = top - w
            x1 = x0 + len(nets) * SD + len(gates) * l
            rect("diff", x0, bottom, x1, top)
            rect(implant, x0 - 0.125, bottom - 0.125, x1 + 0.125, top + 0.2)
            if lvt:
                rect("lvtn", x0 - 0.25, bottom - 0.25, x1 + 0.25, top + 0.25)
            pad = bottom - GAP - PAD / 2
            self.bottom_pad = min(self.bottom_pad, pad - PAD / 2)
            rect("npc", x0, pad - 0.185, x1, pad + 0.185)
            rows = spread(bottom + 0.205, top - 0.205, 0.5) if w >= 0.58 else [(bottom + top) / 2]
            for k, net in enumerate(nets):
                x = x0 + k * (SD + l) + SD / 2
                for y in rows:
                    square("licon", x, y, 0.17)
                    square("mcon", x, y, 0.17)
                rect("li", x - 0.165, rows[0] - 0.165, x + 0.165, rows[-1] + 0.165)
                straps.append((x, rows[0] - 0.145, top_y[net], net))
            for k, net in enumerate(gates):
                x = x0 + k * (SD + l) + SD + l / 2
                rect("poly", x - l / 2, pad - PAD / 2, x + l / 2, top + 0.13)
                square("licon", x, pad, 0.17)
                square("li", x, pad, 0.33)
                square("mcon", x, pad, 0.17)
                straps.append((x, pad + 0.145, gate_y[net], net))

        for x0, x1, net in self.taps:
            rect("tap", x0, tap0, x1, tap1)
            rect(other, x0 - 0.125, top + 0.2, x1 + 0.125, tap1 + 0.125)
            rect("li", x0, tap0, x1, tap1)
            for x in spread(x0 + 0.25, x1 - 0.25, 0.5):
                square("licon", x, (tap0 + tap1) / 2, 0.17)
            for x in (x0 + 0.4, x1 - 0.4):
                square("mcon", x, (tap0 + tap1) / 2, 0.17)
                straps.append((x, (tap0 + tap1) / 2 - 0.145, top_y[net], net))

        self.tracks = [(y, net) for net, y in gate_y.items()] + [(y, net) for net, y in top_y.items()]
        return max(top_y.values()) + 0.9

    def holes(self):
        return [(x0 - 0.45, self.bottom_pad - 0.45, x1 + 0.45, self.top + 1.35) for x0, x1 in self.islands]


def island_row(band, x, parts, net):
    """Stacks side by side in one p-well island, tied to its own source net; returns the right edge."""
    start, x = x, x + 1.2
    for size, nets, gates in parts:
        x = band.stack(x, size, nets, gates) + 1.5
    x -= 0.3
    band.tap(start, x, net)
    band.island(start, x)
    return x


def width(size, nets):
    return len(nets[0]) * SD + len(nets[1]) * finger(size)[1] + 2.4


def mirrored(devices, source):
    return fingers(devices + devices[::-1], source, dummy=source)


# loop devices in finger pairs that share a drain, mirrored about each island's centre
n1_nets = mirrored([("f1", "c1"), ("h1", "iin"), ("c1", "c2")], "n1")
n2_nets = mirrored([("f2", "c2"), ("h2", "c1"), ("c2", "iq")], "n2")
h1_nets = fingers([("k1", "vcb")] * 2, "h1", dummy="h1")
h2_nets = fingers([("k2", "vcb")] * 2, "h2", dummy="h2")
# xm_q is 5% wider than two loop devices, so its halves are stacks of their own either side of
# the input and output pair
quiescent_nets = fingers([("iq", "iq")] * (SIZE["q"][2] // 4), "vlo", dummy="vlo")
vlo_nets = mirrored([("iin", "iin"), ("isig", "c1")], "vlo")
mirror_nets = fingers([("k1", "k1"), ("c1", "k1"), ("c1", "k1"), ("k1", "k1"),
                       ("k2", "k2"), ("c2", "k2"), ("c2", "k2"), ("k2", "k2")], "vdd", dummy="vdd")


def build(center=45.0):
    straps, bands = [], []

    # substrate nfets, body on vss
    band = Band("n")
    x = x0 = center - 29
    x = band.stack(x + 1.2, "lo", *fingers([("vlo", "vlo")] * 2, "vss"), lvt=True) + 1.5
    x = band.stack(x, "sink", ["s1", "n1"], ["f1"]) + 1.5
    x = band.stack(x, "lim", ["vss", "s1"], ["vdd"]) + 1.5
    x = band.stack(x, "sink", ["s2", "n2"], ["f2"]) + 1.5
    x = band.stack(x, "lim", ["vss", "s2"], ["vdd"]) + 1.5
    x = band.stack(x, "follow", *fingers([("vdd", "vref")], "vlo")) + 1.5
    x = band.stack(x, "lr2", ["lr", "vref"], ["vref"]) + 1.5
    x = band.stack(x, "lr1", ["vss", "lr"], ["lr"], lvt=True) + 1.5
    x = band.stack(x, "dd", ["vss", "idamp"], ["idamp"]) + 1.5
    x = band.stack(x, "da", ["vss", "c1"], ["idamp"]) + 1.5
    x = band.stack(x, "reset", ["c1", "iq"], ["rst"]) + 1.5
    x = band.stack(x, "reset", ["c2", "iq"], ["rst"]) + 1.2
    band.tap(x0, x, "vss")
    bands.append(band)
    y = band.draw(0.0, straps)

    # deep n-well, one p-well island per source net
    well_bottom = y + 1.5
    band = Band("n")
    island_row(band, center - 31, [("q", *quiescent_nets), ("loop", *vlo_nets), ("q", *quiescent_nets),
                                   ("cb", ["vlo", "vcb"], ["vcb"])], "vlo")
    bands.append(band)
    y = band.draw(well_bottom + 2.2, straps)

    band = Band("n")
    island_row(band, center - 1.5 - width("loop", n1_nets), [("loop", *n1_nets)], "n1")
    island_row(band, center + 1.5, [("loop", *n2_nets)], "n2")
    bands.append(band)
    y = band.draw(y, straps)

    band = Band("n")
    island_row(band, center - 1.5 - width("loop", h1_nets), [("loop", *h1_nets)], "h1")
    island_row(band, center + 1.5, [("loop", *h2_nets)], "h2")
    bands.append(band)
    y = band.draw(y, straps)
    well_top = y + 2.2

    # pmos rows in the n-well that rings the deep n-well
    pmos_bottom = well_top + 1.5
    band = Band("p")
    x = center - width("mirror", mirror_nets) / 2
    band.stack(x + 1.2, "mirror", *mirror_nets, lvt=True)
    band.tap(x, x + width("mirror", mirror_nets), "vdd")
    bands.append(band)
    y = band.draw(pmos_bottom, straps)

    per_row = 8
    for follower in ["f1", "f2"]:
        for _ in range(SIZE["follower"][2] // per_row):
            band = Band("p")
            nets = fingers([(follower, "vbp")] * (per_row // 2), "vdd")
            x = center - width("follower", nets) / 2
            band.stack(x + 1.2, "follower", *nets)
            band.tap(x, x + width("follower", nets), "vdd")
            bands.append(band)
            y = band.draw(y, straps)

    band = Band("p")
    x = x0 = center - 26
    x = band.stack(x + 1.2, "pcb", *fingers([("vcb", "vbp")] * (SIZE["pcb"][2] // 2), "vdd")) + 1.5
    x = band.stack(x, "pr", *fingers([("vref", "vbp")], "vdd")) + 1.5
    x = band.stack(x, "reset", ["c1", "iq"], ["rst_b"]) + 1.5
    x = band.stack(x, "reset", ["c2", "iq"], ["rst_b"]) + 1.2
    band.tap(x0, x, "vdd")
    bands.append(band)
    pmos_top = band.draw(y, straps)

    return bands, straps, (well_bottom, well_top), (pmos_bottom, pmos_top)


bands, straps, (well_bottom, well_top), (pmos_bottom, pmos_top) = build()
left = min(s[0] for b in bands for s in b.stacks) - 6
right = max(s[0] for s in straps) + 4

# straps from contacts to their tracks, and the tracks to the trunks
nets = list(dict.fromkeys(PORTS + [s[3] for s in straps] + ["vlo", "c1", "c2"]))
bus = right + 3
trunk_x = {net: bus + k * TRUNK for k, net in enumerate(nets)}
reach = {net: [] for net in nets}
for x, y_from, y_to, net in straps:
    end = y_to + (0.16 if y_to > y_from else -0.16)
    rect("met1", x - 0.145, y_from, x + 0.145, end)
    via1(x, y_to)
for band in bands:
    for y, net in band.tracks:
        xs = [s[0] for s in straps if abs(s[2] - y) < 1e-6 and s[3] == net]
        rect("met2", min(xs) - 0.16, y - 0.16, trunk_x[net] + 0.25, y + 0.16)
        via2(trunk_x[net], y)
        reach[net].append(y)

# deep n-well ring, tied to vdd
dn = (left, well_bottom, right, well_top)
rect("dnwell", *dn)
holes = [gdstk.rectangle(h[:2], h[2:]) for b in bands for h in b.holes()]
outer = gdstk.rectangle((dn[0] - 0.4, dn[1] - 0.4), (dn[2] + 0.4, dn[3] + 0.4))
for polygon in gdstk.boolean(outer, holes, "not", layer=64, datatype=20):
    cell.add(polygon)
rect("nwell", dn[0] - 0.4, dn[3] - 0.4, dn[2] + 0.4, pmos_top + 0.5)
ring = [(dn[0] + 0.7, dn[1] + 0.7, dn[2] - 0.7, dn[1] + 1.2), (dn[0] + 0.7, dn[3] - 1.2, dn[2] - 0.7, dn[3] - 0.7),
        (dn[0] + 0.7, dn[1] + 0.7, dn[0] + 1.2, dn[3] - 0.7), (dn[2] - 1.2, dn[1] + 0.7, dn[2] - 0.7, dn[3] - 0.7)]
for k, (x0, y0, x1, y1) in enumerate(ring):
    rect("tap", x0, y0, x1, y1)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    rect("met1", x0, y0, x1, y1)
    if k < 2:
        points = [(x, (y0 + y1) / 2) for x in spread(x0 + 0.25, x1 - 0.25, 1.0)]
    else:
        points = [((x0 + x1) / 2, y) for y in spread(y0 + 1.25, y1 - 1.25, 1.0)]
    for x, y in points:
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
ring_y = dn[3] - 0.95
via1(dn[2] - 0.95, ring_y)
rect("met2", dn[2] - 1.15, ring_y - 0.16, trunk_x["vdd"] + 0.25, ring_y + 0.16)
via2(trunk_x["vdd"], ring_y)
reach["vdd"].append(ring_y)

# integrating capacitors in columns of c1 and c2 units about a common centroid, inside a ring
# of dummies whose plates are both on vlo; four more dummies on the centre row leave 34 units each
pitch = MIM_SIDE + 2
columns, rows = 8, (2 * MIM_UNITS + 4) // 8
pattern = ["c1", "c2", "c1", "c2", "c2", "c1", "c2", "c1"]
height = (rows + 2) * pitch
mim_x = trunk_x[nets[-1]] + 12
mim_y = pmos_top / 2 - height / 2
plate = (mim_x - 2, mim_y - 2, mim_x + (columns + 2) * pitch, mim_y + height)
rect("met3", *plate)
strip = {"c1": [], "c2": []}
for column in range(columns + 2):
    for row in range(rows + 2):
        x, y = mim_x + column * pitch, mim_y + row * pitch
        rect("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
        net = pattern[column - 1] if 0 < column <= columns and 0 < row <= rows else "vlo"
        if row == (rows + 1) // 2 and column in (3, 4, 5, 6):
            net = "vlo"
        if net == "vlo":
            for k in range(2):
                square("via3", x + 1.0, y + 1.0 + k * 0.6, 0.2)
                square("via3", x - 1.0, y + 1.0 + k * 0.6, 0.2)
            rect("met4", x - 1.3, y + 0.7, x + 1.3, y + 1.9)
        else:
            for dx in (10, 15, 20):
                for dy in (10, 15, 20):
                    square("via3", x + dx, y + dy, 0.2)
            strip[net].append(column)
for net, top in (("c1", True), ("c2", False)):
    for column in set(strip[net]):
        x = mim_x + column * pitch
        y0, y1 = (mim_y + pitch + 8, plate[3] + 4) if top else (plate[1] - 4, mim_y + rows * pitch + 22)
        rect("met4", x + 8, y0, x + 22, y1)
    y = plate[3] + 2.5 if top else plate[1] - 2.5
    rect("met4", trunk_x[net] - 0.3, y - 1.5, mim_x + max(strip[net]) * pitch + 22, y + 1.5)
    for k in (-1, 0, 1):
        square("via3", trunk_x[net], y + k * 0.6, 0.2)
    reach[net] += [y - 0.7, y + 0.7]
y = mim_y + height / 2
rect("met4", trunk_x["vlo"] - 0.3, y - 1.0, plate[0] + 1.4, y + 1.0)
for k in (-1, 0, 1):
    square("via3", trunk_x["vlo"], y + k * 0.6, 0.2)
    square("via3", plate[0] + 0.9, y + k * 0.6, 0.2)
reach["vlo"] += [y - 0.7, y + 0.7]

# trunks and port labels
for net, x in trunk_x.items():
    low, high = min(reach[net]) - 0.4, max(reach[net]) + 0.4
    if net in PORTS:
        high = max(high, pmos_top + 2)
        rect("met3", x - 0.25, high - 1.5, x + 0.25, high)
        cell.add(gdstk.rectangle((snap(x - 0.25), snap(high - 1.5)), (snap(x + 0.25), snap(high)), layer=70, datatype=16))
        cell.add(gdstk.Label(net, (snap(x), snap(high - 0.75)), layer=70, texttype=5))
    rect("met3", x - 0.25, low, x + 0.25, high)


def picture(path, regions):
    colours = [("n-well", (64, 20), "#d9ead3", 1.0), ("deep n-well", (64, 18), "#d6cdea", 1.0),
               ("met3", (70, 20), "#f6c26b", 0.6), ("MIM", (89, 44), "#b7791f", 0.5),
               ("diffusion", (65, 20), "#38a169", 0.9), ("tap", (65, 44), "#276749", 0.9),
               ("poly", (66, 20), "#e53e3e", 0.8), ("met1", (68, 20), "#3182ce", 0.5),
               ("met2", (69, 20), "#805ad5", 0.5), ("met4", (71, 20), "#4a5568", 0.35)]
    figure, axes = plt.subplots(figsize=(9, 6.4), dpi=110)
    for name, layer, colour, alpha in colours:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    for text, (x, y) in regions.items():
        axes.text(x, y, text, ha="right" if x < x0 else "center", va="center", fontsize=7)
    axes.plot([x0 + 10, x0 + 60], [y0 - 8, y0 - 8], color="black", linewidth=2)
    axes.text(x0 + 35, y0 - 20, "50 um", ha="center", fontsize=8)
    axes.set_xlim(x0 - 75, x1 + 5)
    axes.set_ylim(y0 - 25, y1 + 5)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.legend(loc="lower right", fontsize=7, ncol=5, frameon=False, bbox_to_anchor=(1.0, -0.06))
    axes.set_title(f"lbp_core, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lbp_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lbp_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    margin = left - 4
    regions = {"pmos mirrors\nand followers": (margin, (pmos_bottom + pmos_top) / 2),
               "p-well islands\nin deep n-well": (margin, (well_bottom + well_top) / 2),
               "substrate nfets": (margin, well_bottom / 2),
               "c1 and c2 units,\ndummy ring": (mim_x + 5 * pitch - 1, mim_y + height / 2)}
    picture(sys.argv[2] if len(sys.argv) > 2 else "doc/lbp_core_layout.png", regions)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"lbp_core: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
