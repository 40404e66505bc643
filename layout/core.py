# ============================================================================
# core.py  --  layout of the core in SKY130
# ============================================================================
"""Draws the cell core with klayout.db shapes and writes its GDS.

    python layout/core.py build/gds/core.gds
"""
import sys
import klayout.db as db

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows of devices stack bottom to top, each centred on the signal axis X0:
#    1 chopper NMOS      2 chopper PMOS        3 commutator NMOS   4 commutator PMOS
#    5 fold sinks (l=8)  6 cascodes, booster mirrors               7 CMFB NMOS
#    8 poly resistors    9 PMOS l=6 mirrors   10 PMOS l=1 (boosters, cascodes)
#   11 PMOS l=8 loads and the CMFB mirror
#   12 to 14 input pair (own n-well at tail), ABBA, BAAB, ABBA
# In each MOS row the source and drain columns run down on met1 to the channel
# below and the gates run up to the channel above. Each channel holds one met2
# track per net, in the order that CHANNELS lists. A net in more than one
# channel has a met3 strap in the spine on the left (STRAPS). The chopper's
# and the commutator's local nets have straps beside their rows. The MIM caps
# sit between the spine and the chopper, with met4 jumpers to their straps.
# Coordinates are integers in nm on the 5 nm grid. The kit's PCell library is
# missing here, so every device is drawn from shapes.

# ----------------------------------------------------------------------------
# Layers (sky130: GDS layer, datatype)
# ----------------------------------------------------------------------------
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "met2_lbl": (69, 5), "met3_lbl": (70, 5),
}

PORTS = "VDD VSS TL TR SNS REF IP IN VCM IBGM IBCM CMFB CMC BOOSTN GATEN BOOSTP GATEP".split()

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
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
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


D = Drawing()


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


# ---- chopper (ch_) and commutator (cm_) -------------------------------------
def drivers_n(p, inp):
    return [
        M(p + "ni1", "n", p + "ckb", inp, "VSS", 0.5, 0.15), M(p + "ni2", "n", p + "ck", p + "ckb", "VSS", 0.5, 0.15),
        M(p + "nraa", "n", p + "pha", p + "ckb", "VSS", 0.5, 0.15), M(p + "nrab", "n", p + "pha", p + "db", "VSS", 0.5, 0.15),
        M(p + "nrba", "n", p + "phb", p + "ck", "VSS", 0.5, 0.15), M(p + "nrbb", "n", p + "phb", p + "da", "VSS", 0.5, 0.15),
        M(p + "nda1", "n", p + "da0", p + "pha", "VSS", 0.42, 1), M(p + "nda2", "n", p + "da", p + "da0", "VSS", 0.42, 1),
        M(p + "ndb1", "n", p + "db0", p + "phb", "VSS", 0.42, 1), M(p + "ndb2", "n", p + "db", p + "db0", "VSS", 0.42, 1),
        M(p + "npa", "n", p + "phab", p + "pha", "VSS", 0.5, 0.15), M(p + "npb", "n", p + "phbb", p + "phb", "VSS", 0.5, 0.15),
    ]


def drivers_p(p, inp):
    return [
        M(p + "pi1", "p", p + "ckb", inp, "VDD", 1, 0.15), M(p + "pi2", "p", p + "ck", p + "ckb", "VDD", 1, 0.15),
        M(p + "praa", "p", p + "mra", p + "ckb", "VDD", 2, 0.15), M(p + "prab", "p", p + "pha", p + "db", p + "mra", 2, 0.15),
        M(p + "prba", "p", p + "mrb", p + "ck", "VDD", 2, 0.15), M(p + "prbb", "p", p + "phb", p + "da", p + "mrb", 2, 0.15),
        M(p + "pda1", "p", p + "da0", p + "pha", "VDD", 0.42, 1), M(p + "pda2", "p", p + "da", p + "da0", "VDD", 0.42, 1),
        M(p + "pdb1", "p", p + "db0", p + "phb", "VDD", 0.42, 1), M(p + "pdb2", "p", p + "db", p + "db0", "VDD", 0.42, 1),
        M(p + "ppa", "p", p + "phab", p + "pha", "VDD", 1, 0.15), M(p + "ppb", "p", p + "phbb", p + "phb", "VDD", 1, 0.15),
    ]


