# ----------------------------------------------------------------------------
# devices.py   SKY130 devices and wiring drawn from layers with klayout.db
# ----------------------------------------------------------------------------
#
# Every element (transistor, tap, MIM unit) is drawn in its own coordinates
# with its terminals brought out as metal3 pins at its top edge, y = height.
# A row places elements left to right with their tops on one line; a channel
# between a lower and an upper (mirrored) row joins the pins, one metal2
# track a net. Lower-row pins drop to metal1 at the row edge, upper-row pins
# stay on metal3, so the two sides never cross.
#
# Rule values are the kit's (KLayout sky130A_mr.drc, Magic sky130A.tech),
# with margin where the decks pass a value that the rule manual does not.

import klayout.db as db

# == Layers (GDS layer, datatype) ============================================
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# == Geometry ================================================================
GRID    = 0.005
CT      = 0.17    # licon and mcon side
SD_END  = 0.34    # end source/drain: 0.07 diffusion, licon, 0.10 to the gate
SD_MID  = 0.37    # inner source/drain: 0.10, licon, 0.10
ENDCAP  = 0.13    # poly past diffusion (Magic poly.8)
BAR_GAP = 0.35    # diffusion edge to the gate bar, 0.22 poly space past a finger end
BAR_W   = 0.33    # gate bar, tall enough for its licon with 0.08 around
STRAP_W = 0.40    # metal2 straps and tracks
STRAP_P = 0.70    # strap pitch
PIN_W   = 0.50    # metal3 pins, as wide as their via2 pads (no notches)
PIN_P   = 0.85    # smallest pin pitch
M1_W    = 0.26    # metal1 on a source/drain column
GAP     = 1.00    # between element boxes in a row
TRACK_P = 0.80    # channel track pitch, 0.4 um between tracks


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    li = cell.layout().layer(*L[layer])
    cell.shapes(li).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                   snap(max(x0, x1)), snap(max(y0, y1))))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, x, y, text):
    li = cell.layout().layer(*LABEL[layer])
    cell.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# == Via stacks ==============================================================
# Pads give each cut its enclosure on all four sides (via1 0.085, via2 0.10,
# via3 0.10) and metal3/metal4 islands their minimum area.

def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    square(cell, "m1", x, y, 0.32)
    square(cell, "m2", x, y, 0.40)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.20)
    square(cell, "m2", x, y, 0.40)
    square(cell, "m3", x, y, 0.50)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.20)
    square(cell, "m3", x, y, 0.50)
    square(cell, "m4", x, y, 0.50)


def contact_column(cell, x, y0, y1):
    """licon, li, mcon and metal1 over a diffusion or tap column y0..y1."""
    n = max(1, int((y1 - y0 - 0.12 - CT) / 0.34) + 1)
    span = (n - 1) * 0.34 + CT
    yc0 = (y0 + y1) / 2 - span / 2
    for i in range(n):
        square(cell, "licon", x, yc0 + CT / 2 + i * 0.34, CT)
    ly0, ly1 = yc0 - 0.08, yc0 + span + 0.08
    if ly1 - ly0 < 0.36:
        mid = (ly0 + ly1) / 2
        ly0, ly1 = mid - 0.18, mid + 0.18
    box(cell, "li", x - CT / 2, ly0, x + CT / 2, ly1)
    m = max(1, int((ly1 - ly0 - CT) / 0.36) + 1)
    mspan = (m - 1) * 0.36 + CT
    my0 = (ly0 + ly1) / 2 - mspan / 2
    for i in range(m):
        square(cell, "mcon", x, my0 + CT / 2 + i * 0.36, CT)
    return my0 - 0.06, my0 + mspan + 0.06   # metal1 extent over the mcons


