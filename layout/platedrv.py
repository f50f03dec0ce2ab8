# ----------------------------------------------------------------------
# platedrv.py  layout of the plate drivers
# ----------------------------------------------------------------------
import sys

import klayout.db as db

from layers import (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, M1, VIA1, M2, HVI, HVNTM,
                    NSDM, PSDM, NPC, TEXT)

# ----------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------
SD      = 0.35     # contacted source or drain
SD_IN   = 0.30     # uncontacted node between series gates
GAP     = 0.50     # diffusion to diffusion between devices
FINGER  = 2.0      # width of one finger of the wide devices
TRACK   = 0.32     # met2 track width
WIDE    = 0.80     # plate tracks
SPACE   = 0.50     # met2 track spacing, wide to cut coupling
RAIL    = 0.90     # supply rail height
TAP_W   = 0.41
GRID    = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def column(canvas, layer, x0, x1, y0, y1, pitch):
    """Centred column of 0.17 um cuts between y0 and y1."""
    n = int((y1 - y0 - 0.17) / pitch + 1e-6) + 1
    start = y0 + (y1 - y0 - 0.17 - (n - 1) * pitch) / 2
    for j in range(n):
        canvas.box(layer, x0, start + j * pitch, x1, start + j * pitch + 0.17)
    return start, start + (n - 1) * pitch + 0.17


def via_stack(canvas, x0, x1, t0, t1):
    """Via1 cuts where a 0.27 um met1 stub crosses its track."""
    n = int((t1 - t0 - 0.18 - 0.15) / 0.32 + 1e-6) + 1
    start = t0 + (t1 - t0 - 0.15 - (n - 1) * 0.32) / 2
    xc = (x0 + x1) / 2
    for j in range(n):
        canvas.box(VIA1, xc - 0.075, start + j * 0.32, xc + 0.075, start + j * 0.32 + 0.15)


# ----------------------------------------------------------------------
# One 5 V device: diffusion with gates along x
# ----------------------------------------------------------------------
def device(canvas, kind, x, edge, face, w, regions, gates, stubs):
    """Diffusion from x, its channel-side edge at y = edge, growing away from
    the channel (face = +1 upward). regions: (net, way) with way "channel",
    "rail" or None; gates: (net, length). Every contact to the channel is
    listed in stubs as (net, x0, x1, (y0, y1) of its met1)."""
    far = edge + face * w
    y0, y1 = min(edge, far), max(edge, far)
    lengths = [SD if net is not None and way is not None else SD_IN for net, way in regions]
    xs, pos = [], x
    for j, (net, way) in enumerate(regions):
        xs.append(pos)
        pos += lengths[j]
        if j < len(gates):
            pos += gates[j][1]
    canvas.box(DIFF, x, y0, pos, y1)

    # source and drain contacts
    for j, (net, way) in enumerate(regions):
        if way is None:
            continue
        sx = xs[j]
        c0, c1 = column(canvas, LICON, sx + 0.09, sx + 0.26, y0 + 0.08, y1 - 0.08, 0.34)
        canvas.box(LI, sx + 0.09, c0 - 0.08, sx + 0.26, c1 + 0.08)
        m0, m1 = column(canvas, MCON, sx + 0.09, sx + 0.26, c0 - 0.08, c1 + 0.08, 0.36)
        canvas.box(M1, sx + 0.06, m0 - 0.06, sx + 0.29, m1 + 0.06)
        name = net if way == "channel" else "rail " + net
        stubs.append((name, sx + 0.06, sx + 0.29, (m0 - 0.06, m1 + 0.06)))

    # gates, each contacted beyond the channel-side edge
    for j, (net, length) in enumerate(gates):
        gx = xs[j] + lengths[j]
        canvas.box(POLY, gx, edge - face * 0.50, gx + length, far + face * 0.13)
        cx = gx + length / 2
        lc = edge - face * 0.335
        canvas.box(LICON, cx - 0.085, lc - 0.085, cx + 0.085, lc + 0.085)
        canvas.box(LI, cx - 0.115, lc - 0.165, cx + 0.115, lc + 0.165)
        canvas.box(MCON, cx - 0.085, lc - 0.085, cx + 0.085, lc + 0.085)
        stubs.append((net, cx - 0.115, cx + 0.115, (lc - 0.145, lc + 0.145)))
    return x, pos, y0, y1, xs


