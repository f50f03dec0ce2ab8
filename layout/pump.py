# ----------------------------------------------------------------------
# pump.py  layout of the cross-coupled negative pump
# ----------------------------------------------------------------------
import math
import sys

import klayout.db as db

from layers import (NWELL, DNWELL, DIFF, TAP, POLY, LICON, LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4,
                    CAPM, HVI, HVNTM, NSDM, PSDM, NPC, TEXT)

# ----------------------------------------------------------------------
# Device and wiring dimensions (um)
# ----------------------------------------------------------------------
L_GATE   = 0.5      # 5 V gate length
SD       = 0.29     # contacted source or drain between gates
GAP      = 1.05     # diffusion to diffusion; keeps a p-well in one piece
TAP_W    = 0.41
BAR      = (0.30, 0.63)   # poly gate bar, distance below the diffusion
BUS      = 0.9      # strip end beyond the diffusion on the bar side
FAR      = 0.4      # far-side bus start beyond the diffusion
FAR_W    = 0.5
WELL_ENC = 0.5      # n-well around 5 V diffusion and taps
PW_ENC   = 0.8      # ring inner edge to n+ diffusion in a p-well
TAP_IN   = 0.3      # ring inner edge to p-tap
RING_IN  = 1.5      # deep n-well edge inside the ring
RING_OUT = 0.5      # ring beyond the deep n-well edge
RING_TAP = 1.0      # ring tap centre from the deep n-well edge, inward
SPACE    = 0.3      # wire spacing kept everywhere

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


# ----------------------------------------------------------------------
# Canvas: flat shapes, with an x mirror for the second branch
# ----------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell, sign=1):
        self.layout = layout
        self.cell = cell
        self.sign = sign

    def mirrored(self):
        return Canvas(self.layout, self.cell, -self.sign)

    def xs(self, x0, x1):
        if self.sign > 0:
            return x0, x1
        return -x1, -x0

    def box(self, layer, x0, y0, x1, y1):
        ax0, ax1 = self.xs(x0, x1)
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(ax0, ax1)), snap(min(y0, y1)),
                                               snap(max(ax0, ax1)), snap(max(y0, y1))))
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def label(self, layer, text, x, y):
        x = x * self.sign
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ----------------------------------------------------------------------
# Cuts and vias
# ----------------------------------------------------------------------
def cuts(canvas, layer, x0, y0, x1, y1, size, space, enc_x, enc_y=None):
    """Centred array of square cuts inside a box, at least enc from its edges."""
    enc_y = enc_x if enc_y is None else enc_y
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    pitch = size + space
    nx = int((x1 - x0 - 2 * enc_x - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 2 * enc_y - size) / pitch + 1e-6) + 1
    if x1 - x0 - 2 * enc_x < size - 1e-6 or y1 - y0 - 2 * enc_y < size - 1e-6:
        raise ValueError(f"no room for {layer} in {x0} {y0} {x1} {y1}")
    sx = floor_snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = floor_snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via1(canvas, x0, y0, x1, y1):
    cuts(canvas, VIA1, x0, y0, x1, y1, 0.15, 0.17, 0.06, 0.09)


def via2(canvas, x0, y0, x1, y1):
    cuts(canvas, VIA2, x0, y0, x1, y1, 0.2, 0.2, 0.1)


def via3(canvas, x0, y0, x1, y1):
    cuts(canvas, VIA3, x0, y0, x1, y1, 0.2, 0.2, 0.1)


def strip(canvas, x0, y0, x1, y1):
    """Licon column x0..x1 with its li, mcon and met1; returns the met1 span."""
    canvas.box(LI, x0, y0 - 0.08, x1, y1 + 0.08)
    n = int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1
    start = floor_snap(y0 + (y1 - y0 - 0.17 - (n - 1) * 0.34) / 2)
    for j in range(n):
        canvas.box(LICON, x0, start + j * 0.34, x1, start + j * 0.34 + 0.17)
    top, bottom = y1 + 0.08, y0 - 0.08
    n = int((top - bottom - 0.17) / 0.36 + 1e-6) + 1
    start = floor_snap(bottom + (top - bottom - 0.17 - (n - 1) * 0.36) / 2)
    for j in range(n):
        canvas.box(MCON, x0, start + j * 0.36, x1, start + j * 0.36 + 0.17)
    span = (start - 0.06, start + (n - 1) * 0.36 + 0.17 + 0.06)
    canvas.box(M1, x0 - 0.03, span[0], x1 + 0.03, span[1])
    return span