# chopper switches: TL side left of the axis, TR side right, mirrored (a1 b1 | b2 a2), each
# with its shorted half-width dummy outside it, so that INP and INN see mirror images
ch_sw_n = [M("ch_da1", "n", "INP", "ch_phab", "INP", 3, 0.15), M("ch_na1", "n", "INP", "ch_pha", "TL", 6, 0.15, 2),
           M("ch_nb1", "n", "INN", "ch_phb", "TL", 6, 0.15, 2), M("ch_db1", "n", "INN", "ch_phbb", "INN", 3, 0.15),
           M("ch_db2", "n", "INP", "ch_phbb", "INP", 3, 0.15), M("ch_nb2", "n", "INP", "ch_phb", "TR", 6, 0.15, 2),
           M("ch_na2", "n", "INN", "ch_pha", "TR", 6, 0.15, 2), M("ch_da2", "n", "INN", "ch_phab", "INN", 3, 0.15)]
# The chopper's PMOS row holds drivers alone. A gap centred on the axis keeps them left
# of it, above their NMOS halves.
CH_P_GAP = 11620
# commutator switches: OUTP side left, OUTN side right (a1 b1 | b2 a2)
cm_sw_n = [M("cm_na1", "n", "IP", "cm_pha", "OUTP", 2, 0.5), M("cm_nb1", "n", "IN", "cm_phb", "OUTP", 2, 0.5),
           M("cm_nb2", "n", "IP", "cm_phb", "OUTN", 2, 0.5), M("cm_na2", "n", "IN", "cm_pha", "OUTN", 2, 0.5)]
cm_sw_p = [M("cm_pa1", "p", "IP", "cm_phab", "OUTP", 4, 0.15, 2), M("cm_pb1", "p", "IN", "cm_phbb", "OUTP", 4, 0.15, 2),
           M("cm_pb2", "p", "IP", "cm_phbb", "OUTN", 4, 0.15, 2), M("cm_pa2", "p", "IN", "cm_phab", "OUTN", 4, 0.15, 2)]

n_drv_ch = drivers_n("ch_", "SNS")
p_drv_ch = drivers_p("ch_", "SNS")
n_drv_cm = drivers_n("cm_", "REF")
p_drv_cm = drivers_p("cm_", "REF")


# ---- input pair: three rows of 2-finger islands (S D S), ABBA, BAAB, ABBA, dummies ----
# Fingers of 22.5 um keep every p-diffusion within 15 um of the row's n-tap (LU.3),
# so w = 2700 takes three rows of 40 fingers per side.
PAIR_WF = 22500


def pair_row(row, pattern):
    items = [Mos("dummyL%d" % row, "p", "tail", "tail", "tail", PAIR_WF, 500, 1, dummy="left")]
    for k, c in enumerate(pattern * 10, start=40 * row):
        if c == "A":
            items.append(Mos("m1_%d" % k, "p", "foldn", "INP", "sp", PAIR_WF, 500, 2))
        else:
            items.append(Mos("m2_%d" % k, "p", "foldp", "INN", "sn", PAIR_WF, 500, 2))
    items.append(Mos("dummyR%d" % row, "p", "tail", "tail", "tail", PAIR_WF, 500, 1, dummy="right"))
    return items


def booster(p, fold, out, side):
    """gm_fc_booster PMOS part: tail, sense (FOLD), ref (REF=fcrep)."""
    devs = [M(p + "tail", "p", p + "common", "boostbias", "VDD", 20, 1, 2),
            M(p + "sense", "p", out, fold, p + "common", 80, 1, 8),
            M(p + "ref", "p", p + "mirror", "fcrep", p + "common", 80, 1, 8)]
    return devs if side == "left" else devs[::-1]