# ----------------------------------------------------------------------
# Rows of the two branches, B mirrored about the centre
# ----------------------------------------------------------------------
def p_row():
    """PMOS devices, left to right, as (w, regions, gates)."""
    big_a = [("VDD", "rail"), ("PA", "channel")] * 2 + [("VDD", "rail")]
    big_b = [("VDD", "rail"), ("PB", "channel")] * 2 + [("VDD", "rail")]
    return [
        (FINGER, big_a, [("PGA", 0.5)] * 4),
        (0.84, [("VDD", "rail"), ("PGA", "channel"), ("VDD", "rail")], [("PDA", 0.5), ("NB", 0.5)]),
        (0.84, [("VDD", "rail"), ("nap", None), ("NGA", "channel")], [("PDA", 0.5), ("PDA", 0.5)]),
        (1.0, [("VDD", "rail"), ("NA", "channel")], [("PDA", 0.5)]),
        (2.0, [("VDD", "rail"), ("shp", None), ("SH", "channel")], [("NA", 0.5), ("NB", 0.5)]),
        (1.0, [("NB", "channel"), ("VDD", "rail")], [("PDB", 0.5)]),
        (0.84, [("NGB", "channel"), ("nbp", None), ("VDD", "rail")], [("PDB", 0.5), ("PDB", 0.5)]),
        (0.84, [("VDD", "rail"), ("PGB", "channel"), ("VDD", "rail")], [("NA", 0.5), ("PDB", 0.5)]),
        (FINGER, big_b, [("PGB", 0.5)] * 4),
    ]


def n_row():
    big_a = [("VSS", "rail"), ("PA", "channel"), ("VSS", "rail")]
    big_b = [("VSS", "rail"), ("PB", "channel"), ("VSS", "rail")]
    return [
        (FINGER, big_a, [("NGA", 0.5)] * 2),
        (0.42, [("PGA", "channel"), ("gan", None), ("VSS", "rail")], [("PDA", 0.6), ("NB", 0.6)]),
        (0.84, [("VSS", "rail"), ("NGA", "channel")], [("PDA", 0.5)]),
        (0.84, [("VSS", "rail"), ("NA", "channel")], [("PDA", 0.5)]),
        (1.5, [("VSS", "rail"), ("SH", "channel"), ("VSS", "rail")], [("NA", 0.5), ("NB", 0.5)]),
        (FINGER, [("PA", "channel"), ("PB", "channel")] * 2 + [("PA", "channel")], [("SH", 0.5)] * 4),
        (0.84, [("NB", "channel"), ("VSS", "rail")], [("PDB", 0.5)]),
        (0.84, [("NGB", "channel"), ("VSS", "rail")], [("PDB", 0.5)]),
        (0.42, [("VSS", "rail"), ("gbn", None), ("PGB", "channel")], [("NA", 0.6), ("PDB", 0.6)]),
        (FINGER, big_b, [("NGB", 0.5)] * 2),
    ]


LINK = 0.27       # met1 link between a net's two tracks
LINK_SPACE = 0.14


def place_link(net, up, down, reach, blocks, lo, hi):
    """x of the met1 link that joins the net's two tracks: the free column
    that keeps the two tracks shortest. A link may lie exactly on a stub of
    its own net, since their vias then coincide."""
    y0, y1 = down[net][0], up[net][1]
    best = None

    x = lo
    while x <= hi:
        clear = all(x + LINK + LINK_SPACE <= b[1] or x - LINK_SPACE >= b[3]
                    or y1 + LINK_SPACE <= b[2] or y0 - LINK_SPACE >= b[4]
                    or (b[0] == net and x == snap(b[1]))
                    for b in blocks)
        if clear:
            cost = 0.0
            for key in ((net, False), (net, True)):
                a, b = reach.get(key, [x, x + LINK])
                cost += max(b, x + LINK) - min(a, x)
            if best is None or cost < best[0]:
                best = (cost, x)
        x = snap(x + 0.05)
    return best[1]