# ----------------------------------------------------------------------
# 5 V transistor with its contacts
# ----------------------------------------------------------------------
def mos(canvas, kind, x0, y0, w, nf, l=L_GATE, flip=False):
    """Fingers along x from the diffusion's lower left corner. The gate bar
    and the even regions face down, or up when flip."""
    wd = round(nf * l + (nf + 1) * SD, 3)
    face = 1 if flip else -1
    edge = y0 + w if flip else y0

    def v(d):
        return edge + face * d

    canvas.box(DIFF, x0, y0, x0 + wd, y0 + w)
    canvas.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x0 + wd + 0.125, y0 + w + 0.125)

    # gates and bar
    far_end = y0 - 0.13 if flip else y0 + w + 0.13
    for i in range(nf):
        gx = x0 + SD + i * (l + SD)
        canvas.box(POLY, gx, v(BAR[1]), gx + l, far_end)
    canvas.box(POLY, x0 - 0.68, v(BAR[0]), x0 + wd - SD, v(BAR[1]))

    # gate contact
    canvas.box(LICON, x0 - 0.60, v(0.38), x0 - 0.43, v(0.55))
    canvas.box(NPC, x0 - 0.70, v(0.28), x0 - 0.33, v(0.65))
    canvas.box(LI, x0 - 0.68, v(0.30), x0 - 0.35, v(0.63))
    canvas.box(MCON, x0 - 0.60, v(0.38), x0 - 0.43, v(0.55))
    gate = canvas.box(M1, x0 - 0.66, v(0.32), x0 - 0.37, v(0.61))

    # source and drain regions
    regions = []
    for j in range(nf + 1):
        sx = x0 + j * (l + SD)
        span = strip(canvas, sx + 0.06, y0 + 0.06, sx + 0.23, y0 + w - 0.06)
        regions.append((sx + 0.03, sx + 0.26, span))
    return {"wd": wd, "gate": gate, "regions": regions, "edge": edge, "face": face,
            "x0": x0, "x1": x0 + wd, "y0": y0, "y1": y0 + w}


def tap(canvas, kind, x0, y0, y1):
    """Vertical tap strip; returns its met1 as (x0, x1, y0, y1)."""
    canvas.box(TAP, x0, y0, x0 + TAP_W, y1)
    canvas.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x0 + TAP_W + 0.125, y1 + 0.125)
    span = strip(canvas, x0 + 0.12, y0 + 0.12, x0 + 0.29, y1 - 0.12)
    canvas.box(M1, x0, span[0], x0 + TAP_W, span[1])
    return (x0, x0 + TAP_W, span[0], span[1])


def htap(canvas, kind, x0, x1, y0):
    """Horizontal tap strip; returns its met1 box."""
    canvas.box(TAP, x0, y0, x1, y0 + TAP_W)
    canvas.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_W + 0.125)
    canvas.box(LI, x0 + 0.04, y0 + 0.12, x1 - 0.04, y0 + 0.29)
    cuts(canvas, LICON, x0, y0 + 0.12, x1, y0 + 0.29, 0.17, 0.17, 0.12, 0.0)
    cuts(canvas, MCON, x0 + 0.04, y0 + 0.12, x1 - 0.04, y0 + 0.29, 0.17, 0.19, 0.06, 0.0)
    return canvas.box(M1, x0 + 0.04, y0 + 0.06, x1 - 0.04, y0 + 0.35)