ROWS = [
    Row("chopper_n", "n", n_drv_ch + [Gap(2000)] + ch_sw_n, ("gap", 16), "VSS"),
    Row("chopper_p", "p", p_drv_ch + [Gap(CH_P_GAP)], 12, "VDD"),
    Row("commutator_n", "n", cm_sw_n + [Gap(2000)] + n_drv_cm, ("gap", 1), "VSS"),
    Row("commutator_p", "p", cm_sw_p + [Gap(2000)] + p_drv_cm, ("gap", 1), "VDD"),
    Row("sinks", "n", [
        M("xnr", "n", "nrd", "vbn", "srep", 32, 8, 2),
        M("xs1", "n", "foldn", "vbn", "rsn", 96, 8, 6),
        M("xbsink", "n", "boostbias", "vbn", "boostsrc", 32, 8, 2),
        M("xs2", "n", "foldp", "vbn", "rsp", 96, 8, 6),
        M("xnp", "n", "vbcp", "vbn", "sprep", 32, 8, 2)], 2, "VSS"),
    Row("cascodes_n", "n", [
        M("bn_mirin", "n", "bn_mirror", "bn_mirror", "VSS", 8, 16),
        M("bn_mirout", "n", "BOOSTN", "bn_mirror", "VSS", 8, 16),
        M("xc1", "n", "OUTN", "GATEN", "foldn", 40, 2, 4),
        M("xnrc_a", "n", "vbn", "vbcn", "nrd", 40, 2, 4),
        M("xnc", "n", "vbcn", "vbcn", "fcrep", 80, 2, 8),
        M("xnrc_b", "n", "vbn", "vbcn", "nrd", 40, 2, 4),
        M("xc2", "n", "OUTP", "GATEP", "foldp", 40, 2, 4),
        M("bp_mirout", "n", "BOOSTP", "bp_mirror", "VSS", 8, 16),
        M("bp_mirin", "n", "bp_mirror", "bp_mirror", "VSS", 8, 16)], 4, "VSS"),
    Row("cmfb_n", "n", [
        M("xta1", "n", "sa1", "cf_vbn", "VSS", 16, 4, 2),
        M("xma1", "n", "VDD", "IP", "sa1", 16, 4, 2),
        M("xma2", "n", "CMFB", "VCM", "sa2", 16, 4, 2),
        M("xta2", "n", "sa2", "cf_vbn", "VSS", 16, 4, 2),
        M("cf_xnr_a", "n", "cf_vbn", "VCM", "cf_ndr", 32, 4, 4),
        M("xnd", "n", "cf_ndr", "cf_vbn", "VSS", 64, 4, 8),
        M("cf_xnr_b", "n", "cf_vbn", "VCM", "cf_ndr", 32, 4, 4),
        M("xtb2", "n", "sb2", "cf_vbn", "VSS", 16, 4, 2),
        M("xmb2", "n", "CMFB", "VCM", "sb2", 16, 4, 2),
        M("xmb1", "n", "VDD", "IN", "sb1", 16, 4, 2),
        M("xtb1", "n", "sb1", "cf_vbn", "VSS", 16, 4, 2)], 5, "VSS"),
    Row("resistors", "r", [
        R("xrda", "sa1", "sa2", 0.4, 1000),
        R("xrcn", "fcrep", "VSS", 0.5, 417),
        R("xrrep_a", "srep", "VSS", 1, 1044, 12),
        # sink units of both sides, centroids on the axis
        R("xrs1a", "rsn", "VSS", 1, 696),
        R("xrs2a", "rsp", "VSS", 1, 696),
        R("xrs2b", "rsp", "VSS", 1, 696),
        R("xrs1b", "rsn", "VSS", 1, 696),
        R("xrdp", "tail", "sp", 8.5, 53, 1),
        R("xbres", "boostsrc", "VSS", 1, 522),
        R("xrdn", "tail", "sn", 8.5, 53, 1),
        R("xrs1c", "rsn", "VSS", 1, 696),
        R("xrs2c", "rsp", "VSS", 1, 696),
        R("xrs2d", "rsp", "VSS", 1, 696),
        R("xrs1d", "rsn", "VSS", 1, 696),
        R("xrnp", "sprep", "VSS", 1, 522),
        R("xrrep_b", "srep", "VSS", 1, 1044, 12),
        R("xrcp", "VDD", "lrep", 0.5, 365),
        R("xrdb", "sb1", "sb2", 0.4, 1000)], 8),
    Row("mirrors_p", "p", [
        M("xpbc", "p", "IBGM", "IBGM", "pbd", 80, 0.35, 8),
        M("xpb", "p", "pbd", "IBGM", "VDD", 72, 6, 3),
        M("xtc_a", "p", "tail", "IBGM", "tailc", 200, 0.35, 20),
        M("xtail", "p", "tailc", "IBGM", "VDD", 360, 6, 15),
        M("xtc_b", "p", "tail", "IBGM", "tailc", 200, 0.35, 20),
        M("xpn", "p", "pnd", "IBGM", "VDD", 72, 6, 3),
        M("xpnc", "p", "vbn", "IBGM", "pnd", 80, 0.35, 8),
        M("xpc", "p", "vbcn", "IBGM", "VDD", 72, 6, 3)], 3, "VDD"),
    Row("boosters_p", "p", booster("bn_", "foldn", "BOOSTN", "left") + [
        M("xc3", "p", "OUTN", "vbcp", "ldn", 10, 1),
        M("xbdiode", "p", "boostbias", "boostbias", "VDD", 100, 1, 10),
        M("xc4", "p", "OUTP", "vbcp", "ldp", 10, 1)] + booster("bp_", "foldp", "BOOSTP", "right"), 4, "VDD"),
    Row("loads_p", "p", [
        M("cf_xpbc", "p", "IBCM", "IBCM", "cf_pbd", 80, 0.35, 8),
        M("cf_xpb", "p", "cf_pbd", "IBCM", "VDD", 72, 6, 3),
        M("cf_xpm", "p", "cf_pmd", "IBCM", "VDD", 72, 6, 3),
        M("cf_xpmc", "p", "cf_vbn", "IBCM", "cf_pmd", 80, 0.35, 8),
        M("xpcr", "p", "vbcp", "vbcp", "lrep", 20, 1, 2),
        M("xl1", "p", "ldn", "CMC", "VDD", 24, 8, 2),
        M("xpo", "p", "cf_pod", "CMFB", "VDD", 24, 8, 2),
        M("xl2", "p", "ldp", "CMC", "VDD", 24, 8, 2),
        M("xpoc", "p", "CMFB", "vbcp", "cf_pod", 10, 1)], 6, "VDD"),
    Row("pair_a", "p", pair_row(0, "ABBA"), 20, "tail"),
    Row("pair_b", "p", pair_row(1, "BAAB"), 20, "tail"),
    Row("pair_c", "p", pair_row(2, "ABBA"), 20, "tail"),
]

