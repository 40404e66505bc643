# ============================================================================
# draw.py  --  SKY130 devices, rows and channels drawn from shapes
# ============================================================================
"""The drawing functions that every layout script of layout/ uses.

A block is rows of devices stacked bottom to top. In each MOS row the source
and drain columns run down on met1 to the channel below and the gates run up
to the channel above. Each channel holds one met2 track per net, in an order
that the block's script writes out. Nets in more than one channel need a met3
strap, which the script places. Coordinates are integers in nm on the 5 nm
grid. The kit's PCell library is missing here, so every device is drawn from
shapes.
"""
import contextlib

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (sky130: GDS layer, datatype)
# ----------------------------------------------------------------------------
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "met1_lbl": (68, 5), "met2_lbl": (69, 5), "met3_lbl": (70, 5), "met4_lbl": (71, 5),
}

# ----------------------------------------------------------------------------
# Rule-derived dimensions (nm)
# ----------------------------------------------------------------------------
SD = 360          # source/drain contact strip between gates (licon 170 + 2 x 95 to the gates)
CUT = 170         # licon and mcon size
LIC_PITCH = 340   # licon 170 + space 170
MCON_PITCH = 360  # mcon 170 + space 190
DEV_GAP = 700     # diffusion to diffusion between devices in a row
BAR_GAP = 250     # diffusion top to the gate bar
BAR_H = 450       # gate bar height (licon 170 + 2 x 140)
TAP_GAP = 400     # diffusion bottom to tap top
TAP_H = 410       # tap height (licon 170 + 2 x 120)
ROW_END = 1200    # tap strip beyond the outermost diffusion
M1W = 230         # met1 column width (mcon 170 + 2 x 30)
PAD = 320         # met1 pad around a via (150 + 2 x 85)
TRACK_W = 300
SUPPLY_W = 600
TRACK_SPACE = 220
STRAP_W = 400
STRAP_SPACE = 400
RES_GAP = 500     # between segments of a serpentine (poly resistor to poly 0.48)
RES_HEAD = 770    # poly below the resistor marker that holds the contacts
RES_SEG = 80000   # target segment length


def snap(v):
    return int(round(v / 5.0)) * 5


