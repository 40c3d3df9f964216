#!/usr/bin/env python3
import os
import subprocess
import sys

import gdstk

GRID = 0.005
LAYER = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), psd=(14, 0), digital=(16, 0),
             via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), nwell=(31, 0), mim=(36, 0),
             via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
             vmim=(129, 0), tv2=(133, 0), tm2=(134, 0))
LABEL = (30, 25)                      # Metal3 text

CONT, CONT_PITCH = 0.16, 0.34
END_DIFF, INNER_DIFF = 0.34, 0.38     # contact column with its gate spacing
STRIP = 0.26                          # Metal1 over a contact column
WIRE = 0.28                           # Metal2 stubs, Metal3 tracks, Metal4 drops
VIA = 0.19
BAR_PITCH = 0.75
SIDE_GATE = 0.8                       # gate bar reach beside a short device
TRACK_PITCH = 0.8
UNIT = 11.55                          # cap_cmim unit of Cs1 and Ci1
PITCH = 14.0

PORTS = ("VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM VBP VBN VCMB "
         "P1 P1D P2 P2D SH1 SH1B EN1 EN1B D DB RST OUTP OUTN").split()


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, xc, yc, size=VIA):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))


# ---- DEVICES ---------------------------------------------------------------------------------
# Drawn here, not placed: the rules are those of the kit's nmos, pmos and cmim PCells
# (sg13g2_pycell_lib), which were read for reference; the unit cap's Vmim array is the cmim PCell's.

def contact_row(d, x0, x1, yc):
    n = int((x1 - x0 - CONT) / CONT_PITCH + 1e-9) + 1
    start = (x0 + x1) / 2 - ((n - 1) * CONT_PITCH + CONT) / 2
    for i in range(n):
        d.rect('cont', start + i * CONT_PITCH, yc - CONT / 2, start + i * CONT_PITCH + CONT, yc + CONT / 2)


def contact_column(d, xc, y0, y1):
    n = int((y1 - y0 - CONT) / CONT_PITCH + 1e-9) + 1
    start = (y0 + y1) / 2 - ((n - 1) * CONT_PITCH + CONT) / 2
    for i in range(n):
        d.rect('cont', xc - CONT / 2, start + i * CONT_PITCH, xc + CONT / 2, start + i * CONT_PITCH + CONT)
    return start