# Track order in each channel (channel k lies below row k; the last one lies above the top
# row): "up" tracks take the gates of the row below, "down" tracks the sources, drains and
# taps of the row above. Written out here; the script checks it against the rows.
# In channel 0 the VSS track lies between the chopper's clocks and the signal tracks. TL
# and TR end at the switches, so INP would otherwise face ch_phbb alone along the drivers
# (1.4 fF against 0.2 fF on INN).
CHANNELS = [
    ([],
     ['ch_ckb', 'ch_ck', 'ch_pha', 'ch_phb', 'ch_da0', 'ch_da', 'ch_db0', 'ch_db', 'ch_phab', 'ch_phbb', 'VSS', 'TL', 'INP', 'INN', 'TR']),
    (['SNS', 'ch_ckb', 'ch_db', 'ch_ck', 'ch_da', 'ch_pha', 'ch_da0', 'ch_phb', 'ch_db0', 'ch_phab', 'ch_phbb'],
     ['VDD', 'ch_ckb', 'ch_ck', 'ch_mra', 'ch_pha', 'ch_mrb', 'ch_phb', 'ch_da0', 'ch_da', 'ch_db0', 'ch_db', 'ch_phab', 'ch_phbb']),
    (['SNS', 'ch_ckb', 'ch_db', 'ch_ck', 'ch_da', 'ch_pha', 'ch_da0', 'ch_phb', 'ch_db0'],
     ['OUTP', 'IP', 'IN', 'OUTN', 'VSS', 'cm_ckb', 'cm_ck', 'cm_pha', 'cm_phb', 'cm_da0', 'cm_da', 'cm_db0', 'cm_db', 'cm_phab', 'cm_phbb']),
    (['cm_pha', 'cm_phb', 'REF', 'cm_ckb', 'cm_db', 'cm_ck', 'cm_da', 'cm_da0', 'cm_db0'],
     ['OUTP', 'IP', 'IN', 'OUTN', 'VDD', 'cm_ckb', 'cm_ck', 'cm_mra', 'cm_pha', 'cm_mrb', 'cm_phb', 'cm_da0', 'cm_da', 'cm_db0', 'cm_db', 'cm_phab', 'cm_phbb']),
    (['cm_phab', 'cm_phbb', 'REF', 'cm_ckb', 'cm_db', 'cm_ck', 'cm_da', 'cm_pha', 'cm_da0', 'cm_phb', 'cm_db0'],
     ['srep', 'nrd', 'rsn', 'foldn', 'boostsrc', 'boostbias', 'rsp', 'foldp', 'sprep', 'vbcp', 'VSS']),
    (['vbn'],
     ['VSS', 'bn_mirror', 'BOOSTN', 'foldn', 'OUTN', 'nrd', 'vbn', 'fcrep', 'vbcn', 'foldp', 'OUTP', 'BOOSTP', 'bp_mirror']),
    (['bn_mirror', 'GATEN', 'vbcn', 'GATEP', 'bp_mirror'],
     ['VSS', 'sa1', 'VDD', 'sa2', 'CMFB', 'cf_ndr', 'cf_vbn', 'sb2', 'sb1']),
    (['cf_vbn', 'IP', 'VCM', 'IN'],
     ['sa1', 'sa2', 'fcrep', 'VSS', 'srep', 'rsn', 'tail', 'boostsrc', 'rsp', 'sprep', 'VDD', 'lrep', 'sb1', 'sb2']),
    (['sp', 'sn'],
     ['VDD', 'IBGM', 'pbd', 'tailc', 'tail', 'pnd', 'vbn', 'vbcn']),
    (['IBGM'],
     ['VDD', 'bn_common', 'BOOSTN', 'bn_mirror', 'ldn', 'OUTN', 'boostbias', 'ldp', 'OUTP', 'bp_common', 'bp_mirror', 'BOOSTP']),
    (['boostbias', 'foldn', 'fcrep', 'vbcp', 'foldp'],
     ['IBCM', 'cf_pbd', 'cf_pmd', 'cf_vbn', 'lrep', 'vbcp', 'VDD', 'ldn', 'cf_pod', 'CMFB', 'ldp']),
    (['IBCM', 'vbcp', 'CMC', 'CMFB'],
     ['tail', 'sp', 'foldn', 'sn', 'foldp']),
    (['INP', 'INN'],
     ['tail', 'sp', 'foldn', 'sn', 'foldp']),
    (['INP', 'INN'],
     ['tail', 'sp', 'foldn', 'sn', 'foldp']),
    (['INP', 'INN'],
     []),
]

