import os
import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("colamp_integrator")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def line(layer, x0, y0, x1, y1, width=0.3):
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high) + 1):
        rect(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if level < METALS.index(high):
            rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(layer, x, y, name):
    number, _ = LAYERS[layer]
    rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.shapes(layout.layer(number, 2)).insert(pya.DText(name, pya.DTrans(x, y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


class Mos:
    """A kit transistor with its gate bar on one side and Metal2 straps on the other."""

    def __init__(self, kind, w, l, ng, x, y, up=True, gate_reach=0.0, contacts=None):
        self.w, self.x, self.y, self.up = w / ng, x, y, up
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(cell, x, y + (0 if up else self.w), mirror=not up)
        to_um = layout.dbu
        metal = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
        self.strips = sorted((box.bbox().center().x * to_um) for box in metal.each() if box.bbox().height() * to_um > self.w - 0.01)
        poly = pya.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged()
        fingers = sorted((box.bbox().left * to_um, box.bbox().right * to_um) for box in poly.each())

        # GATE BAR
        contacted = [fingers[n] for n in (range(len(fingers)) if contacts is None else contacts)]
        for left, right in fingers:
            self.box("poly", left, -0.9, right, -0.18)
        for left, right in contacted:
            self.box("cont", (left + right) / 2 - 0.08, -0.78, (left + right) / 2 + 0.08, -0.62)
        self.box("poly", fingers[0][0], -0.9, fingers[-1][1], -0.5)
        self.box("m1", contacted[0][0] - gate_reach, -0.85, contacted[-1][1] + gate_reach, -0.55)
        self.gate_left = x + contacted[0][0] - gate_reach
        self.gate_right = x + contacted[-1][1] + gate_reach
        self.gate_y = self.to_y(-0.7)

    def to_y(self, v):
        return self.y + v if self.up else self.y + self.w - v

    def box(self, layer, u0, v0, u1, v1):
        rect(layer, self.x + u0, self.to_y(v0), self.x + u1, self.to_y(v1))

    def strap(self, level, strips, reach=(0.0, 0.0)):
        """Metal2 strap over the chosen strips; level 1 is nearest the device."""
        v = self.w + 0.7 + 0.9 * (level - 1)
        for number in strips:
            u = self.strips[number]
            self.box("m1", u - 0.08, self.w - 0.01, u + 0.08, v)
            self.box("m1", u - 0.15, v - 0.2, u + 0.15, v + 0.2)
            self.box("v1", u - 0.095, v - 0.095, u + 0.095, v + 0.095)
        left = min(self.strips[n] for n in strips) - 0.25 - reach[0]
        right = max(self.strips[n] for n in strips) + 0.25 + reach[1]
        self.box("m2", left, v - 0.25, right, v + 0.25)
        return self.to_y(v)

    def strip_x(self, number):
        return self.x + self.strips[number]

    def gate_via(self, x, high="m2"):
        stack(x, self.gate_y, "m1", high)


def unit_cap(x, y):
    place(pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)


# MIM ARRAY
# One active row between dummy rows. C1 units sit in columns 3 and 6, so both
# capacitors share the row's centre. Every top plate leaves upwards by a TopMetal1
# tab onto a Metal5 island, every bottom plate downwards from its own margin.
# The units are 12.17 fF rather than 12.5 fF, because extraction adds about 0.34 fF
# across the plates of every unit, 0.19 fF of it on a bare unit. The side is one grid
# step above the one that matches the full coupling, so the read stays within 1% at tt
# even if the bare unit's share only repeats the model's edge term.
pitch = 4.6
side = 2.795
centre = round(side / 2 / 0.005) * 0.005  # kept on the 5 nm grid
columns = [pitch * column for column in range(10)]
c1_columns = [3, 6]
c2_columns = [1, 2, 4, 5, 7, 8]
dummy_low, dummy_high, island_y = -1.5 - side, 7.2, 4.85

for column, x in enumerate(columns):
    unit_cap(x, dummy_low)
    unit_cap(x, 0.0)
    unit_cap(x, dummy_high)

for column in c1_columns + c2_columns:
    x = columns[column] + centre
    rect("tm1", x - 0.82, 2.0, x + 0.82, island_y + 0.63)
    rect("tv1", x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
    rect("m5", x - 0.31, island_y - 0.31, x + 0.31, island_y + 0.31)
    stack(x, island_y, "m4", "m5")
    stack(x, -0.3, "m4", "m5")

# DUMMY RING ON VSS
# Both plates of every dummy are tied to the ring, so LVS drops them as shorted devices.
ring_left, ring_right = -2.0, columns[9] + side + 1.8
rect("m5", ring_left, dummy_high - 0.6, ring_right, dummy_high + side + 1.865)
rect("m5", ring_left, dummy_low - 1.765, ring_right, -0.9)
rect("m5", ring_left, dummy_low, columns[0] + side + 0.6, dummy_high)
rect("m5", columns[9] - 0.6, dummy_low, ring_right, dummy_high)
for x in columns:
    x += centre
    rect("tm1", x - 0.82, dummy_high + 2.0, x + 0.82, dummy_high + side + 2.105)
    rect("tv1", x - 0.21, dummy_high + side + 1.265, x + 0.21, dummy_high + side + 1.685)
    rect("tm1", x - 0.82, dummy_low - 2.085, x + 0.82, dummy_low + 1.0)
    rect("tv1", x - 0.21, dummy_low - 1.665, x + 0.21, dummy_low - 1.245)
for x_tab, x_via in ((-2.02, -1.6), (columns[9] + side + 1.805, columns[9] + side + 0.965)):
    rect("tm1", x_tab, centre - 0.82, columns[0] + 1.0 if x_tab < 0 else columns[9] + 1.8, centre + 0.82)
    rect("tv1", x_via, centre - 0.21, x_via + 0.42, centre + 0.21)

# ARRAY TRACKS
# Every active unit leaves on the same two Metal4 risers to keep the wiring of C1 and C2
# equal per unit. The C2 tracks run under and below the dummy ring, away from the plates.
c2t_y, bus_y, c2b_y, out_y, switch_x = 11.5, 12.2, -7.0, -9.0, 48.0
for column in c1_columns + c2_columns:
    x = columns[column] + centre
    line("m4", x, island_y, x, bus_y if column in c1_columns else c2t_y)
    line("m4", x, -0.3, x, out_y if column in c1_columns else c2b_y)
for column in c2_columns:
    x = columns[column] + centre
    stack(x, c2t_y, "m3", "m4")
    stack(x, c2b_y, "m3", "m4")
line("m3", columns[1] + centre, c2t_y, switch_x, c2t_y)
line("m3", columns[1] + centre, c2b_y, switch_x, c2b_y)

# MILLER CAPACITOR
cc_x, cc_y, cc_width, cc_height = 8.0, -66.5, 29.0, 58.0
place(pcell("cmim", w=f"{cc_width}u", l=f"{cc_height}u"), cc_x, cc_y)
z_y = -24.86
rect("tm1", 5.84, z_y - 0.82, cc_x + 0.5, z_y + 0.82)
rect("tv1", 6.26, z_y - 0.21, 6.68, z_y + 0.21)
rect("m5", 6.16, z_y - 0.31, 6.78, z_y + 0.31)
stack(6.47, z_y, "m2", "m5")

# NULLING RESISTOR
rz_x = -5.0
place(pcell("rppd", w="1u", l="50u"), rz_x, z_y + 0.28)
rz_top = z_y + 50.56
stack(rz_x + 0.5, z_y, "m1", "m2")
line("m2", rz_x + 0.5, z_y, 6.47, z_y)
stack(rz_x + 0.5, rz_top, "m1", "m2")

# INPUT PAIR, ORDER XM2A XM1A XM1B XM2B
# XM1A and XM1B are contacted on their inner fingers only. Magic books the bus net's Metal1
# area onto the shorted dummy XMDV as source area, so the bus keeps as little Metal1 as it can.
pair_y, pair_width, pair_gap = 15.0, 4.7, 0.6
pair = [Mos("pmosHV", 50, 0.5, 5, 11.8 + k * (pair_width + pair_gap), pair_y, contacts=contacts)
        for k, contacts in enumerate((None, [4], [0], None))]
tail_y = pair[0].strap(2, [0, 2, 4])
for device in pair[1:]:
    device.strap(2, [0, 2, 4])
o1_y = pair[0].strap(1, [1, 3, 5])
pair[1].strap(1, [1, 3, 5], reach=(0, 0.3))
pair[2].strap(1, [1, 3, 5], reach=(1.1, 0))
pair[3].strap(1, [1, 3, 5])
rect("m1", pair[1].gate_right, pair[1].gate_y - 0.15, pair[2].gate_left, pair[1].gate_y + 0.15)
pair_centre = (pair[1].x + pair[2].x + pair_width) / 2

# TAIL SOURCE AND OUTPUT PMOS
# XMT sits 4.1 um above the pair so that its tail pads clear the pair's, and one Metal2
# band carries both tail straps.
xmt = Mos("pmosHV", 88, 2, 11, 5.9, pair_y + 14.1, up=False)
xmt.strap(1, list(range(0, 12, 2)), reach=(1.8, 4.5))
xmt.strap(2, list(range(1, 12, 2)), reach=(0, 1.4))
rect("m2", xmt.x, tail_y, pair[3].x + 6.2, xmt.to_y(xmt.w + 1.6))
xm7 = Mos("pmosHV", 68, 2, 17, 5.9, xmt.y + 10.0)
out_top_y = xm7.strap(1, list(range(1, 18, 2)), reach=(0, 8.4))
vdd_top_y = xm7.strap(2, list(range(0, 18, 2)), reach=(1.8, 0))
rect("m1", xmt.gate_left, xmt.gate_y - 0.15, xmt.gate_right, xm7.gate_y + 0.15)

# MIRROR AND SECOND STAGE
xm6 = Mos("nmosHV", 20, 1, 2, 36.0, pair_y, up=False)
out_mid_y = xm6.strap(1, [1], reach=(0, 17.4))
vss_mid_y = xm6.strap(2, [0, 2], reach=(0, 12.4))
xm4 = Mos("nmosHV", 3, 4, 1, 39.9, pair_y + 7.0, gate_reach=0.6)
xm3 = Mos("nmosHV", 3, 4, 1, 45.4, pair_y + 7.0, gate_reach=1.0)
xm4.strap(1, [1])
xm3.strap(1, [1], reach=(0, 0.8))
vss_top_y = xm4.strap(2, [0])
xm3.strap(2, [0], reach=(0, 5.8))
rect("m2", xm4.strip_x(0), vss_top_y - 0.25, xm3.strip_x(0), vss_top_y + 0.25)
rect("m1", xm4.gate_right, xm4.gate_y - 0.15, xm3.gate_left, xm4.gate_y + 0.15)

# SWITCH COLUMN
switches = {}
top_edge = 12.6
for name, width in (("xmdv", 0.5), ("xmtop", 1), ("xmpt", 0.5), ("tap", 1), ("xms0", 1),
                    ("xmpb", 0.5), ("xmbot", 1), ("xmdo", 0.5)):
    if name == "tap":
        tap_y = top_edge - 1.25
        place(pcell("ptap1", w="1u", l="1u"), 49.0, tap_y - 0.5)
        top_edge -= 2.0
        continue
    device = Mos("nmosHV", width, 0.45, 1, 49.0, top_edge - width - 1.85, gate_reach=0.3)
    device.near = device.strap(1, [1])
    device.far = device.strap(2, [0])
    switches[name] = device
    top_edge = device.gate_y - 0.7

# WELLS, TAPS AND OXIDE
rect("nwell", 8.8, pair_y - 0.62, 34.82, pair_y + 10.62)
rect("psd", pair[0].x - 0.18, pair_y - 0.4, pair[3].x + pair_width + 0.18, pair_y + 10.4)
rect("nwell", 3.0, xmt.y - 0.62, 47.28, xm7.y + xm7.w + 0.62)
rect("tgo", 3.0, 13.0, 50.8, xm7.y + xm7.w + 2.5)
rect("tgo", 48.2, top_edge - 0.5, 50.8, 13.0)
place(pcell("ntap1", w="1u", l="1u"), 9.5, 18.0)
place(pcell("ntap1", w="1u", l="1u"), 3.8, 40.0)
place(pcell("ntap1", w="1u", l="1u"), 33.2, 19.5)
place(pcell("ntap1", w="1u", l="1u"), 34.0, 32.0)
place(pcell("ptap1", w="1u", l="1u"), 41.5, 19.0)

# TAIL AND VDD
line("m1", 10.0, 18.5, 10.0, tail_y)
stack(10.0, tail_y, "m1", "m2")
line("m1", 33.7, 20.0, 33.7, tail_y)
stack(33.7, tail_y, "m1", "m2")
vdd_low_y = xmt.to_y(xmt.w + 0.7)
line("m1", 34.5, 32.5, 34.5, vdd_low_y)
stack(34.5, vdd_low_y, "m1", "m2")
stack(4.3, vdd_low_y, "m2", "m3")
stack(4.3, vdd_top_y, "m2", "m3")
stack(4.3, 40.5, "m1", "m3")
line("m3", 4.3, vdd_low_y, 4.3, vdd_top_y)

# VBP
xmt.gate_via(6.2)
line("m2", 0.5, xmt.gate_y, 6.2, xmt.gate_y)

# O1
line("m2", rz_x + 0.5, rz_top, pair[0].x + 1.0, rz_top)
rect("m2", pair[3].x, o1_y - 0.25, xm4.strip_x(1), o1_y + 0.25)
for x in (pair[0].x + 2.4, pair[3].x + 2.4):
    stack(x, o1_y, "m2", "m4")
line("m4", pair[0].x + 2.4, o1_y, pair[3].x + 2.4, o1_y)
xm6.gate_via((xm6.gate_left + xm6.gate_right) / 2)

# D1
d1_x = xm3.gate_right - 0.2
stack(pair_centre, o1_y, "m2", "m3")
line("m3", pair_centre, o1_y, pair_centre, 24.5)
line("m3", pair_centre, 24.5, d1_x, 24.5)
line("m1", d1_x, xm3.gate_y, d1_x, o1_y)
stack(d1_x, o1_y, "m1", "m3")
line("m3", d1_x, 24.5, d1_x, o1_y)

# BUS
bus_switch_x = 47.0
stack(pair_centre, pair[1].gate_y, "m1", "m4")
line("m4", pair_centre, pair[1].gate_y, pair_centre, bus_y)
line("m4", columns[3] + centre, bus_y, bus_switch_x, bus_y)
line("m4", bus_switch_x, bus_y, bus_switch_x, switches["xms0"].far)
for device, y in ((switches["xmdv"], switches["xmdv"].near), (switches["xmdv"], switches["xmdv"].far),
                  (switches["xmtop"], switches["xmtop"].near), (switches["xms0"], switches["xms0"].far)):
    line("m2", bus_switch_x, y, device.strip_x(1 if y == device.near else 0), y, 0.5)
    if y != switches["xmdv"].near:
        stack(bus_switch_x, y, "m2", "m4")

# The near strap of XMDV joins its far strap on Metal2, because a via stack there would
# land on the c2t track.
line("m2", bus_switch_x, switches["xmdv"].near, bus_switch_x, switches["xmdv"].far, 0.5)

# VREF
vref_y, vref_x = 13.5, 48.6
for device in (pair[0], pair[3]):
    x = device.x + 2.35
    stack(x, device.gate_y, "m1", "m3")
    line("m3", x, device.gate_y, x, vref_y)
line("m3", pair[0].x + 2.35, vref_y, vref_x, vref_y)
stack(vref_x, vref_y, "m3", "m4")
line("m4", vref_x, vref_y, vref_x, switches["xmpb"].near)
for device in (switches["xmpt"], switches["xmpb"]):
    stack(vref_x, device.near, "m2", "m4")
    line("m2", vref_x, device.near, device.x + 1.0, device.near, 0.5)

# C2 PLATES TO THE SWITCHES
line("m3", switch_x, c2t_y, switch_x, switches["xmpt"].far)
line("m3", switch_x, switches["xmpb"].far, switch_x, switches["xmbot"].far)
for device in (switches["xmtop"], switches["xmpt"], switches["xmpb"], switches["xmbot"]):
    stack(switch_x, device.far, "m2", "m3")
    line("m2", switch_x, device.far, device.x, device.far, 0.5)

# OUT
out_x = 54.9
for y in (out_top_y, out_mid_y):
    stack(out_x, y, "m2", "m3")
line("m3", out_x, out_top_y, out_x, switches["xmdo"].near)
for column in c1_columns:
    stack(columns[column] + centre, out_y, "m4", "m5")
stack(out_x, out_y, "m3", "m4")
line("m4", out_x, out_y, 37.0, out_y)
stack(37.0, out_y, "m4", "m5")
for device, y in ((switches["xms0"], switches["xms0"].near), (switches["xmbot"], switches["xmbot"].near),
                  (switches["xmdo"], switches["xmdo"].near), (switches["xmdo"], switches["xmdo"].far)):
    stack(out_x, y, "m2", "m3")
    line("m2", device.strip_x(1 if y == device.near else 0), y, out_x, y, 0.5)

# VSS
vss_x = 51.3
for y in (vss_top_y, vss_mid_y, tap_y, 19.5):
    stack(vss_x, y, "m2", "m3")
line("m3", vss_x, vss_top_y, vss_x, tap_y)
stack(42.0, 19.5, "m1", "m2")
line("m2", 42.0, 19.5, vss_x, 19.5)
stack(49.5, tap_y, "m1", "m2")
line("m2", 49.5, tap_y, vss_x, tap_y)
stack(45.0, tap_y, "m3", "m5")
line("m3", 45.0, tap_y, vss_x, tap_y)

# S0 SHIELD
# A vss strip on Metal1 runs over the gate of S0, between its bus and out risers, up to the tap.
s0 = switches["xms0"]
rect("m1", s0.x + 0.485, s0.y - 0.1, s0.x + 0.645, tap_y - 0.4)

# GATE CONTROLS
controls = {"s0b": (52.0, ["xmdv", "xmdo"]), "mc": (52.7, ["xmtop", "xmbot"]),
            "mcb": (53.4, ["xmpt", "xmpb"]), "s0": (54.1, ["xms0"])}
for name, (x, names) in controls.items():
    ends = [switches[n].gate_y for n in names]
    for n in names:
        device = switches[n]
        device.gate_via(device.gate_right - 0.2)
        line("m2", device.gate_right - 0.2, device.gate_y, x, device.gate_y)
        stack(x, device.gate_y, "m2", "m3")
    line("m3", x, min(ends), x, max(ends))
    pin("m3", x, max(ends), name)

# PORTS
pin("m4", 40.0, bus_y, "bus")
pin("m3", 40.0, vref_y, "vref")
pin("m3", out_x, 30.0, "out")
pin("m2", 0.5, xmt.gate_y, "vbp")
pin("m3", 4.3, vdd_top_y, "vdd")
pin("m3", vss_x, 22.0, "vss")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/colamp_integrator.gds")
