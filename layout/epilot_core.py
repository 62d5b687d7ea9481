#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# epilot_core.py    Layout of the Epilot core, written with gdstk
# ----------------------------------------------------------------------------

import datetime
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "epilot_core.gds"
DEVICES = ROOT / "build" / "gds" / "epilot_core_devices"

# ----------------------------------------------------------------------------
# Device sizes, copied from spice/epilot_core.spice (um)
# ----------------------------------------------------------------------------

SIZES = {
    "xm1":   dict(w=200,   l=0.5,   nf=40),
    "xm2":   dict(w=200,   l=0.5,   nf=40),
    "xsw":   dict(w=400,   l=0.15,  nf=80),
    "xkeep": dict(w=0.42,  l=8,     nf=1),
    "xpdbp": dict(w=8,     l=0.5,   nf=2),
    "xpdbn": dict(w=4,     l=0.5,   nf=1),
    "xpvm":  dict(w=1,     l=0.15,  nf=1),
    "xr1":   dict(w=2,     l=8,     m=20),
    "xt":    dict(w=2,     l=8,     series=7),
    "xm3":   dict(w=64,    l=0.15,  nf=16),
    "xm4":   dict(w=64,    l=0.15,  nf=16),
    "xm5":   dict(w=80,    l=0.5,   nf=16),
    "xcfixa": dict(w=15.4, l=6.6),
    "xcfixb": dict(w=15.4, l=6.6),
    "xrm1":  dict(w=0.35,  l=100),
    "xrm2":  dict(w=0.35,  l=100),
    "xc0p":  dict(w=4.87,  l=4.87),
    "xs0p":  dict(w=12,    l=0.15,  nf=2),
    "xr0p":  dict(w=0.35,  l=150),
    "xc1p":  dict(w=6.96,  l=6.96),
    "xs1p":  dict(w=24,    l=0.15,  nf=4),
    "xr1p":  dict(w=0.35,  l=150),
    "xc2p":  dict(w=9.91,  l=9.91),
    "xs2p":  dict(w=48,    l=0.15,  nf=8),
    "xr2p":  dict(w=0.35,  l=150),
    "xc3p":  dict(w=14.1,  l=14.1),
    "xs3p":  dict(w=96,    l=0.15,  nf=16),
    "xr3p":  dict(w=0.35,  l=150),
    "xg0t":  dict(w=0.35,  l=4),
    "xg0b":  dict(w=0.35,  l=150),
    "xg1t":  dict(w=0.35,  l=4),
    "xg1b":  dict(w=0.35,  l=150),
    "xg2t":  dict(w=0.35,  l=4),
    "xg2b":  dict(w=0.35,  l=150),
    "xg3t":  dict(w=0.35,  l=4),
    "xg3b":  dict(w=0.35,  l=150),
}

# The n side of the bank is the mirror image of the p side, so its devices
# (xc0n, xs0n, xr0n and so on) take the sizes of their p partners.

# Bias resistors are drawn as straight 25 um segments in series
SEGMENT = 25.0

# R1 and the loop's target share one array of unit strips, 2.3 um apart, its
# centre line ARRAY_Y above the origin. Strip positions are in pitches from
# the axis; the target's strips sit symmetrically among R1's, in the order of
# the series chain from the target port to its tie at vss, and one dummy
# closes each end.
ARRAY_PITCH = 2.3
ARRAY_Y = 9.2
ARRAY_SLOTS = 14
TARGET_CHAIN = [0, 4, 8, 12, -4, -8, -12]

# The power-down switch lies on the axis between the array's cs plate and the
# pair's ring, with the keeper to its left and the inverter to its right.
SWITCH_Y = ARRAY_Y + 9.2
PAIR_Y = ARRAY_Y + 19.6

# nb_osc comes down on both sides of the axis at this offset
NB_OSC_X = 4.0

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON = (66, 20), (66, 44)
LI, MCON, M1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3 = (69, 20), (69, 44), (70, 20), (70, 44)
M4, VIA4, M5 = (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, HVI, HVNTM = (93, 44), (94, 20), (95, 20), (75, 20), (125, 20)
METALS = [LI, M1, M2, M3, M4, M5]
LABELS = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PINS = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16)}