# met3 straps of the spine, from the left (VSS next to the MIM caps' bottom plate).
STRAPS = {
    'spine': [
        'VSS', 'GATEN', 'GATEP', 'BOOSTN', 'BOOSTP', 'CMFB', 'IBCM', 'IBGM', 'IN', 'INN', 'INP',
        'IP', 'OUTN', 'OUTP', 'VDD', 'bn_mirror', 'boostbias', 'boostsrc', 'bp_mirror',
        'cf_vbn', 'fcrep', 'foldn', 'foldp', 'ldn', 'ldp', 'lrep', 'nrd', 'rsn', 'rsp', 'sa1', 'sa2',
        'sb1', 'sb2', 'sn', 'sp', 'sprep', 'srep', 'tail', 'vbcn', 'vbcp', 'vbn'],
    'chopper': [
        'SNS', 'ch_ck', 'ch_ckb', 'ch_da', 'ch_da0', 'ch_db', 'ch_db0', 'ch_pha',
        'ch_phab', 'ch_phb', 'ch_phbb'],
    'commutator': [
        'REF', 'cm_ck', 'cm_ckb', 'cm_da', 'cm_da0', 'cm_db', 'cm_db0', 'cm_pha', 'cm_phab',
        'cm_phb', 'cm_phbb'],
}