def mos(d, x0, w, l, diff, gates):
    """Fingers side by side on one Activ from (x0, 0), w high; diff[i] and gates[i] name the
    diffusions and the fingers. Every diffusion and gate net ends in a Via1 where a Metal2 stub
    starts: returns those (net, x, y) and the device's box."""
    fingers = len(gates)
    regions, x = [], x0
    for i in range(fingers + 1):
        width = END_DIFF if i in (0, fingers) else INNER_DIFF
        regions.append((x, x + width))
        x += width + (l if i < fingers else 0)
    x1 = x
    d.rect('activ', x0, 0, x1, w)
    pins = []
    top = w + 0.55

    # source and drain columns
    for i, (a, b) in enumerate(regions):
        xc = a + 0.15 if i == 0 else b - 0.15 if i == fingers else (a + b) / 2
        c0 = contact_column(d, xc, 0.07, w - 0.07)
        d.rect('m1', xc - STRIP / 2, c0 - 0.05, xc + STRIP / 2, top)
        d.square('via1', xc, top - 0.145)
        pins.append((diff[i], xc, top - 0.29))

    # gate bars under the Activ, the narrowest net nearest; a deeper net's fingers keep clear of
    # the bars above it
    poly = [(regions[i][1], regions[i][1] + l) for i in range(fingers)]
    nets = sorted(dict.fromkeys(gates),
                  key=lambda n: max(i for i, g in enumerate(gates) if g == n) - gates.index(n))
    side = l < 0.9
    if side and len(nets) > 1:
        raise ValueError("a short device takes one gate net")
    spans, bottom = [], 0.0
    for level, net in enumerate(nets):
        own = [i for i, g in enumerate(gates) if g == net]
        yb = -0.25 - level * BAR_PITCH
        for s0, s1 in spans:
            if any(poly[i][1] > s0 - 0.18 and poly[i][0] < s1 + 0.18 for i in own):
                raise ValueError(f"gate {net} crosses a nearer bar")
        gx0, gx1 = poly[own[0]][0], poly[own[-1]][1]
        spans.append((gx0, gx1))
        for i in own:
            d.rect('poly', poly[i][0], yb - 0.30, poly[i][1], w + 0.18)
        if side:
            gx0 = x0 - SIDE_GATE
        d.rect('poly', gx0, yb - 0.30, gx1, yb)
        contact_row(d, gx0 + 0.07, gx1 - 0.07, yb - 0.15)
        d.rect('m1', gx0 + 0.02, yb - 0.28, gx1 - 0.02, yb - 0.02)
        if side:
            xs = x0 - 0.55
        else:
            middle = own[len(own) // 2]
            xs = sum(poly[middle]) / 2
        d.square('via1', xs, yb - 0.15)
        pins.append((net, xs, yb - 0.295))
        bottom = yb - 0.30
    return pins, (x0 - SIDE_GATE if side else x0, bottom, x1, top)


def tap(d, x0, x1, y, p_type):
    """Substrate (p_type) or well tie: Activ 0.32 high from y, contacts along, Metal1 over."""
    d.rect('activ', x0, y, x1, y + 0.32)
    if p_type:
        d.rect('psd', x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.35)
    contact_row(d, x0 + 0.07, x1 - 0.07, y + 0.16)
    d.rect('m1', x0, y + 0.03, x1, y + 0.29)


# ---- CAPACITORS --------------------------------------------------------------------------------

def mim(d, x, y, size, plate=0.6):
    """cap_cmim of size x size from (x, y): Metal5 plate, TopMetal1 plate over the cmim PCell's
    Vmim array."""
    d.rect('mim', x, y, x + size, y + size)
    if plate:
        d.rect('m5', x - plate, y - plate, x + size + plate, y + size + plate)
    n = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = snap((size - (n * 1.26 - 0.84 + 0.72)) / 2)
    first = offset + 0.36
    for i in range(n):
        for j in range(n):
            d.rect('vmim', x + first + i * 1.26, y + first + j * 1.26,
                   x + first + i * 1.26 + 0.42, y + first + j * 1.26 + 0.42)
    edge = first - 0.42
    d.rect('tm1', x + edge, y + edge, x + size - edge, y + size - edge)


def top_via(d, xc, yc):
    """TopMetal1 down to a Metal5 pad and a Via4: the end of a top plate's way to Metal4."""
    d.rect('tm1', xc - 1.0, yc - 1.0, xc + 1.0, yc + 1.0)
    d.square('tv1', xc, yc, 0.42)
    d.rect('m5', xc - 0.4, yc - 0.4, xc + 0.4, yc + 0.4)
    d.square('via4', xc, yc)


# ---- CHANNEL -----------------------------------------------------------------------------------

def channel(d, pins, drops, y_base, order, left):
    """One Metal3 track a net; Metal2 stubs come up from the devices, Metal4 drops come down
    from the capacitors. Ports run to the left end, where they are labelled."""
    tracks = {net: y_base + i * TRACK_PITCH for i, net in enumerate(order) if net}
    for kind, items in (("Metal2 stubs", pins), ("Metal4 drops", drops)):
        xs = sorted(x for _, x, _ in items)
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.49:
                raise ValueError(f"{kind} at {a:.3f} and {b:.3f} too close")
    for net, x, y0 in pins:
        d.rect('m2', x - WIRE / 2, y0, x + WIRE / 2, tracks[net] + 0.145)
        d.square('via2', x, tracks[net])
    for net, x, y1 in drops:
        d.rect('m4', x - WIRE / 2, tracks[net] - 0.145, x + WIRE / 2, y1)
        d.square('via3', x, tracks[net])
    for net, yt in tracks.items():
        xs = [x for n, x, _ in pins + drops if n == net]
        if net in PORTS:
            xs.append(left)
        if len(xs) < 2 and net not in PORTS:
            raise ValueError(f"track {net} joins nothing")
        d.rect('m3', min(xs) - 0.2, yt - WIRE / 2, max(xs + [min(xs) + 2.0]) + 0.2, yt + WIRE / 2)
    for net in PORTS:
        d.label(net, left, tracks[net])
    return tracks


# ---- FLOORPLAN ---------------------------------------------------------------------------------

# name, w a finger, l, diffusions, fingers' gates: the schematic's sizes and finger counts.
# MOP/MON and MLP/MLN are ABBA on one Activ each, the input pair AABBBBAA. The single-finger
# loads are ABBA by node about MOP/MON: MDP and MXP (drains on XP) outside, MXN and MDN inside
P_SIDE = [
    ("MSP", 5, 0.13, ["LP", "VINP"], ["P2D"]),
    ("MHP", 2, 0.13, ["OUTP", "VCM"], ["SH1"]),
    ("XCMF.MTN", 1, 0.13, ["CMC", "VCMB"], ["SH1"]),
    ("XOTA.MSWN", 4, 0.13, ["VSSI", "VSSA"], ["EN1"]),
    ("XOTA.MZP", 0.5, 2.5, ["XP", "ZP"], ["EN1"]),
    ("XOTA.MDP", 2.63, 8, ["XP", "VSSI"], ["XP"]),
    ("XOTA.MXN", 2.37, 8, ["XN", "VSSI"], ["XP"]),
    ("XOTA.MOP/MON", 1.9, 2, ["OUTP", "VSSI", "OUTN", "VSSI", "OUTP"], ["XP", "XN", "XN", "XP"]),
    ("XOTA.MDN", 2.63, 8, ["XN", "VSSI"], ["XN"]),
    ("XOTA.MXP", 2.37, 8, ["XP", "VSSI"], ["XN"]),
    ("XOTA.MZN", 0.5, 2.5, ["XN", "ZN"], ["EN1"]),
    ("MRP", 2, 0.13, ["RP", "VCM"], ["P2"]),
    ("MZP", 1, 0.13, ["VGN", "OUTP"], ["RST"]),
    ("MGP", 2, 0.13, ["RP", "VGN"], ["P1"]),
]
N_SIDE = [
    ("MGN", 2, 0.13, ["RN", "VGP"], ["P1"]),
    ("MZN", 1, 0.13, ["VGP", "OUTN"], ["RST"]),
    ("MRN", 2, 0.13, ["RN", "VCM"], ["P2"]),
    ("MHN", 2, 0.13, ["OUTN", "VCM"], ["SH1"]),
    ("MSN", 5, 0.13, ["LN", "VINN"], ["P2D"]),
]
VDDA_ROW = [
    ("XOTA.MSWP", 5, 0.13, ["VDDA", "VDDI", "VDDA"], ["EN1B"] * 2),
    ("XOTA.MTAIL", 6, 1, ["VDDI", "TAIL", "VDDI"], ["VBP"] * 2),
    ("XOTA.MINP/MINN", 8, 1, ["TAIL", "XP", "TAIL", "XN", "TAIL", "XN", "TAIL", "XP", "TAIL"],
     ["VGP"] * 2 + ["VGN"] * 4 + ["VGP"] * 2),
    ("XOTA.MLP/MLN", 6, 1, ["OUTP", "VDDI", "OUTN", "VDDI", "OUTP"], ["CMC"] * 4),
    ("XCMF.MTP", 2, 0.13, ["CMC", "VCMB"], ["SH1B"]),
]
VSSD_ROW = [
    ("XDAC.MPP", 5, 0.13, ["LP", "VREFP"], ["GA"]),
    ("XDAC.MPN", 5, 0.13, ["LP", "VREFN"], ["GB"]),
    ("XDAC.MNN", 5, 0.13, ["LN", "VREFN"], ["GA"]),
    ("XDAC.MNP", 5, 0.13, ["LN", "VREFP"], ["GB"]),
    ("XDAC.XNA.MNA", 1, 0.5, ["NA", "NA1"], ["P1D"]),
    ("XDAC.XNA.MNB", 1, 0.5, ["NA1", "VSSD"], ["D"]),
    ("XDAC.XIA.MN", 0.5, 0.5, ["GA", "VSSD"], ["NA"]),
    ("XDAC.XNB.MNA", 1, 0.5, ["NB", "NB1"], ["P1D"]),
    ("XDAC.XNB.MNB", 1, 0.5, ["NB1", "VSSD"], ["DB"]),
    ("XDAC.XIB.MN", 0.5, 0.5, ["GB", "VSSD"], ["NB"]),
]
VDDD_ROW = [
    ("XDAC.XNA.MPA", 1, 0.5, ["NA", "VDDD"], ["P1D"]),
    ("XDAC.XNA.MPB", 1, 0.5, ["NA", "VDDD"], ["D"]),
    ("XDAC.XIA.MP", 1, 0.5, ["GA", "VDDD"], ["NA"]),
    ("XDAC.XNB.MPA", 1, 0.5, ["NB", "VDDD"], ["P1D"]),
    ("XDAC.XNB.MPB", 1, 0.5, ["NB", "VDDD"], ["DB"]),
    ("XDAC.XIB.MP", 1, 0.5, ["GB", "VDDD"], ["NB"]),
]
# the switches on the virtual grounds sit on both sides of the PMOS group, so that its input
# pair, the centre of the capacitor array above, has VGP and VGN drawn alike
GROUPS = [  # devices, tie net, PMOS, own substrate
    (P_SIDE, "VSSA", False, False),
    (VDDA_ROW, "VDDA", True, False),
    (N_SIDE, "VSSA", False, False),
    (VSSD_ROW, "VSSD", False, True),
    (VDDD_ROW, "VDDD", True, False),
]
DEVICE_GAP = 0.7
GROUP_GAP = 3.0
TAP_Y = -1.15    # one bar level: the tie's p-well merges with the devices' in the VSSD island
DEEP_TAP_Y = -1.9

# Cs1 and Ci1 columns of one side, from the left; the other side is its mirror
HALF = ["Ci", "Ci", "Cs", "Ci", "Ci"]
PLATES = {("P", "Ci"): ("VGN", "OUTP"), ("P", "Cs"): ("RP", "LP"),
          ("N", "Ci"): ("VGP", "OUTN"), ("N", "Cs"): ("RN", "LN")}
ROWS = 5


def draw_row(d):
    pins, x, centre = [], 0.0, None
    for devices, tie, pmos, island in GROUPS:
        start = x
        boxes = []
        for name, w, l, diff, gates in devices:
            x0 = x + (SIDE_GATE if l < 0.9 else 0)
            found, box = mos(d, x0, w, l, diff, gates)
            pins += found
            boxes.append(box)
            if name == "XOTA.MINP/MINN":
                centre = (box[0] + box[2]) / 2
            x = box[2] + DEVICE_GAP
        end = x - DEVICE_GAP
        deep = min(b[1] for b in boxes) < TAP_Y + 0.6
        tap_y = DEEP_TAP_Y if deep else TAP_Y
        tap(d, start - 1.0, end, tap_y, not pmos)
        d.square('via1', start - 0.75, tap_y + 0.16)
        pins.append((tie, start - 0.75, tap_y + 0.16 - 0.145))
        top = max(b[3] for b in boxes)
        if pmos:
            # one pSD over the group: it must enclose each gate by 0.3
            first = start + (SIDE_GATE if devices[0][2] < 0.9 else 0)
            d.rect('psd', first - 0.3, -0.3, end + 0.3, max(dev[1] for dev in devices) + 0.3)
            d.rect('nwell', start - 1.4, tap_y - 0.4, end + 0.5, top - 0.2)
        if island:
            d.rect('digital', start - 2.0, tap_y - 1.2, end + 1.2, top + 1.0)
        x = end + GROUP_GAP + 1.0
    return pins, centre


def draw_array(d, x0, y0):
    """Cs1 and Ci1 of both sides with a ring of dummies, 12 x 7 units. Bottom plates leave on
    Metal4 under the lower dummies, top plates on TopMetal2 over them."""
    drops = []
    cols = len(HALF) * 2 + 2
    rows = ROWS + 2
    width, height = cols * PITCH - (PITCH - UNIT), rows * PITCH - (PITCH - UNIT)

    # dummy ring: one Metal5 ring, 1.6 um wider outside for the TopVia1 that ties each dummy's
    # top plate to it
    ring = 0.6 + 1.6
    d.rect('m5', x0 - ring, y0 - ring, x0 + width + ring, y0 + UNIT + 0.6)
    d.rect('m5', x0 - ring, y0 + height - UNIT - 0.6, x0 + width + ring, y0 + height + ring)
    d.rect('m5', x0 - ring, y0 - ring, x0 + UNIT + 0.6, y0 + height + ring)
    d.rect('m5', x0 + width - UNIT - 0.6, y0 - ring, x0 + width + ring, y0 + height + ring)
    for c in range(cols):
        for r in range(rows):
            if 0 < c < cols - 1 and 0 < r < rows - 1:
                continue
            ux, uy = x0 + c * PITCH, y0 + r * PITCH
            mim(d, ux, uy, UNIT, plate=0)
            across = ux + 1.5 if c < cols / 2 else ux + UNIT - 1.5
            if r in (0, rows - 1):
                ty = uy - 1.4 if r == 0 else uy + UNIT + 1.4
                d.rect('tm1', across - 1.0, ty, across + 1.0, uy + UNIT / 2)
                tx = across
            else:
                tx = ux - 1.4 if c == 0 else ux + UNIT + 1.4
                d.rect('tm1', tx, uy + 0.5, ux + UNIT / 2, uy + 2.5)
                ty = uy + 1.5
            d.rect('tm1', tx - 1.0, ty - 1.0, tx + 1.0, ty + 1.0)
            d.square('tv1', tx, ty, 0.42)
    d.square('via4', x0 + 3.0, y0 - 1.4)
    drops.append(("VSSA", x0 + 3.0, y0 - 1.4 + 0.145))

    # active columns
    for c in range(1, cols - 1):
        side, kind = ("P", HALF[c - 1]) if c <= len(HALF) else ("N", HALF[cols - 2 - c])
        top_net, bottom_net = PLATES[(side, kind)]
        ux = x0 + c * PITCH
        d.rect('m5', ux - 0.6, y0 + PITCH - 1.2, ux + UNIT + 0.6, y0 + ROWS * PITCH + UNIT + 0.6)
        strap = ux + 6.6 if side == "P" else ux + UNIT - 6.6
        for r in range(1, ROWS + 1):
            uy = y0 + r * PITCH
            mim(d, ux, uy, UNIT, plate=0)
            d.square('tv2', strap, uy + UNIT / 2, 0.9)
        exit_y = y0 - ring - 2.4
        d.rect('tm2', strap - 1.2, exit_y - 1.2, strap + 1.2, y0 + ROWS * PITCH + UNIT / 2 + 1.2)
        d.square('tv2', strap, exit_y, 0.9)
        top_via(d, strap, exit_y)
        drops.append((top_net, strap, exit_y + 0.145))
        bottom_x = ux + 10.0 if side == "P" else ux + UNIT - 10.0
        d.square('via4', bottom_x, y0 + PITCH - 0.85)
        drops.append((bottom_net, bottom_x, y0 + PITCH - 0.85 + 0.145))
    return drops, x0 + width + ring


def draw_single(d, x, y, size, top_net, bottom_net, shift=0.0):
    """One cap_cmim: the top plate reaches past the Metal5 plate to its own pad."""
    mim(d, x, y, size)
    tx, ty = x + size / 2 - 1.5 + shift, y - 2.6
    d.rect('tm1', tx - 1.0, ty - 1.0, tx + 1.0, y + 2.0)
    top_via(d, tx, ty)
    bx = x + size / 2 + 1.5 + shift
    d.rect('m5', bx - 0.5, y - 1.4, bx + 0.5, y)
    d.square('via4', bx, y - 1.0)
    return [(top_net, tx, ty + 0.145), (bottom_net, bx, y - 1.0 + 0.145)]


def build(path):
    d = Drawing("lovis_int1")
    pins, centre = draw_row(d)
    # virtual grounds on top, where only their own stubs cross the channel, with room around
    internal = ["NA1", "NB1", "NA", "NB", "GA", "GB", "LP", "LN", "TAIL", "VDDI", "VSSI", "CMC",
                "XP", "XN", "ZP", "ZN", "RP", "RN"]
    order = PORTS + internal + ["", "VGP", "", "VGN"]
    channel_y = 10.0
    array_y = channel_y + len(order) * TRACK_PITCH + 8.0
    array_x = centre - (len(HALF) * PITCH + PITCH - (PITCH - UNIT) / 2)
    drops, array_end = draw_array(d, array_x, array_y)

    # OTA compensation caps on the left, CMFB sense caps on the right
    x = array_x - 2.2 - 3.0 - 26.4
    drops += draw_single(d, x, array_y, 25.8, "ZP", "OUTP")
    drops += draw_single(d, x, array_y + 34.0, 25.8, "ZN", "OUTN", shift=5.0)
    x = array_end + 3.0
    drops += draw_single(d, x, array_y, 6.8, "OUTP", "CMC")
    drops += draw_single(d, x, array_y + 14.0, 6.8, "OUTN", "CMC", shift=1.0)
    # ports end at the channel's left end, which keeps RST, on two 1 um gates, under the
    # kit's antenna ratio of 200
    channel(d, pins, drops, channel_y, order, min(x for _, x, _ in pins) - 2.5)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    d.lib.write_gds(path)
    return d


RENDER = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 640)
"""


if __name__ == "__main__":
    gds, png = sys.argv[1], sys.argv[2]
    build(gds)
    # the picture comes from the klayout module of the kit's Python
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", RENDER, gds, png, colours],
                   check=True)