# Cut size, spacing and the enclosure kept on both sides, from lower metal up
CUTS = [(MCON, 0.17, 0.19, 0.06), (VIA1, 0.15, 0.17, 0.085), (VIA2, 0.20, 0.20, 0.085),
        (VIA3, 0.20, 0.20, 0.09), (VIA4, 0.80, 0.80, 0.31)]

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
        pitch = size + space
        sx = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
        sy = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over one box, with cut arrays between."""
        for level in range(low, high + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            layer, size, space, margin = CUTS[level]
            self.cuts(layer, x0, y0, x1, y1, size, space, margin)

    def label(self, layer, text, x, y, half=0.1):
        self.rect(PINS[layer], x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


# ----------------------------------------------------------------------------
# Finger arrays
# ----------------------------------------------------------------------------

def row_width(diffs, length, thick=False):
    return len(diffs) * (0.29 if thick else 0.33) + (len(diffs) - 1) * length


class Fingers:
    """Gate fingers on one diffusion strip, with an m2 bus for each listed net.

    Each gate is (net, side): side "t" or "b" is the end whose contact bar it
    joins, and "dummy" ties the finger to its outer diffusion. A row with no
    buses leaves its contact columns to the caller.
    """

    def __init__(self, canvas, x, y, width, length, diffs, gates, buses, thick=False, short=(), bus_height=0.6,
                 pmos=False):
        self.c = canvas
        self.pmos = pmos
        self.bus_height = bus_height
        self.short = set(short)
        self.w, self.l = width, length
        self.thick = thick
        self.sd = 0.29 if thick else 0.33
        self.x0, self.y0 = x, y
        self.y1 = y + width
        self.gx = []
        self.dx = []
        position = x
        for i in range(len(diffs)):
            self.dx.append(position + self.sd / 2)
            position += self.sd
            if i < len(gates):
                self.gx.append(position + length / 2)
                position += length
        self.x1 = position
        self.diffs, self.gates = diffs, gates
        self.bus = {}
        self.draw(buses)

    def draw(self, buses):
        c, w, y0, y1 = self.c, self.w, self.y0, self.y1
        c.rect(DIFF, self.x0, y0, self.x1, y1)
        c.rect(PSDM if self.pmos else NSDM, self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y1 + 0.125)
        if self.thick:
            c.rect(HVI, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, y1 + 0.185)
        if self.thick and not self.pmos:
            c.rect(HVNTM, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, y1 + 0.185)

        # source and drain columns
        count = int((w - 0.18 + 0.17) / 0.34)
        start = y0 + (w - (count * 0.34 - 0.17)) / 2
        mcount = int((w - 0.12 + 0.19) / 0.36)
        mstart = y0 + (w - (mcount * 0.36 - 0.19)) / 2
        spacing = w / max(len(buses), 1)
        for x, net in zip(self.dx, self.diffs):
            for j in range(count):
                c.rect(LICON, x - 0.085, start + j * 0.34, x + 0.085, start + j * 0.34 + 0.17)
            ya, yb = y0, y1
            if net in self.short:
                k = buses.index(net)
                ya, yb = y0 + spacing * (k + 0.5) - 0.45, y0 + spacing * (k + 0.5) + 0.45
            for j in range(mcount):
                if mstart + j * 0.36 >= ya + 0.06 - 1e-6 and mstart + j * 0.36 + 0.17 <= yb - 0.06 + 1e-6:
                    c.rect(MCON, x - 0.085, mstart + j * 0.36, x + 0.085, mstart + j * 0.36 + 0.17)
            c.rect(LI, x - 0.085, y0 + 0.01, x + 0.085, y1 - 0.01)
            c.rect(M1, x - 0.145, ya, x + 0.145, yb)

        # buses across the row
        height = min(self.bus_height, spacing - 0.4)
        for k, net in enumerate(buses):
            yc = y0 + spacing * (k + 0.5)
            self.bus[net] = (yc - height / 2, yc + height / 2)
            c.rect(M2, self.x0 - 0.1, yc - height / 2, self.x1 + 0.1, yc + height / 2)
            for x, dnet in zip(self.dx, self.diffs):
                if dnet == net:
                    c.cuts(VIA1, x - 0.075, yc - height / 2, x + 0.075, yc + height / 2, 0.15, 0.17, 0.085)

        # Both bars span every active finger, so that the two devices of an
        # interdigitated row get gate bars of the same length. A lone short
        # finger gets a bar wide enough for its contacts.
        self.bars = {}
        active = [x for x, (net, side) in zip(self.gx, self.gates) if side != "dummy"]
        grow = max(0.0, 0.25 - (max(active) - min(active) + self.l) / 2)
        for side in ("t", "b"):
            if any(s == side for _, s in self.gates):
                self.bars[side] = self.bar(side, min(active) - self.l / 2 - grow, max(active) + self.l / 2 + grow)
        for i, (x, (net, side)) in enumerate(zip(self.gx, self.gates)):
            top = side in ("t", "dummy")
            bottom = side == "b"
            c.rect(POLY, x - self.l / 2, y0 - (0.68 if bottom else 0.13), x + self.l / 2, y1 + (0.68 if top else 0.13))
            if side == "dummy":
                outer = self.dx[i] if i == 0 else self.dx[i + 1]
                half = max(self.l / 2, 0.165)
                self.bar("t", x - half, x + half, metal=False)
                c.rect(LI, outer - 0.085, y1 - 0.2, outer + 0.085, y1 + 0.68)
                c.rect(LI, min(outer - 0.085, x - half), y1 + 0.35, max(outer + 0.085, x + half), y1 + 0.68)

        # one implant box per row of gate contacts, to avoid npc slivers
        for side in ("t", "b"):
            if side in self.bars or (side == "t" and any(s == "dummy" for _, s in self.gates)):
                ya, yb = (y1 + 0.33, y1 + 0.70) if side == "t" else (y0 - 0.70, y0 - 0.33)
                reach = max(0.3, self.l / 2)
                c.rect(NPC, self.gx[0] - reach, ya, self.gx[-1] + reach, yb)

    def bar(self, side, xa, xb, metal=True):
        c = self.c
        if side == "t":
            ya, yb = self.y1 + 0.35, self.y1 + 0.68
        else:
            ya, yb = self.y0 - 0.68, self.y0 - 0.35
        c.rect(POLY, xa, ya, xb, yb)
        c.rect(LI, xa, ya, xb, yb)
        n = max(1, int((xb - xa - 0.1 + 0.17) / 0.34))
        sx = (xa + xb) / 2 - (n * 0.34 - 0.17) / 2
        for j in range(n):
            c.rect(LICON, sx + j * 0.34, ya + 0.08, sx + j * 0.34 + 0.17, yb - 0.08)
        if not metal:
            return None
        ma, mb = (ya - 0.02, yb + 0.15) if side == "t" else (ya - 0.15, yb + 0.02)
        m = max(1, int((xb - xa - 0.12 + 0.19) / 0.36))
        sx = (xa + xb) / 2 - (m * 0.36 - 0.19) / 2
        for j in range(m):
            c.rect(MCON, sx + j * 0.36, ya + 0.08, sx + j * 0.36 + 0.17, yb - 0.08)
        c.rect(M1, xa, ma, xb, mb)
        c.rect(M2, xa, ma, xb, mb)
        c.cuts(VIA1, xa, ma, xb, mb, 0.15, 0.17, 0.09)
        return (ma, mb)


def tap(canvas, x0, y0, x1, y1, implant=PSDM):
    """One strip of tap on li and m1, p+ to the substrate or n+ to a well."""
    c = canvas
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(LI, x0, y0, x1, y1)
    c.rect(M1, x0, y0, x1, y1)
    c.cuts(LICON, x0, y0, x1, y1, 0.17, 0.17, 0.13)
    c.cuts(MCON, x0, y0, x1, y1, 0.17, 0.19, 0.13)
    c.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap_ring(canvas, x0, y0, x1, y1, width=0.6):
    """p+ substrate ring on li and m1, inner edge on the given box."""
    for box in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        tap(canvas, *box)


def well(canvas, boxes, thick=False):
    """n-well over the given diffusion and tap boxes, at the kit's enclosure for their oxide.

    A thick-oxide well is also covered whole by the thick-oxide layer. Returns the well's box.
    """
    margin = 0.33 if thick else 0.18
    box = (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
           max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)
    canvas.rect(NWELL, *box)
    if thick:
        canvas.rect(HVI, *box)
    return box


# ----------------------------------------------------------------------------
# Kit generators for capacitors and resistors
# ----------------------------------------------------------------------------

def generate(requests):
    """Draw kit devices with Magic's sky130 generators and read them back."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    lines = ["proc make {name generator params} {",
             "  load $name -quiet", "  box 0 0 0 0",
             "  set p [sky130::${generator}_defaults]",
             "  foreach {k v} $params { dict set p $k $v }",
             "  sky130::${generator}_draw $p", "  save $name", "  gds write $name.gds", "}"]
    for name, generator, params in requests:
        text = " ".join(f"{k} {v}" for k, v in params.items())
        lines.append(f"make {name} sky130_fd_pr__{generator} {{{text}}}")
    lines.append("quit -noprompt")
    (DEVICES / "generate.tcl").write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "generate.tcl"], cwd=DEVICES,
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cells = {}
    for name, _, _ in requests:
        library = gdstk.read_gds(str(DEVICES / f"{name}.gds"))
        cell = [c for c in library.cells if c.name == name][0]
        cells[name] = cell
    return cells


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def cap_name(size):
    return "cap_" + f"{size['w']:g}x{size['l']:g}".replace(".", "p")