TRACKS = [("PA", WIDE), ("NGA", TRACK), ("PGA", TRACK), ("NB", TRACK), ("PDA", TRACK), ("SH", TRACK),
          ("PDB", TRACK), ("NA", TRACK), ("PGB", TRACK), ("NGB", TRACK), ("PB", WIDE)]


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("platedrv")
    canvas = Canvas(layout, cell)

    # channel: a track for each net on the PMOS side, then one on the NMOS
    # side, so the stubs from the two rows never share a height
    up, down, y = {}, {}, -0.75
    for tracks in (up, down):
        for net, width in TRACKS:
            tracks[net] = (y - width, y)
            y -= width + SPACE
    p_edge, n_edge = 0.0, y - 0.45

    # rows
    stubs_p, stubs_n, spans = [], [], []
    x = 0.0
    for w, regions, gates in p_row():
        x0, x1, y0, y1, _ = device(canvas, "p", x, p_edge, 1, w, regions, gates, stubs_p)
        spans.append(("p", x0, x1, y0, y1))
        x = x1 + GAP
    p_right = x - GAP
    x = 0.0
    for w, regions, gates in n_row():
        x0, x1, y0, y1, _ = device(canvas, "n", x, n_edge, -1, w, regions, gates, stubs_n)
        spans.append(("n", x0, x1, y0, y1))
        x = x1 + GAP
    n_right = x - GAP

    vdd_tap = p_edge + FINGER + 0.6
    vss_tap = n_edge - FINGER - 1.2 - TAP_W
    vdd_rail = (vdd_tap + TAP_W / 2 - RAIL / 2, vdd_tap + TAP_W / 2 + RAIL / 2)
    vss_rail = (vss_tap + TAP_W / 2 - RAIL / 2, vss_tap + TAP_W / 2 + RAIL / 2)

    # stubs to the rails and to the channel tracks
    reach, blocks = {}, []
    for stubs, tracks, toward_up in ((stubs_p, up, False), (stubs_n, down, True)):
        for net, x0, x1, (m0, m1) in stubs:
            if net.startswith("rail "):
                if net == "rail VDD":
                    canvas.box(M1, x0, m0, x1, vdd_rail[0] + 0.1)
                else:
                    canvas.box(M1, x0, vss_rail[1] - 0.1, x1, m1)
                continue
            t0, t1 = tracks[net]
            if toward_up:
                canvas.box(M1, x0, m0, x1, t1)
                blocks.append((net, x0, m0, x1, t1))
            else:
                canvas.box(M1, x0, t0, x1, m1)
                blocks.append((net, x0, t0, x1, m1))
            xc = (x0 + x1) / 2
            canvas.box(M1, xc - 0.135, t0, xc + 0.135, t1)
            blocks.append((net, xc - 0.135, t0, xc + 0.135, t1))
            via_stack(canvas, xc - 0.135, xc + 0.135, t0, t1)
            key = (net, toward_up)
            span = reach.setdefault(key, [xc - 0.135, xc + 0.135])
            span[0], span[1] = min(span[0], xc - 0.135), max(span[1], xc + 0.135)

    # each net's two tracks joined by a met1 link in a free column
    links = {}
    for net, width in TRACKS:
        xl = place_link(net, up, down, reach, blocks, -8.0, max(p_right, n_right) + 8.0)
        links[net] = xl
        canvas.box(M1, xl, down[net][0], xl + LINK, up[net][1])
        blocks.append((net, xl, down[net][0], xl + LINK, up[net][1]))
        for toward_up, (t0, t1) in ((False, up[net]), (True, down[net])):
            lo, hi = reach.get((net, toward_up), [xl, xl + LINK])
            canvas.box(M2, min(lo, xl) - 0.1, t0, max(hi, xl + LINK) + 0.1, t1)
            via_stack(canvas, xl, xl + LINK, t0, t1)

    left = min(-0.6, min(links.values()) - 0.6)
    right = max(p_right, n_right, max(links.values()) + LINK) + 0.6

    # supply rails over their taps
    for kind, ty in (("n", vdd_tap), ("p", vss_tap)):
        canvas.box(TAP, left + 0.5, ty, right - 0.5, ty + TAP_W)
        canvas.box(NSDM if kind == "n" else PSDM, left + 0.375, ty - 0.125, right - 0.375, ty + TAP_W + 0.125)
        canvas.box(LI, left + 0.62, ty + 0.12, right - 0.62, ty + 0.29)
        for pitch, layer in ((0.34, LICON), (0.36, MCON)):
            n = int((right - left - 1.4 - 0.17) / pitch) + 1
            for i in range(n):
                cx = left + 0.7 + i * pitch
                canvas.box(layer, cx, ty + 0.12, cx + 0.17, ty + 0.29)
    canvas.box(M1, left, vdd_rail[0], right, vdd_rail[1])
    canvas.box(M1, left, vss_rail[0], right, vss_rail[1])

    # wells and implants, one implant box over each row
    for kind, layer in (("p", PSDM), ("n", NSDM)):
        row = [s for s in spans if s[0] == kind]
        canvas.box(layer, min(s[1] for s in row) - 0.125, min(s[3] for s in row) - 0.125,
                   max(s[2] for s in row) + 0.125, max(s[4] for s in row) + 0.125)
    canvas.box(NWELL, left, p_edge - 0.9, right, vdd_tap + TAP_W + 0.5)
    n_spans = [s for s in spans if s[0] == "n"]
    canvas.box(HVNTM, min(s[1] for s in n_spans) - 0.185, min(s[3] for s in n_spans) - 0.185,
               max(s[2] for s in n_spans) + 0.185, n_edge + 0.185)
    canvas.box(NPC, -0.1, p_edge - 0.52, p_right + 0.1, p_edge - 0.15)
    canvas.box(NPC, -0.1, n_edge + 0.15, n_right + 0.1, n_edge + 0.52)
    region = db.Region()
    for layer in (DIFF, TAP, NWELL):
        region.insert(cell.begin_shapes_rec(layout.layer(*layer)))
    cell.shapes(layout.layer(*HVI)).insert(region.bbox().enlarged(1000, 1000))

    # ports
    for net in ("PDA", "PDB", "PA", "PB"):
        canvas.label(M2, net, links[net] + LINK / 2, sum(up[net]) / 2)
    canvas.label(M1, "VDD", left + 0.5, sum(vdd_rail) / 2)
    canvas.label(M1, "VSS", left + 0.5, sum(vss_rail) / 2)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