SUPPLIES = ("VDD", "VSS")
MIM = 30000          # cap_mim_m3_1 w = l = 30 um


def derive():
    """The track lists and straps that the rows need: (channels, straps)."""
    global D
    keep, D = D, Drawing()
    for row in ROWS:
        row.down, row.up = [], []
        row.draw(0, 0)
    D = keep
    chans = []
    for k in range(len(ROWS) + 1):
        up = [] if k == 0 else ROWS[k - 1].up
        down = [] if k == len(ROWS) else ROWS[k].down
        uniq = lambda stubs: list(dict.fromkeys(s.net for s in stubs))
        chans.append((uniq(up), uniq(down)))
    count = {}
    for up, down in chans:
        for net in set(up) | set(down):
            count[net] = count.get(net, 0) + 1
    need = [n for n in count if count[n] > 1 or n in ("VSS", "GATEN", "GATEP")]
    straps = {
        "spine": ["VSS", "GATEN", "GATEP"] + sorted(n for n in need if n not in ("VSS", "GATEN", "GATEP", "SNS", "TL", "TR", "REF") and n[:3] not in ("ch_", "cm_")),
        "chopper": sorted(n for n in need if n.startswith("ch_") or n in ("SNS", "TL", "TR")),
        "commutator": sorted(n for n in need if n.startswith("cm_") or n == "REF"),
    }
    for row in ROWS:
        row.down, row.up = [], []
    return chans, straps


def track_width(net):
    return SUPPLY_W if net in SUPPLIES else TRACK_W


def strap_width(net):
    return 1000 if net in SUPPLIES else STRAP_W