def gate_contact(cell, x, y):
    """poly pad, licon, li, mcon and metal1 at (x, y)."""
    square(cell, "poly", x, y, 0.33)
    square(cell, "licon", x, y, CT)
    square(cell, "npc", x, y, 0.37)
    square(cell, "li", x, y, 0.33)
    square(cell, "mcon", x, y, CT)
    box(cell, "m1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


# == Elements ================================================================

class Element:
    """A drawn element: its cell, height (top edge, where pins end), its
    pins [(x, net)], its kind, the box of its diffusion (for implants and
    wells; None for a MIM) and whether it is a low-Vt device."""

    def __init__(self, cell, height, pins, kind, core, lvt=False):
        self.cell, self.height, self.pins = cell, height, pins
        self.kind, self.core, self.lvt = kind, core, lvt

    def bbox(self):
        return self.cell.dbbox()


def mos(layout, name, kind, w, l, sd, gates, lvt=False, dummies=False):
    """A transistor of len(gates) fingers, each w wide and l long.

    sd lists the net of each source/drain column (len(gates) + 1), gates the
    net of each finger. Fingers of the first gate net join on a poly bar
    above the diffusion, those of a second gate net on a bar below it, led
    up the left side. Each source/drain net gets a metal2 strap, and every
    net leaves as a metal3 pin at the top. dummies adds a poly stripe beyond
    each end of the diffusion, so the outer fingers see the same poly.
    """
    cell = layout.create_cell(name)
    nf = len(gates)
    assert len(sd) == nf + 1
    gnets = list(dict.fromkeys(gates))
    assert len(gnets) <= 2
    # finger x positions
    xs, x = [], 0.0
    cols = []
    for i in range(nf + 1):
        width = SD_END if i in (0, nf) else SD_MID
        lic = x + (0.07 + CT / 2 if i == 0 else 0.10 + CT / 2)
        cols.append(lic)
        x += width
        if i < nf:
            xs.append(x)
            x += l
    xtot = x
    box(cell, "diff", 0, 0, xtot, w)
    # gates
    ybar = w + BAR_GAP
    ybot = -ENDCAP - BAR_GAP - BAR_W
    for gx, gn in zip(xs, gates):
        if gn == gnets[0]:
            box(cell, "poly", gx, -ENDCAP, gx + l, ybar + BAR_W)
        else:
            box(cell, "poly", gx, ybot, gx + l, w + ENDCAP)
    gx_top = -0.50
    box(cell, "poly", gx_top, ybar, xs[-1] + l if gnets[0] in gates else gx_top, ybar + BAR_W)
    pad_y = ybar + BAR_W / 2
    gate_contact(cell, gx_top, pad_y)
    pin_x = {gnets[0]: gx_top}
    riser = {gnets[0]: (gx_top, pad_y)}
    if len(gnets) == 2:
        gx_bot = -1.30
        first = min(gx for gx, gn in zip(xs, gates) if gn == gnets[1])
        last = max(gx for gx, gn in zip(xs, gates) if gn == gnets[1])
        box(cell, "poly", gx_bot, ybot, last + l, ybot + BAR_W)
        gate_contact(cell, gx_bot, ybot + BAR_W / 2)
        box(cell, "m1", gx_bot - 0.145, ybot + BAR_W / 2, gx_bot + 0.145, pad_y)
        pin_x[gnets[1]] = gx_bot
        riser[gnets[1]] = (gx_bot, pad_y)
    if dummies:
        for dx in (-0.30 - l, xtot + 0.30):
            box(cell, "poly", dx, 0.0, dx + l, w)
    # source/drain straps, one per net, in order of first appearance
    nets = list(dict.fromkeys(sd))
    ystrap = {n: ybar + BAR_W + 0.55 + k * STRAP_P for k, n in enumerate(nets)}
    for cx, n in zip(cols, sd):
        my0, my1 = contact_column(cell, cx, 0, w)
        box(cell, "m1", cx - M1_W / 2, my0, cx + M1_W / 2, ystrap[n])
        via1(cell, cx, ystrap[n])
    # pins: gate nets at the left, then each strap net in its own slot
    xslot = max(pin_x.values()) + PIN_P
    for n in nets:
        if n in pin_x:
            continue
        pin_x[n] = xslot
        xslot += PIN_P
    top = ybar + BAR_W + 0.55 + (len(nets) - 1) * STRAP_P + 0.60
    for n in nets:
        xn = pin_x[n]
        xa = min(xn, min(cx for cx, m in zip(cols, sd) if m == n)) - STRAP_W / 2
        xb = max(xn, max(cx for cx, m in zip(cols, sd) if m == n)) + STRAP_W / 2
        box(cell, "m2", xa, ystrap[n] - STRAP_W / 2, xb, ystrap[n] + STRAP_W / 2)
        via2(cell, xn, ystrap[n])
        box(cell, "m3", xn - PIN_W / 2, ystrap[n], xn + PIN_W / 2, top)
    for gn, (rx, ry) in riser.items():
        via1(cell, rx, ry)
        via2(cell, rx, ry)
        box(cell, "m3", rx - PIN_W / 2, ry, rx + PIN_W / 2, top)
    pins = [(pin_x[n], n) for n in list(pin_x)]
    core = (0, 0, xtot, w)
    return Element(cell, top, pins, kind, core, lvt=lvt)


def tap(layout, name, kind, net, h=0.8):
    """A substrate tap (kind 'p') or n-well tap ('n'), h tall, pin at the top."""
    cell = layout.create_cell(name)
    wt = 0.41
    box(cell, "tap", 0, 0, wt, h)
    my0, my1 = contact_column(cell, wt / 2, 0, h)
    top = h + 2.0
    box(cell, "m1", wt / 2 - 0.145, my0, wt / 2 + 0.145, h + 0.6)
    via1(cell, wt / 2, h + 0.6)
    via2(cell, wt / 2, h + 0.6)
    box(cell, "m3", wt / 2 - PIN_W / 2, h + 0.6, wt / 2 + PIN_W / 2, top)
    return Element(cell, top, [(wt / 2, net)], "ptap" if kind == "p" else "ntap", (0, 0, wt, h))


def via3_grid(cell, x, y, w, l):
    """via3 on a 0.8 um grid over the capm box (x, y, w, l), each cut 0.7 um
    inside its edges (the enclosure that passed both decks)."""
    nx = max(1, int((w - 1.4 - 0.2) / 0.8) + 1)
    ny = max(1, int((l - 1.4 - 0.2) / 0.8) + 1)
    for i in range(nx):
        for j in range(ny):
            square(cell, "via3", x + w / 2 - (nx - 1) * 0.4 + i * 0.8,
                   y + l / 2 - (ny - 1) * 0.4 + j * 0.8, 0.2)


def mim(layout, name, top_net, bot_net, w, l):
    """A cap_mim_m3_1 of w x l um: capm on a metal3 bottom plate, top plate
    through via3 to metal4. The bottom plate leaves by a metal3 tail at the
    left, the top plate by metal4 to a metal3 island 1.5 um past the plate
    (Magic capm.11 1.34, KLayout capm.2b 1.2) at the right."""
    cell = layout.create_cell(name)
    box(cell, "capm", 0, 0, w, l)
    box(cell, "m3", -0.2, -0.2, w + 0.2, l + 0.2)
    via3_grid(cell, 0.0, 0.0, w, l)
    box(cell, "m4", 0.0, 0.0, w, l)
    yi = l + 0.2 + 1.5 + 0.25
    xi = w - 0.4
    box(cell, "m4", xi - 0.3, l - 0.5, xi + 0.3, yi + 0.3)
    via3(cell, xi, yi)
    top = yi + 1.0
    box(cell, "m3", xi - PIN_W / 2, yi, xi + PIN_W / 2, top)
    box(cell, "m3", -0.2, l, 0.2, top)
    return Element(cell, top, [(xi, top_net), (0.0, bot_net)], "mim", None)


# == Rows and channel ========================================================

TAP_REACH = 11.0  # a diffusion edge within this of a tap (Magic LU.2, LU.3: 15 um)
SEG_GAP   = 2.50  # between segments: n-well spacing 1.27 plus 0.4 enclosure each side
MIM_GAP   = 1.60  # beside a MIM: unrelated metal3 1.34 from capm (Magic capm.11)


class Segment:
    """Elements placed side by side: kind 'p' for NMOS on the substrate
    (taps to net), 'n' for PMOS in an n-well on net, 'm' for MIMs and other
    elements with no diffusion. Taps are put in wherever a diffusion would
    lie out of reach."""

    def __init__(self, kind, net, elements):
        self.kind, self.net, self.elements = kind, net, elements


class Column:
    """Segments of the lower and the upper row that start at one x, so that
    the devices of one circuit sit across the channel from each other."""

    def __init__(self, lower=(), upper=()):
        self.lower, self.upper = list(lower), list(upper)


_taps = {}


def _tap(layout, kind, net, h):
    """A tap as deep as the diffusions beside it (h), so that no corner of
    theirs lies out of reach."""
    h = max(0.8, round(h, 1))
    key = (id(layout), kind, net, h)
    if key not in _taps:
        _taps[key] = tap(layout, "tap_%s_%s_%d" % (kind, net, round(h * 10)), kind, net, h)
    return _taps[key]


class RowBuilder:
    """One row of a cell: places segments and, at the end, the implants
    (meeting halfway between neighbours), lvt marks and n-wells."""

    def __init__(self, top, yedge, upper):
        self.top, self.yedge, self.upper = top, yedge, upper
        self.pins, self.placed, self.wells = [], [], []
        self.x = 0.0
        self.nseg = 0

    def segment(self, seg, x):
        layout = self.top.layout()
        x = max(x, self.x + (SEG_GAP if self.placed else 0.0))
        first = len(self.placed)
        last_tap = None
        depth = max([e.height for e in seg.elements if e.core] or [0.0]) - 2.0
        for e in seg.elements:
            bb = e.bbox()
            if seg.kind in ("p", "n") and (last_tap is None or x + bb.width() - last_tap > TAP_REACH):
                x = self._put(_tap(layout, seg.kind, seg.net, depth), x)
                last_tap = x - GAP
            if e.kind == "mim" and self.placed and self.placed[-1][0].kind != "mim":
                x += MIM_GAP - GAP
            x = self._put(e, x)
            if e.kind == "mim":
                x += MIM_GAP - GAP
        if seg.kind == "n":
            self.wells.append((first, len(self.placed) - 1))
        self.nseg += 1
        self.x = x - GAP
        return self.x

    def _put(self, e, x):
        bb = e.bbox()
        dx = x - bb.left
        if self.upper:
            t = db.DCplxTrans(1, 0, True, dx, self.yedge + e.height)
        else:
            t = db.DCplxTrans(1, 0, False, dx, self.yedge - e.height)
        self.top.insert(db.DCellInstArray(e.cell.cell_index(), t))
        for px, n in e.pins:
            self.pins.append((px + dx, n))
        self.placed.append((e, t, x, x + bb.width(), self.nseg))
        return x + bb.width() + GAP

    def finish(self):
        placed = self.placed
        for k, (e, t, xa, xb, s) in enumerate(placed):
            if e.core is None:
                continue
            c = t * db.DBox(*e.core)
            prev = placed[k - 1] if k else None
            nxt = placed[k + 1] if k + 1 < len(placed) else None
            left = (prev[3] + xa) / 2 if prev and prev[0].core and prev[4] == s else xa - GAP / 2
            right = (xb + nxt[2]) / 2 if nxt and nxt[0].core and nxt[4] == s else xb + GAP / 2
            left = min(left, c.left - 0.125)
            right = max(right, c.right + 0.125)
            imp = "nsdm" if e.kind in ("nmos", "ntap") else "psdm"
            box(self.top, imp, left, c.bottom - 0.125, right, c.top + 0.125)
            if e.lvt:
                box(self.top, "lvtn", c.left - 0.18, c.bottom - 0.18, c.right + 0.18, c.top + 0.18)
        for a, b in self.wells:
            cs = [placed[k][1] * db.DBox(*placed[k][0].core) for k in range(a, b + 1)]
            bb = cs[0]
            for c in cs[1:]:
                bb = bb + c
            box(self.top, "nwell", bb.left - 0.4, bb.bottom - 0.4, bb.right + 0.4, bb.top + 0.4)


def nets_of(columns):
    nets = []
    for col in columns:
        for seg in col.lower + col.upper:
            for n in ([seg.net] if seg.net else []) + [n for e in seg.elements for _, n in e.pins]:
                if n not in nets:
                    nets.append(n)
    return nets


def place_columns(top, columns, order, ports):
    """Place the columns left to right about one channel: lower row tops at
    y = 0, tracks above in the given order (nets not named go where "*"
    stands, or last), upper row beyond them."""
    rest = [n for n in nets_of(columns) + list(ports) if n not in order]
    rest = list(dict.fromkeys(rest))
    if "*" in order:
        k = order.index("*")
        nets = list(order[:k]) + rest + list(order[k + 1:])
    else:
        nets = list(order) + rest
    yhigh = 1.0 + (len(nets) - 1) * TRACK_P + 1.0
    low, up = RowBuilder(top, 0.0, False), RowBuilder(top, yhigh, True)
    x = 0.0
    for col in columns:
        start = x
        for seg in col.lower:
            low.segment(seg, start)
            start = low.x
        start_u = x
        for seg in col.upper:
            up.segment(seg, start_u)
            start_u = up.x
        x = max(low.x, up.x) + SEG_GAP
    low.finish()
    up.finish()
    y = channel(top, low.pins, up.pins, nets, 0.0, ports)
    assert abs(y - yhigh) < 1e-6
    return top


def channel(top, lower_pins, upper_pins, order, ylow, ports):
    """Join pins on metal2 tracks, one a net, in the given order from the
    lower row up. Lower pins drop from metal3 to metal1 at ylow; upper pins
    stay on metal3. Returns the y of the upper row's edge."""
    nets = list(order)
    for _, n in lower_pins + upper_pins:
        if n not in nets:
            nets.append(n)
    ytrack = {n: ylow + 1.0 + k * TRACK_P for k, n in enumerate(nets)}
    yhigh = ylow + 1.0 + (len(nets) - 1) * TRACK_P + 1.0
    span = {}
    for x, n in lower_pins + upper_pins:
        a, b = span.get(n, (x, x))
        span[n] = (min(a, x), max(b, x))
    for x, n in lower_pins:
        via2(top, x, ylow)
        via1(top, x, ylow)
        box(top, "m1", x - 0.16, ylow, x + 0.16, ytrack[n])
        via1(top, x, ytrack[n])
    for x, n in upper_pins:
        box(top, "m3", x - PIN_W / 2, ytrack[n], x + PIN_W / 2, yhigh)
        via2(top, x, ytrack[n])
    for n, (a, b) in span.items():
        box(top, "m2", a - 0.2, ytrack[n] - STRAP_W / 2, b + 0.2, ytrack[n] + STRAP_W / 2)
        if n in ports:
            label(top, "m2", (a + b) / 2, ytrack[n], n)
    # a port that no device uses (the schematic has such ports) gets a
    # labelled stub on its own track
    for n in ports:
        if n not in span:
            assert n in ytrack, "port %s has no track" % n
            box(top, "m2", -2.0, ytrack[n] - STRAP_W / 2, -1.0, ytrack[n] + STRAP_W / 2)
            label(top, "m2", -1.5, ytrack[n], n)
    return yhigh