# ----------------------------------------------------------------------
# Channels: horizontal met2 tracks reached by vertical met1 stubs
# ----------------------------------------------------------------------
class Channel:
    # Both rows of a channel reach across it, so a wide plate is clipped
    # around every narrow stub of another net that spans the same heights.
    def __init__(self, canvas, tracks):
        self.canvas = canvas
        self.tracks = tracks
        self.stubs = []
        self.extra = {}

    def stub(self, canvas, net, x0, x1, y_from, narrow=True):
        ax0, ax1 = canvas.xs(x0, x1)
        t0, t1 = self.tracks[net]
        y0, y1 = (y_from, t1) if y_from < t0 else (t0, y_from)
        self.stubs.append((min(ax0, ax1), max(ax0, ax1), y0, y1, net, narrow))

    def extend(self, canvas, net, x0, x1):
        ax0, ax1 = canvas.xs(x0, x1)
        span = self.extra.setdefault(net, [min(ax0, ax1), max(ax0, ax1)])
        span[0], span[1] = min(span[0], ax0, ax1), max(span[1], ax0, ax1)

    def draw(self):
        """Draws stubs, tracks and vias; returns each net's track span."""
        narrow = [s for s in self.stubs if s[5]]
        landed = {net: list(span) for net, span in self.extra.items()}
        lands = {}
        for x0, x1, y0, y1, net, is_narrow in self.stubs:
            pieces = [(x0, x1)]
            if not is_narrow:
                for k in narrow:
                    if k[4] == net or k[3] <= y0 or k[2] >= y1:
                        continue
                    cut0, cut1 = k[0] - SPACE, k[1] + SPACE
                    pieces = [p for piece in pieces for p in
                              ((piece[0], min(piece[1], cut0)), (max(piece[0], cut1), piece[1]))
                              if p[1] - p[0] >= 0.3]
                pieces = [p for piece in pieces for p in stripes(*piece)]
            for p0, p1 in pieces:
                self.canvas.box(M1, p0, y0, p1, y1)
                lands.setdefault(net, []).append((p0, p1))
                span = landed.setdefault(net, [p0, p1])
                span[0], span[1] = min(span[0], p0), max(span[1], p1)
        for net, (x0, x1) in landed.items():
            t0, t1 = self.tracks[net]
            self.canvas.box(M2, x0, t0, x1, t1)
            merged = []
            for p0, p1 in sorted(lands.get(net, [])):
                if merged and p0 <= merged[-1][1] + 0.4:
                    merged[-1][1] = max(merged[-1][1], p1)
                else:
                    merged.append([p0, p1])
            for p0, p1 in merged:
                self.canvas.box(M1, p0, t0, p1, t1)
                via1(self.canvas, p0, t0, p1, t1)
        return landed


def stripes(x0, x1, width=1.5, gap=0.4):
    # Plates go in stripes to stay clear of the wide-metal spacing rules.
    n = math.ceil((x1 - x0 + gap) / (width + gap) - 1e-6)
    each = floor_snap((x1 - x0 - (n - 1) * gap) / n)
    return [(x0 + i * (each + gap), x0 + i * (each + gap) + each) for i in range(n)]


def to_track(channel, canvas, device, side, net):
    """Joins the gate, or the even regions through a bus, to a track."""
    face, edge = device["face"], device["edge"]
    if side == "gate":
        gx0, gy0, gx1, gy1 = device["gate"]
        channel.stub(canvas, net, gx0, gx1, gy0 if face > 0 else gy1)
        return
    bus = edge + face * BUS
    for j, (sx0, sx1, span) in enumerate(device["regions"]):
        if j % 2 == 0:
            canvas.box(M1, sx0, min(span[0], bus), sx1, max(span[1], bus))
    canvas.box(M1, device["x0"], bus, device["x1"], bus + face * 0.5)
    channel.stub(canvas, net, device["x0"], device["x1"], bus, narrow=False)


def to_far(canvas, device, y0, y1):
    """Joins the odd regions to a far-side bus between y0 and y1."""
    for j, (sx0, sx1, span) in enumerate(device["regions"]):
        if j % 2 == 1:
            canvas.box(M1, sx0, min(span[0], y0), sx1, max(span[1], y1))