def segments(size):
    count = size["l"] / SEGMENT
    assert abs(count - round(count)) < 1e-6, "bias resistor length must be a multiple of the segment"
    return int(round(count))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build():
    library = gdstk.Library("epilot_core")
    top = gdstk.Cell("epilot_core")
    c = Canvas(top)

    bits = [(f"xc{bit}p", f"xs{bit}p", f"xr{bit}p") for bit in range(4)]
    assert SIZES["xm1"] == SIZES["xm2"] and SIZES["xm3"] == SIZES["xm4"] and SIZES["xrm1"] == SIZES["xrm2"]
    unit = SIZES["xr1"]
    assert (SIZES["xt"]["w"], SIZES["xt"]["l"]) == (unit["w"], unit["l"]), "R1 and the target share one unit strip"
    assert len(TARGET_CHAIN) == SIZES["xt"]["series"] and 2 * ARRAY_SLOTS - 1 == unit["m"] + len(TARGET_CHAIN)
    requests = [("res_unit", "res_generic_po", dict(w=unit["w"], l=unit["l"], guard=0))]
    for name in ["xcfixa", "xcfixb"] + [cap for cap, _, _ in bits]:
        requests.append((cap_name(SIZES[name]), "cap_mim_m3_1", dict(w=SIZES[name]["w"], l=SIZES[name]["l"])))
    for name in ["xrm1"] + [res for _, _, res in bits] + [f"xg{bit}b" for bit in range(4)]:
        assert SIZES[name]["w"] == 0.35, "the bias resistors come from the 0.35 um generator"
        nx = segments(SIZES[name])
        requests.append((f"res_hpo_{nx}", "res_high_po_0p35", dict(w=0.35, l=SEGMENT, nx=nx, guard=0)))
    assert all(SIZES[f"xg{bit}t"] == SIZES["xg0t"] for bit in range(4))
    feed = f"res_hpo_l{SIZES['xg0t']['l']:g}"
    requests.append((feed, "res_high_po_0p35", dict(w=0.35, l=SIZES["xg0t"]["l"], nx=1, guard=0)))
    unique = {}
    for name, generator, params in requests:
        unique.setdefault(name, (name, generator, params))
    devices = generate(list(unique.values()))
    for cell in devices.values():
        library.add(cell)

    # ------------------------------------------------------------------------
    # Pre-generator pair, ABBA by finger with shared sources
    # ------------------------------------------------------------------------

    size = SIZES["xm1"]
    order = ["A" if (k % 2 == 0) else "B" for k in range(size["nf"] // 2)]
    order = order + order[::-1]
    diffs, gates = ["src", "src"], [("src", "dummy")]
    for unit in order:
        drain, gate = ("tankp", ("gp", "t")) if unit == "A" else ("tankn", ("gn", "b"))
        diffs += [drain, "src"]
        gates += [gate, gate]
    diffs.append("src")
    gates.append(("src", "dummy"))

    # Drain straps stop at their own bus, which keeps the source and gate
    # wiring off the tank. The pair drains are current sources, so the longer
    # path through local interconnect costs little.
    pair = Fingers(c, -row_width(diffs, size["l"], True) / 2, PAIR_Y, size["w"] / size["nf"], size["l"], diffs, gates,
                   ["tankn", "src", "tankp"], thick=True, short=("tankp", "tankn"))
    ring_pair = (pair.x0 - 1.6, pair.y0 - 1.6, pair.x1 + 1.6, pair.y1 + 1.6)
    tap_ring(c, *ring_pair)

    # ------------------------------------------------------------------------
    # Cross-coupled pair, two rows in common centroid, tail below
    # ------------------------------------------------------------------------

    # The tail's gate bar faces the pair ring and its ground bus faces the
    # cross-coupled rows, so that nb_osc stays clear of the tankp gate bar.

    size = SIZES["xm5"]
    diffs = ["vss"] + ["tail", "vss"] * (size["nf"] // 2)
    tail = Fingers(c, -row_width(diffs, size["l"]) / 2, ring_pair[3] + 3.6, size["w"] / size["nf"], size["l"], diffs,
                   [("nb_osc", "b")] * size["nf"], ["tail", "vss"], short=("tail",))

    size = SIZES["xm3"]
    cross = []
    row_y = tail.y1 + 3.0
    assert size["nf"] % 8 == 0
    for row in (list("ABBA" * (size["nf"] // 8)), list("BAAB" * (size["nf"] // 8))):
        diffs, gates = ["tail", "tail"], [("tail", "dummy")]
        for unit in row:
            drain, gate = ("tankp", ("tankn", "t")) if unit == "A" else ("tankn", ("tankp", "b"))
            diffs += [drain, "tail"]
            gates += [gate, gate]
        diffs.append("tail")
        gates.append(("tail", "dummy"))
        left, finger = -row_width(diffs, size["l"]) / 2, size["w"] / size["nf"]
        cross.append(Fingers(c, left, row_y, finger, size["l"], diffs, gates, ["tankn", "tail", "tankp"]))
        row_y = cross[-1].y1 + 2.6
    ring_cross = (min(tail.x0, cross[0].x0) - 1.6, tail.y0 - 1.6, max(tail.x1, cross[0].x1) + 1.6, cross[-1].y1 + 1.6)
    tap_ring(c, *ring_cross)

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    trunk = (38.5, 41.5)
    bus_pitch, bus_height = 1.6, 0.8
    bus_nets = ["vss", "vmid", "gate3", "gate2", "gate1", "gate0", "vdd", "pd"]
    bus_top = 1.5
    bus = {net: (bus_top - k * bus_pitch - bus_height, bus_top - k * bus_pitch) for k, net in enumerate(bus_nets)}
    divider_y = bus["pd"][0] - 4.9
    edge = divider_y - 3.2
    half = bank_half(library, devices, bits, trunk, bus_top, bus["vdd"][0])
    top.add(gdstk.Reference(half["cell"]))
    top.add(gdstk.Reference(half["cell"], rotation=math.pi, x_reflection=True))

    # ------------------------------------------------------------------------
    # Pair wiring
    # ------------------------------------------------------------------------

    for sign, net in ((-1, "tankp"), (1, "tankn")):
        ya, yb = pair.bus[net]
        c.rect(M2, sign * 32.0, ya, sign * trunk[1], yb)
        c.stack(sign * trunk[0], ya, sign * trunk[1], yb, 2, 4)

    # Both gate lines rise to the top bar, so that each crosses its own
    # tank exit once and the two gates see the same wiring.
    gate_line = 36.5
    for sign, side in ((-1, "t"), (1, "b")):
        ya, yb = pair.bars[side]
        c.rect(M2, sign * 20.0, ya, sign * (gate_line + 0.3), yb)
        c.stack(sign * (gate_line - 0.3), ya, sign * (gate_line + 0.3), yb, 2, 3)
        c.rect(M3, sign * (gate_line - 0.3), pair.bars["t"][1], sign * (gate_line + 0.3), edge)

    # R1 and the target under the pair, on the axis
    plates = resistor_array(c, top, devices["res_unit"], bus, edge)

    pd_line = power_down(c, pair, ring_pair, plates, bus, edge)

    # Ground bands of equal height above and below the pair ring, the lower
    # one strapped down to the vss bus beside the resistor array. Each gate
    # bar then sees the same ground on its own side of the pair.
    band = 2.0
    left, right = ring_pair[0] - 0.6, ring_pair[2] + 0.6
    for ya, yb in ((ring_pair[3], ring_pair[3] + 0.6 + band), (ring_pair[1] - 0.6 - band, ring_pair[1])):
        c.rect(M2, left, ya, right, yb)
    for ya, yb in ((ring_pair[3], ring_pair[3] + 0.6), (ring_pair[1] - 0.6, ring_pair[1])):
        c.cuts(VIA1, left + 0.6, ya, right - 0.6, yb, 0.15, 0.17, 0.085)
    for sign in (-1, 1):
        xa, xb = sorted((sign * (plates["vss"][2] - 1.0), sign * right))
        c.rect(M2, xa, bus["vss"][0], xb, ring_pair[1])
        c.rect(M1, sign * 6.5, ring_pair[3], sign * 7.5, ring_cross[1])

    # ------------------------------------------------------------------------
    # Cross-coupled pair and tail wiring
    # ------------------------------------------------------------------------

    # one collector on each side, then a single run to the trunk
    collector = cross[0].x1 + 0.7
    run_y = (cross[0].bars["t"][1] + cross[1].bars["b"][0]) / 2
    for sign, net, side in ((-1, "tankp", "b"), (1, "tankn", "t")):
        xa, xb = sorted((sign * collector, sign * (collector + 0.6)))
        spans = []
        for row in cross:
            for ya, yb in (row.bus[net], row.bars[side]):
                c.rect(M2, 0, ya, sign * (collector + 0.6), yb)
                c.stack(xa, ya, xb, yb, 2, 3)
                spans += [ya, yb]
        c.rect(M3, xa, min(spans), xb, max(spans))
        c.rect(M3, sign * collector, run_y - 0.5, sign * trunk[1], run_y + 0.5)
        c.stack(sign * trunk[0], run_y - 0.5, sign * trunk[1], run_y + 0.5, 3, 4)
    for row in cross:
        ya, yb = row.bus["tail"]
        c.stack(-0.5, ya, 0.5, yb, 2, 3)
    ya, yb = tail.bus["tail"]
    c.stack(-0.5, ya, 0.5, yb, 2, 3)
    c.rect(M3, -0.5, ya, 0.5, cross[-1].bus["tail"][1])

    ya, yb = tail.bus["vss"]
    for sign in (-1, 1):
        c.rect(M2, sign * 6.0, ya, sign * (ring_cross[2] + 0.6), yb)
        c.cuts(VIA1, sign * ring_cross[2], ya, sign * (ring_cross[2] + 0.6), yb, 0.15, 0.17, 0.085)

    # nb_osc comes down on both sides of the axis, to load the pair alike
    ya, yb = tail.bars["b"]
    for sign in (-1, 1):
        c.stack(sign * (NB_OSC_X - 0.3), ya, sign * (NB_OSC_X + 0.3), yb, 2, 3)
        c.rect(M3, sign * (NB_OSC_X - 0.3), yb, sign * (NB_OSC_X + 0.3), edge)

    # ------------------------------------------------------------------------
    # Fixed capacitor, tank trunks and straps
    # ------------------------------------------------------------------------

    # Two halves in antiparallel, the upper one mirrored, so that each tank
    # node carries one top plate and one bottom plate
    assert SIZES["xcfixa"] == SIZES["xcfixb"]
    cfix = devices[cap_name(SIZES["xcfixa"])]
    plate = extent(cfix, M3)
    upper = top_plate(cfix)
    cfix_y = ring_cross[3] + 0.6 + 1.5 - plate[1]
    for sign in (1, -1):
        if sign > 0:
            top.add(gdstk.Reference(cfix, (0, cfix_y)))
        else:
            top.add(gdstk.Reference(cfix, (0, cfix_y), rotation=math.pi, x_reflection=True))
        c.rect(M4, -sign * trunk[1], cfix_y - 1.5, sign * (upper[0] + 1.0), cfix_y + 1.5)
        c.rect(M3, sign * (plate[2] - 0.5), cfix_y - 2.0, sign * trunk[1], cfix_y + 2.0)
        xa, xb = sorted((sign * trunk[0], sign * trunk[1]))
        c.stack(xa, cfix_y - 2.0, xb, cfix_y + 2.0, 3, 4)
        last_y = cfix_y
        cfix_y += plate[3] - plate[1] + 3.0

    core_top = max(last_y + plate[3], half["top"]) + 2.0
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        xa, xb = sorted((sign * trunk[0], sign * trunk[1]))
        c.rect(M4, xa, half["trunk_bottom"], xb, core_top)
        c.rect(M5, xa, half["trunk_bottom"], xb, core_top)
        c.cuts(VIA4, xa, half["trunk_bottom"], xb, core_top, 0.8, 0.8, 0.31)
        c.label(M5, net, (xa + xb) / 2, core_top - 1.0, 1.0)

    # ------------------------------------------------------------------------
    # Bottom buses and ports
    # ------------------------------------------------------------------------

    reach = half["lines"]["divider"] + 1.0
    for net, (ya, yb) in bus.items():
        c.rect(M2, -reach, ya, reach, yb)
        if net in ("vss", "vmid", "vdd"):
            c.label(M2, net, 1.0 - reach, (ya + yb) / 2, 0.2)
    for sign in (-1, 1):
        for net, x in half["lines"].items():
            width = half["widths"][net]
            if net == "divider" and sign < 0:
                divider_switch(c, -x, width, bus, reach)
                continue
            ya, yb = bus[net if net != "divider" else "vss"]
            c.stack(sign * x - width / 2, ya, sign * x + width / 2, yb, 2, 3)

    # Ground return of the bank on metal 4 over the buses, from one half's
    # ground line to the other's. The 0.8 um vss bus alone is about 24 ohm
    # end to end, more than bit 3's two switches in series.
    x, width = half["lines"]["vss"], half["widths"]["vss"]
    ya, yb = bus["vdd"][0], bus_top
    c.rect(M4, -x - width / 2, ya, x + width / 2, yb)
    for sign in (-1, 1):
        c.cuts(VIA3, sign * x - width / 2, ya, sign * x + width / 2, yb, 0.2, 0.2, 0.09)
        for tie in (10.0, 16.0, 22.0, 28.0):
            c.stack(sign * tie - 1.0, bus["vss"][0], sign * tie + 1.0, bus["vss"][1], 2, 4)
    for net, x in (("gp", -gate_line), ("nb_osc", NB_OSC_X), ("gn", gate_line), ("cs", plates["cs_line"]),
                   ("target", plates["target_line"]), ("pd", pd_line)):
        c.label(M3, net, x, edge + 0.3, 0.2)

    # ------------------------------------------------------------------------
    # Gate dividers, under the buses
    # ------------------------------------------------------------------------

    # Each bit's feed resistor sits beside its 150 kohm chain, bits 1 and 0
    # on the p side and bits 2 and 3 mirrored on the n side.
    chain, centres = resistor_chain(library, devices[f"res_hpo_{segments(SIZES['xg0b'])}"],
                                    segments(SIZES["xg0b"]))
    single = devices[feed]
    pad = extent(single, M1)[3]
    feed_half = single.bounding_box()[1][1]
    chain_half = chain.bounding_box()[1][1]
    for sign, slots in ((-1, (1, 0)), (1, (2, 3))):
        start = 6.0
        for bit in slots:
            feed_x = start + feed_half
            chain_x = feed_x + feed_half + 1.5 + chain_half
            yg = divider_y - centres[0]
            yv = divider_y - centres[-1]
            if sign > 0:
                top.add(gdstk.Reference(chain, (chain_x, divider_y), rotation=-math.pi / 2))
                top.add(gdstk.Reference(single, (feed_x, yg), rotation=-math.pi / 2))
            else:
                top.add(gdstk.Reference(chain, (-chain_x, divider_y), rotation=-math.pi / 2, x_reflection=True))
                top.add(gdstk.Reference(single, (-feed_x, yg), rotation=-math.pi / 2, x_reflection=True))

            # feed to chain
            c.rect(M1, sign * (feed_x + pad - 0.3), yg - 0.125, sign * (chain_x - 14.2), yg + 0.125)

            # gate riser from the chain end
            xg = chain_x - 14.225
            c.stack(sign * xg - 0.3, yg - 0.3, sign * xg + 0.3, yg + 0.3, 2, 3)
            ya, yb = bus[f"gate{bit}"]
            c.rect(M3, sign * xg - 0.3, yg - 0.3, sign * xg + 0.3, yb)
            c.stack(sign * xg - 0.3, ya, sign * xg + 0.3, yb, 2, 3)

            # ground riser, one track further out
            xv = xg + 1.5
            c.rect(M2, sign * (xg - 0.3), yv - 0.3, sign * (xv + 0.3), yv + 0.3)
            ya, yb = bus["vss"]
            c.rect(M3, sign * xv - 0.3, yv - 0.3, sign * xv + 0.3, yb)
            c.stack(sign * xv - 0.3, yv - 0.3, sign * xv + 0.3, yv + 0.3, 2, 3)
            c.stack(sign * xv - 0.3, ya, sign * xv + 0.3, yb, 2, 3)

            # bit pin
            xp = feed_x - pad + 0.325
            c.rect(M1, sign * xp - 0.325, yg - 0.16, sign * xp + 0.325, yg + 0.16)
            c.rect(VIA1, sign * xp - 0.075, yg - 0.075, sign * xp + 0.075, yg + 0.075)
            c.rect(M2, sign * xp - 0.325, edge, sign * xp + 0.325, yg + 0.3)
            c.label(M2, f"b{bit}", sign * xp, edge + 0.3, 0.2)
            start = chain_x + chain_half + 1.5

    return library, top


def resistor_array(c, top, unit, bus, edge):
    """R1 as parallel unit strips and the target as a series chain of the same strips.

    R1's tops join on a metal 2 plate fed by the pair's riser, with metal 3
    over it clear of the nb_osc lines, and its bottoms drop onto a metal 2
    plate that is the vss bus. The target's links run on metal 1 lanes under
    those plates. Its port leaves the first strip's top on metal 3 beside the
    cs sense line, and its last strip ties to the vss plate at one point.
    """
    pitch, y = ARRAY_PITCH, ARRAY_Y
    pad = extent(unit, M1)
    pad_low, pad_high = pad[1], pad[3]
    top_pad = (y + 4.025, y + pad_high)
    bottom_pad = (y + pad_low, y - 4.025)
    half = pad[2]
    targets = set(TARGET_CHAIN)
    slots = range(-ARRAY_SLOTS, ARRAY_SLOTS + 1)
    for slot in slots:
        top.add(gdstk.Reference(unit, (slot * pitch, y)))

    # lanes of the target's links, under the plates
    lanes = {"b": (y - 7.9, y - 6.5), "a1": (y + 6.5, y + 7.3), "a2": (y + 7.6, y + 8.6)}

    # vss plate over the bottom pads, down onto the vss bus
    outer = ARRAY_SLOTS * pitch + half
    vss_plate = (-outer, bus["vss"][0], outer, y - 3.9)
    c.rect(M2, *vss_plate)
    for slot in slots:
        if slot not in targets or slot == TARGET_CHAIN[-1]:
            x = slot * pitch
            c.cuts(VIA1, x - half, bottom_pad[0], x + half, bottom_pad[1], 0.15, 0.17, 0.085)

    # cs plate over R1's tops, with metal 3 outside the nb_osc lines
    inner = (ARRAY_SLOTS - 1) * pitch + half + 0.3
    cs_plate = (-inner, y - 2.0, inner, y + 8.7)
    first = TARGET_CHAIN[0] * pitch
    hole = (first + 0.1 - 0.3, top_pad[0] + 0.175 - 0.3, first + half + 0.3, top_pad[1] - 0.23 + 0.3)
    for xa, xb in ((cs_plate[0], hole[0]), (hole[2], cs_plate[2])):
        c.rect(M2, xa, cs_plate[1], xb, cs_plate[3])
    c.rect(M2, hole[0], cs_plate[1], hole[2], hole[1])
    c.rect(M2, hole[0], hole[3], hole[2], cs_plate[3])
    for sign in (-1, 1):
        xa, xb = sorted((sign * 4.8, sign * inner))
        c.rect(M3, xa, cs_plate[1], xb, cs_plate[3])
        c.cuts(VIA2, xa, cs_plate[1], xb, cs_plate[3], 0.2, 0.2, 0.085)
    for slot in slots:
        if abs(slot) < ARRAY_SLOTS and slot not in targets:
            x = slot * pitch
            c.cuts(VIA1, x - half, top_pad[0], x + half, top_pad[1], 0.15, 0.17, 0.085)

    # The dummies' tops reach vss through the ground straps beside the array
    for sign in (-1, 1):
        xa, xb = sorted((sign * (outer - 1.0), sign * outer))
        c.cuts(VIA1, xa, top_pad[0], xb, top_pad[1], 0.15, 0.17, 0.085)

    # target chain, bottom and top links in turn from the port
    for index, (a, b) in enumerate(zip(TARGET_CHAIN, TARGET_CHAIN[1:])):
        end = "b" if index % 2 == 0 else "t"
        # the long link back across the axis takes the second top lane
        lane = "b" if end == "b" else ("a2" if abs(a - b) > 4 else "a1")
        ya, yb = lanes[lane]
        xa, xb = sorted((a * pitch, b * pitch))
        c.rect(M1, xa - 0.6, ya, xb + 0.6, yb)
        for slot in (a, b):
            x = slot * pitch
            if end == "b":
                c.rect(M1, x - 0.6, ya, x + 0.6, bottom_pad[0])
            else:
                c.rect(M1, x - 0.6, top_pad[1], x + 0.6, yb)

    # target port on metal 3, beside the cs sense line, from a metal 2 island
    # in a hole of the cs plate
    island = (first + 0.1, top_pad[0] + 0.175, first + half, top_pad[1] - 0.23)
    c.rect(M2, *island)
    c.cuts(VIA1, *island, 0.15, 0.17, 0.085)
    target_line = (first + 0.3, first + 0.9)
    c.stack(target_line[0], island[1], target_line[1], island[3], 2, 3)
    c.rect(M3, target_line[0], edge, target_line[1], island[3])
    cs_line = (first - 1.1, first - 0.5)
    c.stack(cs_line[0], y + 6.5, cs_line[1], cs_plate[3] - 1.0, 2, 3)
    c.rect(M3, cs_line[0], edge, cs_line[1], cs_plate[3])
    return dict(cs=(cs_plate[1], cs_plate[3]), cs_x=inner, vss=vss_plate, cs_line=sum(cs_line) / 2,
                target_line=sum(target_line) / 2)


def power_down(c, pair, ring_pair, plates, bus, edge):
    """The pair's source switch, its keeper and the thick-oxide inverter that drives its gate.

    The switch's cs bus joins R1's plate along the plate's top edge and its
    src bus rises to the pair's source bus, so the cs sense line, which
    leaves the plate, never carries the switch's drop. pd and vdd come up
    beside the array on both sides, so that gp and gn see the same lines.
    Returns the x of the pd pin.
    """
    # switch, its cs bus joined to R1's plate
    size = SIZES["xsw"]
    nf = size["nf"]
    diffs = ["cs"] + ["src", "cs"] * (nf // 2)
    switch = Fingers(c, -row_width(diffs, size["l"]) / 2, SWITCH_Y, size["w"] / nf, size["l"], diffs,
                     [("pdb", "t")] * nf, ["cs", "src"], bus_height=1.6)
    assert switch.bars["t"][1] + 0.3 <= ring_pair[1] - 2.6, "the switch runs into the pair's ground band"
    end = switch.x1 + 0.1
    cs_bus, src_bus = switch.bus["cs"], switch.bus["src"]
    c.rect(M2, -end, plates["cs"][1] - 0.2, end, cs_bus[0])

    # gate inverter and keeper rows
    device_y = SWITCH_Y + 1.2
    pd_x = plates["cs_x"] + 0.625
    vdd_x = plates["vss"][2] + 0.45
    assert pd_x + 0.225 + 0.14 <= plates["vss"][2] - 1.0, "the pd line's via lands on the ground strap"
    size = SIZES["xpdbp"]
    pfet = Fingers(c, end + 1.5, device_y, size["w"] / size["nf"], size["l"], ["vdd", "pdb", "vdd"],
                   [("pd", "b")] * size["nf"], ["pdb", "vdd"], thick=True, pmos=True)
    strip = (pfet.x1 + 0.4, pfet.y0, pfet.x1 + 1.0, pfet.y1)
    tap(c, *strip, implant=NSDM)
    nwell = well(c, [(pfet.x0, pfet.y0, pfet.x1, pfet.y1), strip], thick=True)
    size = SIZES["xpdbn"]
    nfet = Fingers(c, nwell[2] + 0.45, device_y, size["w"], size["l"], ["pdb", "vss"], [("pd", "b")], ["pdb", "vss"],
                   thick=True)
    gate_bar = pfet.bars["b"]

    # The nfet keeps the thick-oxide well's 0.43 um spacing to n+ diffusion.
    # One thick-oxide shape spans the well and the nfet, as two would sit
    # closer than their 0.7 um spacing.
    c.rect(HVI, nwell[2], nfet.y0 - 0.185, nfet.x1 + 0.185, nfet.y1 + 0.185)

    size = SIZES["xkeep"]
    left = -end - 1.5 - row_width(["src", "cs"], size["l"])
    keeper = Fingers(c, left, device_y, size["w"], size["l"], ["src", "cs"], [("pd", "b")], [])
    assert keeper.bars["b"] == gate_bar and nfet.bars["b"] == gate_bar

    # pd and vdd lines
    for sign in (-1, 1):
        c.rect(M3, sign * pd_x - 0.225, edge, sign * pd_x + 0.225, gate_bar[1])
        c.stack(sign * pd_x - 0.225, bus["pd"][0], sign * pd_x + 0.225, bus["pd"][1], 2, 3)
        c.stack(sign * pd_x - 0.225, gate_bar[0], sign * pd_x + 0.225, gate_bar[1], 2, 3)
        c.rect(M3, sign * vdd_x - 0.3, bus["vdd"][0], sign * vdd_x + 0.3, pfet.bus["vdd"][1])
        c.stack(sign * vdd_x - 0.3, bus["vdd"][0], sign * vdd_x + 0.3, bus["vdd"][1], 2, 3)

    # keeper, src on its left and cs on its right
    x = keeper.dx[1]
    c.rect(M1, x - 0.145, keeper.y0, x + 0.145, cs_bus[1])
    c.cuts(VIA1, x - 0.075, keeper.y0, x + 0.075, cs_bus[1], 0.15, 0.17, 0.085)
    c.rect(M2, x - 0.145, gate_bar[1] + 0.18, -end, cs_bus[1])
    x = keeper.dx[0]
    c.rect(M1, x - 0.145, keeper.y0, x + 0.145, src_bus[1])
    c.cuts(VIA1, x - 0.075, src_bus[0], x + 0.075, src_bus[1], 0.15, 0.17, 0.085)
    c.rect(M2, x - 0.145, src_bus[0], -end, src_bus[1])
    c.rect(M2, -pd_x, gate_bar[0], keeper.gx[0], gate_bar[1])

    # inverter wiring, vdd over the nfet on metal 3
    c.rect(M2, pfet.gx[0], gate_bar[0], pd_x, gate_bar[1])
    ya, yb = pfet.bus["pdb"]
    c.rect(M2, end + 0.35, ya, nfet.x0, yb)
    c.rect(M2, end + 0.35, ya, end + 1.05, switch.bars["t"][1])
    c.rect(M2, end - 1.0, switch.bars["t"][0], end + 1.05, switch.bars["t"][1])
    ya, yb = nfet.bus["vss"]
    c.rect(M2, nfet.x1, ya, plates["vss"][2] - 0.8, yb)
    ya, yb = pfet.bus["vdd"]
    c.rect(M2, pfet.x1, ya, strip[2], yb)
    c.cuts(VIA1, strip[0], ya, strip[2], yb, 0.15, 0.17, 0.085)
    c.rect(M3, pfet.x0 - 0.1, ya, vdd_x + 0.3, yb)
    c.cuts(VIA2, pfet.x0 - 0.1, ya, pfet.x1 + 0.1, yb, 0.2, 0.2, 0.085)

    # The pair's source bus is strapped on metal 3 and joined to a metal 3
    # sheet over the switch by risers every 7.5 um. Straps, sheet and risers
    # stay clear of the nb_osc lines, and the risers cross both tank buses
    # and both gate bars. Each riser adds about 0.25 fF to each tank node.
    # From the pair's source bus to the switch's the metal and vias come to
    # about 0.07 ohm. Magic flags a riser within 0.4 um of a corner of wide
    # metal 3, so the wide part of the sheet ends clear of them.
    def spans(limit):
        gap = (NB_OSC_X - 0.7, NB_OSC_X + 0.7)
        return [(-limit, -gap[1]), (-gap[0], gap[0]), (gap[1], limit)]

    risers = [0.0] + [sign * 7.5 * k for k in range(1, 5) for sign in (-1, 1)]
    over = end + 0.3
    assert all(abs(abs(x) - over) >= 0.75 + 0.4 for x in risers)
    sheet = (pfet.bus["vdd"][1] + 0.4, ring_pair[1] - 1.5)
    for xa, xb in spans(end):
        c.stack(xa, src_bus[0], xb, src_bus[1], 2, 3)
    for xa, xb in spans(over):
        c.rect(M3, xa, src_bus[0], xb, sheet[0])
    for xa, xb in spans(plates["cs_x"]):
        c.rect(M3, xa, sheet[0], xb, sheet[1])
    ya, yb = pair.bus["src"]
    for x in risers:
        c.rect(M3, x - 0.75, sheet[0], x + 0.75, ring_pair[3] + 0.6)
    for xa, xb in spans(pair.x1):
        c.stack(xa, ya, xb, yb, 2, 3)
    return pd_x


def divider_switch(c, x, width, bus, reach):
    """xpvm at the foot of the divider's top line, left of the bus ends, in its own n-well.

    Its source and tap take the vdd bus, its gate the pd bus, and its drain
    the line (vtop) through a jog between the vdd and gate0 buses.
    """
    size = SIZES["xpvm"]
    vdd, pd = bus["vdd"], bus["pd"]
    device = Fingers(c, -reach - 3.0, vdd[0], size["w"], size["l"], ["vdd", "vtop"], [("pd", "b")], [], pmos=True)
    strip = (device.x0 - 1.0, device.y0, device.x0 - 0.4, device.y1)
    tap(c, *strip, implant=NSDM)
    well(c, [(device.x0, device.y0, device.x1, device.y1), strip])

    c.rect(M2, strip[0], vdd[0], -reach, vdd[1])
    for xa, xb in ((strip[0], strip[2]), (device.dx[0] - 0.075, device.dx[0] + 0.075)):
        c.cuts(VIA1, xa, vdd[0], xb, vdd[1], 0.15, 0.17, 0.085)
    gate = device.bars["b"]
    c.rect(M2, device.gx[0] - 0.25, pd[0], -reach, pd[1])
    c.rect(M2, device.gx[0] - 0.25, pd[1] - 0.1, device.gx[0] + 0.25, gate[1])

    jog = (vdd[1] + 0.17, vdd[1] + 0.63)
    xd = device.dx[1]
    c.rect(M1, xd - 0.145, device.y0, xd + 0.145, jog[1])
    c.cuts(VIA1, xd - 0.075, jog[0], xd + 0.075, jog[1], 0.15, 0.17, 0.085)
    c.rect(M2, xd - 0.145, jog[0], x + width / 2, jog[1])
    c.stack(x - width / 2, jog[0], x + width / 2, jog[1], 2, 3)


def top_plate(cap):
    """Box of the m4 plate that lies over the MIM layer."""
    capm = extent(cap, (89, 44))
    for polygon in cap.polygons:
        if (polygon.layer, polygon.datatype) == M4:
            (xa, ya), (xb, yb) = polygon.bounding_box()
            if xa < capm[2] and xb > capm[0]:
                return (xa, ya, xb, yb)
    raise ValueError("no top plate")


CHAINS = {}


def resistor_chain(library, segment_cell, count):
    """Segments joined in series by m1, both ends at the bottom with an m2 pad."""
    if segment_cell.name in CHAINS:
        return CHAINS[segment_cell.name]
    chain = gdstk.Cell(segment_cell.name + "_chain")
    chain.add(gdstk.Reference(segment_cell))
    c = Canvas(chain)
    pitch = 0.83
    centres = [(i - (count - 1) / 2) * pitch for i in range(count)]
    for i in range(count - 1):
        y = 12.445 if i % 2 == 0 else -14.55
        c.rect(M1, centres[i] - 0.125, y, centres[i + 1] + 0.125, y + 2.105)
    for x in (centres[0], centres[-1]):
        c.rect(M1, x - 0.16, -14.55, x + 0.16, -13.9)
        c.rect(VIA1, x - 0.075, -14.3, x + 0.075, -14.15)
        c.rect(M2, x - 0.3, -14.55, x + 0.3, -13.9)
    library.add(chain)
    CHAINS[segment_cell.name] = (chain, centres)
    return chain, centres


def bank_half(library, devices, bits, trunk, bus_top, bus_bottom):
    """One side of the bank, drawn for the n side and mirrored for the p side.

    Vertical m3 lines carry the switch gates, ground, vmid and the far end of the
    divider resistor (vdd on the p side, vss on the n side) down to the buses.
    """
    cell = gdstk.Cell("bank_half")
    c = Canvas(cell)
    cap_x = trunk[1] + 1.5
    cap_width = max(devices[cap_name(SIZES[cap])].bounding_box()[1][0] * 2 for cap, _, _ in bits)
    switch_x = cap_x + cap_width + 3.0
    switch_width = max(SIZES[s]["nf"] * (SIZES[s]["l"] + 0.33) + 0.33 for _, s, _ in bits)
    # The ground line is the switches' return to the other half, so it is
    # drawn wider than the others.
    line_names = ["gate0", "gate1", "gate2", "gate3", "vss", "vmid", "divider"]
    widths = {net: (1.6 if net == "vss" else 0.6) for net in line_names}
    lines, x = {}, switch_x + switch_width + 2.2
    for net in line_names:
        lines[net] = x + widths[net] / 2
        x += widths[net] + 0.8
    res_x = lines["divider"] + 2.0 + 14.78
    reach = {net: bus_top for net in line_names}

    def stub(net, ya, yb, x_from):
        x, half = lines[net], widths[net] / 2
        c.rect(M2, min(x_from, x - half), ya, max(x_from, x + half), yb)
        c.stack(x - half, ya, x + half, yb, 2, 3)
        reach[net] = max(reach[net], yb)

    # divider resistor row
    nx = segments(SIZES["xrm1"])
    chain, centres = resistor_chain(library, devices[f"res_hpo_{nx}"], nx)
    y = bus_top + 2.0 + 2.0
    cell.add(gdstk.Reference(chain, (res_x, y), rotation=-math.pi / 2))
    trunk_bottom = 1e9
    for net, centre in (("vmid", centres[0]), ("divider", centres[-1])):
        yc = y - centre
        c.rect(M2, res_x - 14.55, yc - 0.3, res_x - 13.9, yc + 0.3)
        stub(net, yc - 0.3, yc + 0.3, res_x - 14.0)
    y += 4.0

    # one row for each bit, capacitor next to the trunk
    tap_x = switch_x - 2.6
    tap_bottom = y
    for bit, (cap, switch, resistor) in reversed(list(enumerate(bits))):
        capacitor = devices[cap_name(SIZES[cap])]
        (cxa, cya), (cxb, cyb) = capacitor.bounding_box()
        height = max(cyb - cya, 8.0)
        yc = y + height / 2
        cap_origin = (cap_x - cxa, yc - (cya + cyb) / 2)
        cell.add(gdstk.Reference(capacitor, cap_origin))
        upper = top_plate(capacitor)
        c.rect(M4, trunk[0] + 1.0, cap_origin[1] + upper[1], cap_origin[0] + upper[0] + 1.0, cap_origin[1] + upper[3])
        trunk_bottom = min(trunk_bottom, cap_origin[1] + upper[1])

        size = SIZES[switch]
        nf = size["nf"]
        diffs = ["vss"] + ["x", "vss"] * (nf // 2)
        fingers = Fingers(c, switch_x, yc - size["w"] / nf / 2, size["w"] / nf, size["l"], diffs,
                          [(f"gate{bit}", "t")] * nf, ["vss", "x"], bus_height=1.2)
        xa, xb = fingers.bus["x"]
        c.rect(M2, switch_x - 1.5, xa, switch_x, xb)
        c.stack(switch_x - 1.5, xa, switch_x - 0.6, xb, 2, 3)
        c.rect(M3, cap_origin[0] + cxb - 0.5, xa, switch_x - 0.6, xb)

        ya, yb = fingers.bars["t"]
        stub(f"gate{bit}", ya, yb, fingers.gx[-1])
        ya, yb = fingers.bus["vss"]
        stub("vss", ya, yb, fingers.x1)
        c.rect(M2, tap_x, ya, switch_x, yb)
        c.cuts(VIA1, tap_x, ya, tap_x + 0.6, yb, 0.15, 0.17, 0.085)

        count = segments(SIZES[resistor])
        chain, centres = resistor_chain(library, devices[f"res_hpo_{count}"], count)
        xbus = sum(fingers.bus["x"]) / 2
        res_y = xbus + centres[0]
        cell.add(gdstk.Reference(chain, (res_x, res_y), rotation=-math.pi / 2))
        c.rect(M2, fingers.x1, xa, res_x - 13.9, xb)
        yv = res_y - centres[-1]
        c.rect(M2, res_x - 14.55, yv - 0.3, res_x - 13.9, yv + 0.3)
        stub("vmid", yv - 0.3, yv + 0.3, res_x - 14.0)
        y += height + 2.5

    for net, x in lines.items():
        c.rect(M3, x - widths[net] / 2, bus_bottom - 0.2, x + widths[net] / 2, reach[net])

    # substrate strip beside the switches
    c.rect(TAP, tap_x, tap_bottom, tap_x + 0.6, y - 2.5)
    c.rect(LI, tap_x, tap_bottom, tap_x + 0.6, y - 2.5)
    c.rect(M1, tap_x, tap_bottom, tap_x + 0.6, y - 2.5)
    c.rect(PSDM, tap_x - 0.125, tap_bottom - 0.125, tap_x + 0.725, y - 2.375)
    c.cuts(LICON, tap_x, tap_bottom, tap_x + 0.6, y - 2.5, 0.17, 0.17, 0.13)
    c.cuts(MCON, tap_x, tap_bottom, tap_x + 0.6, y - 2.5, 0.17, 0.19, 0.13)
    library.add(cell)
    return dict(cell=cell, lines=lines, widths=widths, top=y, trunk_bottom=trunk_bottom)


def main():
    library, top = build()
    library.add(top)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    # A fixed time stamp keeps the GDS byte for byte the same between builds
    library.write_gds(str(OUT), timestamp=datetime.datetime(1970, 1, 1))


if __name__ == "__main__":
    main()