def via1(x, y):
    D.cut("via", x, y, 150)
    D.box("met1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def build(path):
    chans, straps = derive()
    # the written lists give the order; every stub must find its track and no track may be idle
    for k, ((up, down), (wup, wdown)) in enumerate(zip(chans, CHANNELS)):
        assert set(up) == set(wup) and len(wup) == len(set(wup)), "channel %d: up tracks %s" % (k, set(up) ^ set(wup))
        assert set(down) == set(wdown) and len(wdown) == len(set(wdown)), "channel %d: down tracks %s" % (k, set(down) ^ set(wdown))
    for group in straps:
        assert set(straps[group]) == set(STRAPS[group]), "%s straps: %s" % (group, set(straps[group]) ^ set(STRAPS[group]))
    x_axis = 0
    # strap centres: the spine left of every row; the chopper's local nets left of its rows,
    # the commutator's right of its rows (its drivers sit right of the switches)
    sx = {}
    lefts = {"spine": min(row.extent(x_axis)[0] for row in ROWS) - 3000,
             "chopper": min(row.extent(x_axis)[0] for row in ROWS[0:2]) - 2000}
    for group in ("spine", "chopper"):
        widths = [strap_width(n) for n in STRAPS[group]]
        x = lefts[group] - sum(widths) - STRAP_SPACE * (len(widths) - 1)
        for net, w in zip(STRAPS[group], widths):
            sx[net] = x + w // 2
            x += w + STRAP_SPACE
    x = max(row.extent(x_axis)[1] for row in ROWS[2:4]) + 2000
    for net in STRAPS["commutator"]:
        sx[net] = x + STRAP_W // 2
        x += STRAP_W + STRAP_SPACE
    tracks = {}   # net -> list of (y, x_lo, x_hi)
    y = 0
    for k in range(len(ROWS) + 1):
        up, down = CHANNELS[k]
        ys = {}
        y += 400
        for group in (up, down):
            for net in group:
                w = track_width(net)
                ys[(group is down, net)] = y + w // 2
                y += w + TRACK_SPACE
            y += 300
        y = max(y, (ROWS[k - 1].top if k else 0) + 1500)
        if k < len(ROWS):
            row = ROWS[k]
            y0 = y + row.height_below()
            row.draw(x_axis, y0)
            y = row.top
        # stubs into this channel
        stubs = [(s, False) for s in (ROWS[k - 1].up if k else [])] + [(s, True) for s in (ROWS[k].down if k < len(ROWS) else [])]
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
    top = y
    # MIM caps between the spine and the chopper's local straps, below the analog rows.
    # Bottom plates (one met3 plate, VSS) reach the VSS strap by a met4 jumper along the
    # plate's bottom margin; each top plate (met4 over its via3 array) reaches its strap by
    # a met4 jumper to the left.
    px0 = lefts["spine"] + 1500
    cx0 = px0 + 2000
    cx1 = cx0 + MIM
    px1 = cx1 + 1000
    py0 = 1000
    caps = {"GATEN": py0 + 2000, "GATEP": py0 + 2000 + MIM + 2000}
    py1 = caps["GATEP"] + MIM + 1000
    assert px1 + 1500 <= min(sx[n] for n in STRAPS["chopper"]) - STRAP_W // 2, "no room for the MIM caps"
    assert py1 + 1500 <= ROWS[4].bottom, "no room for the MIM caps"
    D.box("met3", px0, py0, px1, py1)
    jumpers = {}
    yv = py0 + 1000
    for i in range(16):
        D.cut("via3", cx0 + 2000 * i, yv, 200)
    D.box("met4", sx["VSS"] - 400, yv - 300, cx0 + 30000 + 300, yv + 300)
    D.cut("via3", sx["VSS"], yv, 200)
    jumpers["VSS"] = yv
    for net, by in caps.items():
        D.box("capm", cx0, by, cx1, by + MIM)
        D.box("met4", cx0 + 300, by + 300, cx1 - 300, by + MIM - 300)
        for i in range(15):
            for j in range(15):
                D.cut("via3", cx0 + 1000 + 2000 * i, by + 1000 + 2000 * j, 200)
        yj = by + MIM // 2
        D.box("met4", sx[net] - 400, yj - 300, cx0 + 1000, yj + 300)
        D.cut("via3", sx[net], yj, 200)
        jumpers[net] = yj
    # straps
    for net in sx:
        ys = [t[0] for t in tracks.get(net, [])] + ([jumpers[net]] if net in jumpers else [])
        w = strap_width(net)
        D.box("met3", sx[net] - w // 2, min(ys) - 500, sx[net] + w // 2, max(ys) + 500)
    # port labels
    for net in PORTS:
        if net in sx:
            ys = [t[0] for t in tracks[net]]
            D.label("met3_lbl", net, sx[net], (min(ys) + max(ys)) // 2)
        else:
            yt, lo, hi = tracks[net][0]
            D.label("met2_lbl", net, (lo + hi) // 2, yt)
    D.layout.write(path)
    bb = D.cell.dbbox()
    print("core: %.1f x %.1f um, %d straps, written to %s" % (bb.width(), bb.height(), sum(map(len, STRAPS.values())), path))


if __name__ == "__main__":
    if sys.argv[1:] == ["--plan"]:
        chans, straps = derive()
        print("CHANNELS = [")
        for up, down in chans:
            print("    (%r,\n     %r)," % (up, down))
        print("]\nSTRAPS = {")
        for group, nets in straps.items():
            print("    %r: %r," % (group, nets))
        print("}")
        sys.exit(0)
    import os
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build(out)