class Drawing:
    def __init__(self, name="scratch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.idx = {k: self.layout.layer(*v) for k, v in LAY.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        assert x2 > x1 and y2 > y1, (layer, x1, y1, x2, y2)
        self.cell.shapes(self.idx[layer]).insert(db.Box(x1, y1, x2, y2))

    def cut(self, layer, cx, cy, size):
        h = size // 2
        self.box(layer, cx - h, cy - h, cx + h, cy + h)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.idx[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


# The drawing that every device draws into; start() begins a block's
D = Drawing()


def start(name):
    """A new drawing for the cell `name`, the one that devices draw into from now on."""
    global D
    D = Drawing(name)
    return D


@contextlib.contextmanager
def scratch():
    """Devices drawn inside go to a throw-away drawing (to measure rows first)."""
    global D
    keep, D = D, Drawing()
    try:
        yield D
    finally:
        D = keep


# ----------------------------------------------------------------------------
# Terminals: a column of met1 that must reach a track of `net` in a channel
# ----------------------------------------------------------------------------
class Stub:
    def __init__(self, net, x, y, width=M1W):
        self.net, self.x, self.y, self.width = net, x, y, width


# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
class Mos:
    """nf fingers of width wf and length l; columns alternate s, d, s, ... from the left.

    dummy: gate, source and drain all on `s` (tied by li at one end); the device drops in LVS.
    """

    def __init__(self, name, kind, d, g, s, wf, l, nf, dummy=None):
        self.name, self.kind, self.d, self.g, self.s = name, kind, d, g, s
        self.wf, self.l, self.nf, self.dummy = snap(wf), snap(l), nf, dummy
        self.width = nf * (self.l + SD) + SD

    def draw(self, x0, y0, row):
        wf, l, nf = self.wf, self.l, self.nf
        top = y0 + wf
        D.box("diff", x0, y0, x0 + self.width, top)
        cols = [x0 + SD // 2 + k * (l + SD) for k in range(nf + 1)]
        gates = [x0 + SD + k * (l + SD) for k in range(nf)]
        # contacts in each source/drain column
        n = max(1, (wf - 120 - CUT) // LIC_PITCH + 1)
        span = CUT + (n - 1) * LIC_PITCH
        ly0 = y0 + snap((wf - span) / 2)
        li0, li1 = ly0 - 80, ly0 + span + 80
        nm = max(1, (li1 - li0 - CUT) // MCON_PITCH + 1)
        mspan = CUT + (nm - 1) * MCON_PITCH
        my0 = li0 + snap((li1 - li0 - mspan) / 2)
        for k, cx in enumerate(cols):
            for i in range(n):
                D.box("licon", cx - 85, ly0 + i * LIC_PITCH, cx + 85, ly0 + i * LIC_PITCH + CUT)
            D.box("li", cx - 85, li0, cx + 85, li1)
            for i in range(nm):
                D.box("mcon", cx - 85, my0 + i * MCON_PITCH, cx + 85, my0 + i * MCON_PITCH + CUT)
            net = self.s if k % 2 == 0 else self.d
            if self.dummy:
                net = self.s
            # met1 column from above the top mcon down to the channel
            row.down.append(Stub(net, cx, my0 + mspan + 60))
        # gates and the bar that joins them
        yb0 = top + BAR_GAP
        for gx in gates:
            D.box("poly", gx, y0 - 130, gx + l, yb0)
        if self.dummy == "left":
            gc = cols[0]
        elif self.dummy == "right":
            gc = cols[-1]
        else:
            gc = (gates[0] + gates[-1] + l) // 2
        bx0 = min(gates[0], gc - 225)
        bx1 = max(gates[-1] + l, gc + 225)
        D.box("poly", bx0, yb0, bx1, yb0 + BAR_H)
        cy = yb0 + BAR_H // 2
        D.cut("licon", gc, cy, CUT)
        D.box("npc", bx0 - 100, cy - 185, bx1 + 100, cy + 185)
        D.box("li", gc - 165, cy - 165, gc + 165, cy + 165)
        if self.dummy:
            # gate tied by li to the outer source/drain column
            D.box("li", gc - 85, li1 - 10, gc + 85, cy)
        else:
            D.cut("mcon", gc, cy, CUT)
            row.up.append(Stub(self.g, gc, cy - 85 - 60))
        return top, yb0 + BAR_H


class Res:
    """res_generic_po of width w and length l as one straight segment or a serpentine of an
    even number of marked straight segments.

    The segments are joined by unmarked poly turns, so Magic sees a string of straight
    resistors (merged in series by LVS); both heads sit at the bottom of the row. Each turn
    adds about 1.1 to 1.6 squares of unmarked poly, and each head 0.5 um of poly between its
    contacts and the marker.
    """

    def __init__(self, name, a, b, w, l, nseg=None):
        self.name, self.a, self.b, self.w, self.l = name, a, b, snap(w), snap(l)
        if nseg is None:
            nseg = max(2, 2 * round(self.l / RES_SEG / 2))
        assert nseg == 1 or nseg % 2 == 0
        self.n = nseg
        seg = -(-self.l // nseg)              # ceil, nm
        seg = -(-seg // 5) * 5                # on grid
        self.seg = seg
        self.last = self.l - (nseg - 1) * seg
        assert 0 < self.last <= seg
        self.bar = max(2 * self.w, 800)       # turn height: about one square per turn
        self.width = nseg * self.w + (nseg - 1) * RES_GAP

    def draw(self, x0, y0, row):
        w, n, seg, bar = self.w, self.n, self.seg, self.bar
        yb = y0 + RES_HEAD
        xs = [x0 + k * (w + RES_GAP) for k in range(n)]
        for k, x in enumerate(xs):
            length = seg if k < n - 1 else self.last
            D.box("poly", x, yb, x + w, yb + seg)
            D.box("polyres", x, yb + seg - length, x + w, yb + seg)
        # turns: top joins (0,1), (2,3), ...; bottom joins (1,2), (3,4), ...
        for k in range(n - 1):
            if k % 2 == 0:
                D.box("poly", xs[k], yb + seg, xs[k + 1] + w, yb + seg + bar)
            else:
                D.box("poly", xs[k], yb - bar, xs[k + 1] + w, yb)
        # heads with contacts: both at the bottom, or for a single straight segment one at
        # each end (the top one goes up to the channel above the row)
        nc = max(1, (w - 160 - CUT) // LIC_PITCH + 1)
        cspan = CUT + (nc - 1) * LIC_PITCH
        yt = yb + seg + RES_HEAD
        heads = [(xs[0], self.a, y0, False), (xs[-1], self.b, y0, False)]
        if n == 1:
            heads[1] = (xs[0], self.b, yt - 370, True)
            D.box("poly", xs[0], yb + seg, xs[0] + w, yt)
        for x, net, hy, up in heads:
            D.box("poly", x, y0, x + w, yb) if not up else None
            cx0 = x + snap((w - cspan) / 2)
            for i in range(nc):
                D.box("licon", cx0 + i * LIC_PITCH, hy + 100, cx0 + i * LIC_PITCH + CUT, hy + 270)
            D.box("li", cx0 - 80, hy + 100, cx0 + cspan + 80, hy + 270)
            D.box("npc", min(cx0 - 180, x - 100), hy - 100, max(cx0 + cspan + 180, x + w + 100), hy + 470)
            cx = x + w // 2
            D.box("mcon", cx - 85, hy + 100, cx + 85, hy + 270)
            if up:
                row.up.append(Stub(net, cx, hy + 100 - 60))
            else:
                row.down.append(Stub(net, cx, hy + 330))
        return yt if n == 1 else yb + seg + bar


class Gap:
    def __init__(self, width):
        self.width = width


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
class Row:
    """Devices side by side. axis: index of the item whose centre, or ('gap', i) the gap after
    item i whose middle, lies on the signal axis X0."""

    def __init__(self, name, kind, items, axis, tap_net=None):
        self.name, self.kind, self.items, self.axis, self.tap_net = name, kind, items, axis, tap_net
        self.down, self.up = [], []

    def xs(self, x_axis):
        pos, x = [], 0
        for i, it in enumerate(self.items):
            if i:
                x += DEV_GAP if not isinstance(it, Gap) and not isinstance(self.items[i - 1], Gap) else 0
            pos.append(x)
            x += it.width
        if isinstance(self.axis, tuple):
            i = self.axis[1]
            centre = (pos[i] + self.items[i].width + pos[i + 1]) // 2
        else:
            centre = pos[self.axis] + self.items[self.axis].width // 2
        shift = snap(x_axis - centre)
        return [p + shift for p in pos]

    def extent(self, x_axis):
        xs = self.xs(x_axis)
        return xs[0], xs[-1] + self.items[-1].width

    def height_below(self):
        """From the row base (diffusion bottom) down to the bottom of the row."""
        if self.kind == "r":
            return 200
        return TAP_GAP + TAP_H + 250

    def draw(self, x_axis, y0):
        xs = self.xs(x_axis)
        tops, ytop = [], y0
        for x, it in zip(xs, self.items):
            if isinstance(it, Gap):
                continue
            if isinstance(it, Mos):
                dtop, t = it.draw(x, y0, self)
                tops.append((x, x + it.width, dtop))
            else:
                t = it.draw(x, y0, self)
            ytop = max(ytop, t)
        self.top = ytop
        self.bottom = y0 - self.height_below()
        if self.kind == "r":
            return
        # tap ring: bottom strip, top strip above the gate bars, and both ends
        xl, xr = xs[0] - ROW_END, xs[-1] + self.items[-1].width + ROW_END
        dx0, dx1 = xs[0], xs[-1] + self.items[-1].width
        maxtop = max(t for _, _, t in tops)
        ty1 = y0 - TAP_GAP
        ty0 = ty1 - TAP_H
        tt0 = ytop + 300
        tt1 = tt0 + TAP_H
        cb, ct = (ty0 + ty1) // 2, (tt0 + tt1) // 2
        cl, cr = xl + TAP_H // 2, xr - TAP_H // 2
        D.box("tap", xl, ty0, xr, ty1)
        D.box("tap", xl, tt0, xr, tt1)
        D.box("tap", xl, ty0, xl + TAP_H, tt1)
        D.box("tap", xr - TAP_H, ty0, xr, tt1)
        nl = (cr - cl) // 680
        for i in range(nl + 1):
            x = cl + snap(i * (cr - cl) / nl)
            D.cut("licon", x, cb, CUT)
            D.cut("licon", x, ct, CUT)
        nv = max(1, (ct - cb) // 680)
        for i in range(1, nv):
            y = cb + snap(i * (ct - cb) / nv)
            D.cut("licon", cl, y, CUT)
            D.cut("licon", cr, y, CUT)
        D.box("li", xl + 40, cb - 85, xr - 40, cb + 85)
        D.box("li", xl + 40, ct - 85, xr - 40, ct + 85)
        D.box("li", cl - 85, cb - 85, cl + 85, ct + 85)
        D.box("li", cr - 85, cb - 85, cr + 85, ct + 85)
        for tx in (xl + 300, xr - 300):
            D.cut("mcon", tx, cb, CUT)
            self.down.append(Stub(self.tap_net, tx, cb + 85 + 60))
        mid = y0 - TAP_GAP // 2
        dev_impl, tap_impl = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        D.box(dev_impl, dx0 - 125, mid, dx1 + 125, maxtop + 125)
        D.box(tap_impl, xl - 125, ty0 - 125, xr + 125, mid)
        D.box(tap_impl, xl - 125, tt0 - 125, xr + 125, tt1 + 125)
        D.box(tap_impl, xl - 125, ty0 - 125, xl + TAP_H + 125, tt1 + 125)
        D.box(tap_impl, xr - TAP_H - 125, ty0 - 125, xr + 125, tt1 + 125)
        if self.kind == "p":
            D.box("nwell", xl - 200, ty0 - 200, xr + 200, tt1 + 200)
        self.top = tt1 + 250


def M(name, kind, d, g, s, w, l, nf=1):
    """w is the TOTAL width over nf fingers, as in the kit's models."""
    return Mos(name, kind, d, g, s, snap(w * 1000 / nf), l * 1000, nf)


def R(name, a, b, w, l, nseg=None):
    return Res(name, a, b, w * 1000, l * 1000, nseg)


# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------
SUPPLIES = ("VDD", "VSS")
# Wider tracks for nets that carry a block's output current, set by its script
WIDE = {}


def track_width(net):
    return max(WIDE.get(net, 0), SUPPLY_W if net in SUPPLIES else TRACK_W)


def strap_width(net):
    return 1000 if net in SUPPLIES else STRAP_W


def via1(x, y):
    D.cut("via", x, y, 150)
    D.box("met1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def channels(rows):
    """[(up nets, down nets)] of each channel, channel k below row k, as the rows need them."""
    with scratch():
        for row in rows:
            row.down, row.up = [], []
            row.draw(0, 0)
    chans = []
    for k in range(len(rows) + 1):
        up = [] if k == 0 else rows[k - 1].up
        down = [] if k == len(rows) else rows[k].down
        uniq = lambda stubs: list(dict.fromkeys(s.net for s in stubs))
        chans.append((uniq(up), uniq(down)))
    for row in rows:
        row.down, row.up = [], []
    return chans


def check_channels(rows, written):
    """Every stub finds its track in the written order and no track is idle."""
    for k, ((up, down), (wup, wdown)) in enumerate(zip(channels(rows), written)):
        assert set(up) == set(wup) and len(wup) == len(set(wup)), "channel %d: up tracks %s" % (k, set(up) ^ set(wup))
        assert set(down) == set(wdown) and len(wdown) == len(set(wdown)), "channel %d: down tracks %s" % (k, set(down) ^ set(wdown))


def place(rows, written, sx, x_axis=0, y=0):
    """Draws the rows bottom to top with their channels; {net: [(y, x_lo, x_hi)]} of met2 tracks.

    sx gives the x of each net's met3 strap: a track of such a net runs to it and drops a via2.
    """
    tracks = {}
    for k in range(len(rows) + 1):
        up, down = written[k]
        ys = {}
        y += 400
        for group in (up, down):
            for net in group:
                w = track_width(net)
                ys[(group is down, net)] = y + w // 2
                y += w + TRACK_SPACE
            y += 300
        y = max(y, (rows[k - 1].top if k else 0) + 1500)
        if k < len(rows):
            row = rows[k]
            y0 = y + row.height_below()
            row.draw(x_axis, y0)
            y = row.top
        stubs = [(s, False) for s in (rows[k - 1].up if k else [])] + [(s, True) for s in (rows[k].down if k < len(rows) else [])]
        used = {}
        for s, is_down in stubs:
            yt = ys[(is_down, s.net)]
            h = s.width // 2
            if is_down:
                D.box("met1", s.x - h, yt, s.x + h, s.y)
            else:
                D.box("met1", s.x - h, s.y, s.x + h, yt)
            via1(s.x, yt)
            used.setdefault((is_down, s.net), []).append(s.x)
        for (is_down, net), xs in used.items():
            yt, w = ys[(is_down, net)], track_width(net)
            lo, hi = min(xs) - 400, max(xs) + 400
            if net in sx:
                lo, hi = min(lo, sx[net] - 400), max(hi, sx[net] + 400)
                D.cut("via2", sx[net], yt, 200)
            D.box("met2", lo, yt - w // 2, hi, yt + w // 2)
            tracks.setdefault(net, []).append((yt, lo, hi))
    return tracks, y


def label_ports(ports, sx, tracks):
    """Each port's label: on its met3 strap where it has one, else on its first met2 track."""
    for net in ports:
        if net in sx:
            ys = [t[0] for t in tracks[net]]
            D.label("met3_lbl", net, sx[net], (min(ys) + max(ys)) // 2)
        else:
            yt, lo, hi = tracks[net][0]
            D.label("met2_lbl", net, (lo + hi) // 2, yt)


def print_plan(rows):
    """The CHANNELS list that the rows need, to paste into a script."""
    print("CHANNELS = [")
    for up, down in channels(rows):
        print("    (%r,\n     %r)," % (up, down))
    print("]")