# ----------------------------------------------------------------------
# Isolated p-well: deep n-well, n-well ring and its n+ tap ring
# ----------------------------------------------------------------------
def isolated_pwell(canvas, x0, y0, x1, y1, metal_sides=("left",)):
    """p-well x0..x1, y0..y1; returns the met1 of the ring tap on each side asked."""
    canvas.box(DNWELL, x0 - RING_IN, y0 - RING_IN, x1 + RING_IN, y1 + RING_IN)
    outer = RING_IN + RING_OUT
    canvas.box(NWELL, x0 - outer, y0 - outer, x0, y1 + outer)
    canvas.box(NWELL, x1, y0 - outer, x1 + outer, y1 + outer)
    canvas.box(NWELL, x0, y0 - outer, x1, y0)
    canvas.box(NWELL, x0, y1, x1, y1 + outer)

    inner = RING_TAP - TAP_W / 2
    lx0, lx1 = x0 - RING_TAP - TAP_W / 2, x0 - inner
    rx0, rx1 = x1 + inner, x1 + RING_TAP + TAP_W / 2
    by0, by1 = y0 - RING_TAP - TAP_W / 2, y0 - inner
    ty0, ty1 = y1 + inner, y1 + RING_TAP + TAP_W / 2
    for box in ((lx0, by0, lx1, ty1), (rx0, by0, rx1, ty1), (lx1, by0, rx0, by1), (lx1, ty0, rx0, ty1)):
        canvas.box(TAP, *box)
        canvas.box(NSDM, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
    canvas.box(LI, lx0 + 0.12, by0 + 0.12, lx1 - 0.12, ty1 - 0.12)
    canvas.box(LI, rx0 + 0.12, by0 + 0.12, rx1 - 0.12, ty1 - 0.12)
    canvas.box(LI, lx0 + 0.12, by0 + 0.12, rx1 - 0.12, by1 - 0.12)
    canvas.box(LI, lx0 + 0.12, ty0 + 0.12, rx1 - 0.12, ty1 - 0.12)
    cuts(canvas, LICON, lx0, by1, lx1, ty0, 0.17, 0.17, 0.12)
    cuts(canvas, LICON, rx0, by1, rx1, ty0, 0.17, 0.17, 0.12)
    cuts(canvas, LICON, lx1, by0, rx0, by1, 0.17, 0.17, 0.12)
    cuts(canvas, LICON, lx1, ty0, rx0, ty1, 0.17, 0.17, 0.12)

    metal = {}
    for side in metal_sides:
        sx0, sx1 = (lx0, lx1) if side == "left" else (rx0, rx1)
        cuts(canvas, MCON, sx0 + 0.12, by0 + 0.12, sx1 - 0.12, ty1 - 0.12, 0.17, 0.19, 0.0, 0.3)
        metal[side] = canvas.box(M1, sx0, by0 + 0.36, sx1, ty1 - 0.36)
    return metal


# ----------------------------------------------------------------------
# Floorplan (um): branch A left of x = 0, branch B its mirror
# ----------------------------------------------------------------------
X_DNWELL = -3.2     # right edge of branch A's deep n-well
X_NWELL  = -6.1     # right edge of branch A's clamp n-well, 2.0 um from the n-well on VDD
W_XFER   = 4.0      # finger width in the p-well row
W_CLAMP  = 6.0      # finger width in the n-well row
W_NTIE3  = 12.0     # tie of a clamp n-well to the other node, on VDD
L_NTIE2  = 0.6      # tie of a clamp n-well to VSS, for a higher threshold
W_PRE    = 0.42     # precharge switch, narrow and long so that the
L_PRE    = 1.0      # precharge lifts the n-wells but not the flying nodes
Y_CLAMP  = 7.5      # bottom of the clamp row diffusion
Y_SHIFT  = -15.0    # top of the level shifter row diffusion
X_SHIFT  = -26.7    # left p-tap of the level shifter p-well
CAP      = (-32.5, 7.5, -2.8, 37.5)     # flying capacitor top plate, branch A
STRAP    = (-14.0, -10.0)               # met4 from the top plate to its track
KICK     = (2.5, -13.2, 4.5, -11.2)     # kick capacitor top plate
RISER    = {"DIS": (-0.7, -0.3), "VDD": (0.3, 0.7)}

MAIN_TRACKS = {"DIS": (1.6, 2.0), "PWA": (2.3, 2.7), "PWB": (2.3, 2.7), "FB": (3.0, 3.8),
               "FA": (4.1, 4.9), "NWA": (5.2, 5.6), "NWB": (5.2, 5.6)}
SHIFT_TRACKS = {"HIB": (-13.9, -13.5), "HI": (-13.2, -12.8), "ENB": (-12.5, -12.1),
                "EN": (-11.8, -11.4), "DIS": (-11.1, -10.7), "VDD": (-10.4, -10.0),
                "VOUT": (-9.7, -9.3), "VSS": (-9.0, -8.6)}

# Rows, left to right: a tap, or (name, w, fingers, l, gate net, net of the
# side facing the channel, or None where the row joins it itself). OWN, OTHER
# and WELL stand for the branch's nets.
XFER_ROW = [("tap", W_XFER),
            ("release", 0.42, 1, 1.0, "DIS", "OWN"),
            ("tie3", W_XFER, 2, L_GATE, "DIS", "OWN"),
            ("tie1", W_XFER, 1, L_GATE, "OTHER", "OWN"),
            ("xfer", W_XFER, 10, L_GATE, "OTHER", "OWN"),
            ("tie2", W_XFER, 1, L_GATE, "OWN", "WELL"),
            ("tap", W_XFER)]
CLAMP_ROW = [("tap", W_CLAMP),
             ("ntie1", W_CLAMP, 2, L_GATE, "OTHER", "OWN"),
             ("clamp", W_CLAMP, 5, L_GATE, "OTHER", "OWN"),
             ("ntie2", W_CLAMP, 4, L_NTIE2, "OWN", "WELL"),
             ("tap", W_CLAMP)]
SHIFT_PWELL_ROW = [("tap", 4.0),
                   ("lsna", 0.42, 1, 4.0, "HIB", "HI"),
                   ("lsnb", 0.42, 1, 4.0, "HI", "HIB"),
                   ("dsr", 4.0, 1, 1.0, "DIS", "DIS"),
                   ("dsd", 1.0, 1, L_GATE, "HI", "DIS"),
                   ("hold", 4.0, 1, 4.0, "HIB", "VOUT"),
                   ("tap", 4.0)]
SHIFT_NWELL_ROW = [("tap", 2.0),
                   ("dsu", 0.42, 1, 20.0, "HI", "DIS"),
                   ("lep", 1.0, 1, L_GATE, "EN", "ENB"),
                   ("lspa", 2.0, 1, L_GATE, "EN", "HIB"),
                   ("lspb", 2.0, 1, L_GATE, "ENB", "HI"),
                   ("tap", 2.0)]
SUBSTRATE_ROW = [("tap", 1.0),
                 ("len", 0.5, 1, L_GATE, "EN", "ENB")]


def row_width(items):
    width = 0.0
    for item in items:
        width += TAP_W if item[0] == "tap" else item[2] * item[3] + (item[2] + 1) * SD
    return width + GAP * (len(items) - 1)


def row(canvas, channel, kind, x, y_top, items, flip, nets=None):
    """Places a row GAP apart and joins gates and channel sides to tracks."""
    nets = nets or {}
    taps, devices = [], {}
    for item in items:
        if item[0] == "tap":
            height = item[1]
            y0 = y_top - height if flip else y_top
            taps.append(tap(canvas, "p" if kind == "n" else "n", x, y0, y0 + height))
            x += TAP_W + GAP
            continue
        name, w, nf, l, gate, side = item
        y0 = y_top - w if flip else y_top
        device = mos(canvas, kind, x, y0, w, nf, l, flip)
        to_track(channel, canvas, device, "gate", nets.get(gate, gate))
        if side is not None:
            to_track(channel, canvas, device, "a", nets.get(side, side))
        devices[name] = device
        x += device["wd"] + GAP
    return taps, devices


def branch(canvas, main, shift, own, other, pwell, nwell):
    """One pump branch; returns its p-well and n-well boxes."""
    nets = {"OWN": own, "OTHER": other}

    # transfer row in its isolated p-well
    far0, far1 = -W_XFER - FAR - FAR_W, -W_XFER - FAR
    x = X_DNWELL - RING_IN - TAP_IN - row_width(XFER_ROW)
    (tap_l, tap_r), pdev = row(canvas, main, "n", x, 0.0, XFER_ROW, True, dict(nets, WELL=pwell))
    first, last = pdev["release"], pdev["tie2"]
    canvas.box(HVNTM, first["x0"] - 0.185, -W_XFER - 0.185, last["x1"] + 0.185, 0.185)
    pw = (tap_l[0] - TAP_IN, -W_XFER - PW_ENC, tap_r[1] + TAP_IN, PW_ENC)
    ring = isolated_pwell(canvas, *pw)
    main.stub(canvas, pwell, tap_l[0], tap_l[1], far0)
    main.stub(canvas, pwell, tap_r[0], tap_r[1], tap_r[2])

    # far side: ties to the well, switches to VOUT
    for name in ("tie3", "tie1", "xfer", "tie2"):
        to_far(canvas, pdev[name], far0, far1)
    canvas.box(M1, tap_l[0], far0, pdev["tie1"]["x1"], far1)
    xfer = pdev["xfer"]
    canvas.box(M1, xfer["x0"], far0 - FAR_W, 0.0, far1)
    canvas.box(M2, xfer["x0"], far0 - FAR_W, 0.0, far1)
    via1(canvas, xfer["x0"], far0 - FAR_W, 0.0, far1)

    # clamp row in its n-well
    top0, top1 = Y_CLAMP + W_CLAMP + FAR, Y_CLAMP + W_CLAMP + FAR + FAR_W
    x = X_NWELL - WELL_ENC - row_width(CLAMP_ROW)
    (tap_n, tap_e), ndev = row(canvas, main, "p", x, Y_CLAMP, CLAMP_ROW, False, dict(nets, WELL=nwell))
    ntie1, clamp, ntie2 = ndev["ntie1"], ndev["clamp"], ndev["ntie2"]
    nw = (x - WELL_ENC, Y_CLAMP - WELL_ENC, X_NWELL, Y_CLAMP + W_CLAMP + WELL_ENC)
    canvas.box(NWELL, *nw)
    main.stub(canvas, nwell, tap_n[0], tap_n[1], top1)
    for device in (ntie1, clamp, ntie2):
        to_far(canvas, device, top0, top1)
    canvas.box(M1, tap_n[0], top0, ntie1["x1"], top1)
    canvas.box(M1, clamp["x0"], top0, ntie2["x1"], top1)

    # second n-tap at the row's end, joined through ntie2's well side
    bus = Y_CLAMP - BUS
    canvas.box(M1, ntie2["x0"], bus - 0.5, tap_e[1], bus)
    canvas.box(M1, tap_e[0], bus - 0.5, tap_e[1], tap_e[3])

    # VSS: ring tap met1 down to the shifter channel and up to the clamp sources
    sx0, sy0, sx1, sy1 = ring["left"]
    shift.stub(canvas, "VSS", sx0, sx1, sy0)
    canvas.box(M1, sx0, sy1 - 1.0, sx1, top1)
    canvas.box(M2, sx0, top0, ntie2["x1"], top1)
    via1(canvas, sx0, top0, sx1, top1)
    via1(canvas, clamp["x0"], top0, ntie2["x1"], top1)

    # release switch: VSS side to the ring tap on met2
    rx0, rx1, span = pdev["release"]["regions"][1]
    canvas.box(M1, rx0, -1.6, rx1, span[1])
    canvas.box(M1, rx0 - 0.05, -1.6, rx1 + 0.05, -1.0)
    canvas.box(M2, sx0, -1.6, rx1 + 0.05, -1.0)
    via1(canvas, rx0 - 0.05, -1.6, rx1 + 0.05, -1.0)
    via1(canvas, sx0, -1.6, sx1, -1.0)

    flying_cap(canvas, main, own, "PA" if own == "FA" else "PB")
    return {pwell: pw, nwell: nw}


def flying_cap(canvas, main, own, plate):
    x0, y0, x1, y1 = CAP
    canvas.box(CAPM, *CAP)
    canvas.box(M3, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    canvas.box(M3, -18.0, y1, -16.0, y1 + 1.5)
    canvas.label(M3, plate, -17.0, y1 + 1.0)
    cuts(canvas, VIA3, x0, y0, x1, y1, 0.2, 1.8, 0.5)
    canvas.box(M4, *CAP)
    t0, t1 = MAIN_TRACKS[own]
    canvas.box(M4, STRAP[0], t0, STRAP[1], y0 + 0.5)
    canvas.box(M3, STRAP[0], t0, STRAP[1], t1)
    via2(canvas, STRAP[0], t0, STRAP[1], t1)
    via3(canvas, STRAP[0], t0, STRAP[1], t1)
    main.extend(canvas, own, *STRAP)


def precharge(canvas, main, shift):
    """Both clamp n-wells to VDD while PREB is low, in an n-well on VDD that
    also holds each clamp n-well's tie to the other flying node."""
    half = (2 * L_PRE + 3 * SD) / 2
    device = mos(canvas, "p", -half, Y_CLAMP, W_PRE, 2, L_PRE)

    # third n-well ties, one each side, from the other node to the well
    tie_x0 = -half - GAP - (L_GATE + 2 * SD)
    for side, own, other, well in ((canvas, "FA", "FB", "NWA"), (canvas.mirrored(), "FB", "FA", "NWB")):
        tie = mos(side, "p", tie_x0, Y_CLAMP, W_NTIE3, 1)
        to_track(main, side, tie, "gate", own)
        for (r0, r1, span), net in zip(tie["regions"], (other, well)):
            main.stub(side, net, r0 - 0.05, r1 + 0.05, span[1])
    canvas.box(NWELL, tie_x0 - WELL_ENC, Y_CLAMP - WELL_ENC, -tie_x0 + WELL_ENC, Y_CLAMP + max(W_NTIE3 + WELL_ENC, 3.5))
    ntap = htap(canvas, "n", -half, half, Y_CLAMP + 2.6)
    (a0, a1, a_span), (b0, b1, b_span), (c0, c1, c_span) = device["regions"]
    main.stub(canvas, "NWA", a0 - 0.05, a1 + 0.05, a_span[1])
    main.stub(canvas, "NWB", c0 - 0.05, c1 + 0.05, c_span[1])
    canvas.box(M1, b0, b_span[0], b1, ntap[3])
    gx0, gy0, gx1, gy1 = device["gate"]
    canvas.box(M1, gx0, Y_CLAMP - 1.2, gx1, gy1)
    canvas.label(M1, "PREB", (gx0 + gx1) / 2, Y_CLAMP - 1.0)

    # VDD from the shifter channel on met3
    r0, r1 = RISER["VDD"]
    top = Y_CLAMP + 2.5
    canvas.box(M1, b0, top, r1 + 0.05, top + 0.6)
    canvas.box(M2, r0 - 0.05, top, r1 + 0.05, top + 0.6)
    via1(canvas, r0 - 0.05, top, r1 + 0.05, top + 0.6)
    via2(canvas, r0, top, r1, top + 0.6)
    t0, t1 = SHIFT_TRACKS["VDD"]
    canvas.box(M3, r0, t0, r1, top + 0.6)
    via2(canvas, r0, t0, r1, t1)
    shift.extend(canvas, "VDD", r0, r1)
    canvas.label(M1, "VDD", 0.0, ntap[1] + 0.15)


def shifter(canvas, main, shift):
    """EN level shifter and DIS bias, with the kick capacitor."""
    # p-well at VOUT
    (tap_l, tap_r), dev = row(canvas, shift, "n", X_SHIFT, Y_SHIFT, SHIFT_PWELL_ROW, True)
    first, last = dev["lsna"], dev["hold"]
    canvas.box(HVNTM, first["x0"] - 0.185, Y_SHIFT - 4.0 - 0.185, last["x1"] + 0.185, Y_SHIFT + 0.185)
    pw = (tap_l[0] - TAP_IN, Y_SHIFT - 4.0 - PW_ENC, tap_r[1] + TAP_IN, Y_SHIFT + PW_ENC)
    ring = isolated_pwell(canvas, *pw, metal_sides=("right",))
    far0, far1 = Y_SHIFT - 4.0 - FAR - FAR_W, Y_SHIFT - 4.0 - FAR
    shift.stub(canvas, "VOUT", tap_l[0], tap_l[1], far0)
    shift.stub(canvas, "VOUT", tap_r[0], tap_r[1], tap_r[2])
    for device in dev.values():
        to_far(canvas, device, far0, far1)
    canvas.box(M1, tap_l[0], far0, last["x1"], far1)
    rx0, ry0, rx1, ry1 = ring["right"]
    shift.stub(canvas, "VSS", rx0, rx1, ry1)

    # n-well at VDD
    x = pw[2] + RING_IN + 4.6 + WELL_ENC
    (tap_v, tap_w), dev = row(canvas, shift, "p", x, Y_SHIFT, SHIFT_NWELL_ROW, True)
    right = tap_w[1]
    canvas.box(NWELL, x - WELL_ENC, Y_SHIFT - 2.0 - WELL_ENC, right + WELL_ENC, Y_SHIFT + WELL_ENC)
    vfar0, vfar1 = Y_SHIFT - 2.0 - FAR - FAR_W, Y_SHIFT - 2.0 - FAR
    shift.stub(canvas, "VDD", tap_v[0], tap_v[1], vfar0)
    shift.stub(canvas, "VDD", tap_w[0], tap_w[1], vfar0)
    for device in dev.values():
        to_far(canvas, device, vfar0, vfar1)
    canvas.box(M1, tap_v[0], vfar0, right, vfar1)

    # substrate inverter half, with its own p-tap on VSS
    x = right + WELL_ENC + 1.0
    (tap_s,), dev = row(canvas, shift, "n", x, Y_SHIFT, SUBSTRATE_ROW, True)
    inverter = dev["len"]
    canvas.box(HVNTM, inverter["x0"] - 0.185, Y_SHIFT - 0.5 - 0.185, inverter["x1"] + 0.185, Y_SHIFT + 0.185)
    sfar0, sfar1 = Y_SHIFT - 1.0 - FAR - FAR_W, Y_SHIFT - 1.0 - FAR
    shift.stub(canvas, "VSS", tap_s[0], tap_s[1], sfar0)
    to_far(canvas, inverter, sfar0, sfar1)
    canvas.box(M1, tap_s[0], sfar0, inverter["x1"], sfar1)

    shift.extend(canvas, "EN", -0.2, 0.2)

    # VOUT from the main bus
    shift.stub(canvas, "VOUT", -0.25, 0.25, -W_XFER - FAR)

    # DIS up to the main channel on met3
    r0, r1 = RISER["DIS"]
    bottom = KICK[1] + 0.6
    canvas.box(M3, r0, bottom, r1, MAIN_TRACKS["DIS"][1])
    for tracks, channel in ((SHIFT_TRACKS, shift), (MAIN_TRACKS, main)):
        t0, t1 = tracks["DIS"]
        via2(canvas, r0, t0, r1, t1)
        channel.extend(canvas, "DIS", r0, r1)
    canvas.label(M2, "DIS", (r0 + r1) / 2, sum(MAIN_TRACKS["DIS"]) / 2)

    # kick capacitor, HIB below and DIS on top
    k0, k1, k2, k3 = KICK
    canvas.box(CAPM, *KICK)
    t0, t1 = SHIFT_TRACKS["HIB"]
    canvas.box(M3, k0 - 0.14, t0, k2 + 0.14, k3 + 0.14)
    via2(canvas, k0 - 0.14, t0, k2 + 0.14, t1)
    shift.extend(canvas, "HIB", k0 - 0.14, k2 + 0.14)
    cuts(canvas, VIA3, k0, k1, k2, k3, 0.2, 0.4, 0.2)
    canvas.box(M4, *KICK)
    canvas.box(M4, r0, bottom, k0, bottom + 0.8)
    via3(canvas, r0, bottom, r1, bottom + 0.8)
    return pw


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def well_figures(box):
    x0, y0, x1, y1 = box
    return round((x1 - x0) * (y1 - y0), 2), round(2 * (x1 - x0 + y1 - y0), 2)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pump")
    base = Canvas(layout, cell)
    main_channel = Channel(base, MAIN_TRACKS)
    shift_channel = Channel(base, SHIFT_TRACKS)

    wells = {}
    wells.update(branch(base, main_channel, shift_channel, "FA", "FB", "PWA", "NWA"))
    wells.update(branch(base.mirrored(), main_channel, shift_channel, "FB", "FA", "PWB", "NWB"))
    precharge(base, main_channel, shift_channel)
    shift_well = shifter(base, main_channel, shift_channel)
    spans = main_channel.draw()
    spans.update({"shift " + net: span for net, span in shift_channel.draw().items()})

    # one thick-oxide marker over every device and well
    region = db.Region()
    for layer in (DIFF, TAP, NWELL):
        region.insert(cell.begin_shapes_rec(layout.layer(*layer)))
    hvi = region.bbox().enlarged(1000, 1000)
    cell.shapes(layout.layer(*HVI)).insert(hvi)

    # ports on their tracks
    for key, tracks in (("FA", MAIN_TRACKS), ("FB", MAIN_TRACKS), ("PWA", MAIN_TRACKS),
                        ("PWB", MAIN_TRACKS), ("NWA", MAIN_TRACKS), ("NWB", MAIN_TRACKS),
                        ("shift VSS", SHIFT_TRACKS), ("shift EN", SHIFT_TRACKS)):
        net = key.split()[-1]
        base.label(M2, net, sum(spans[key]) / 2, sum(tracks[net]) / 2)
    base.label(M1, "VOUT", 0.0, -W_XFER - FAR - FAR_W)

    layout.write(path)
    for name in ("PWA", "PWB", "NWA", "NWB"):
        area, perimeter = well_figures(wells[name])
        print(f"{name}  area {area} um2  perimeter {perimeter} um")
    area, perimeter = well_figures(shift_well)
    print(f"shifter p-well (VOUT)  area {area} um2  perimeter {perimeter} um")


if __name__ == "__main__":
    main(sys.argv[1])
