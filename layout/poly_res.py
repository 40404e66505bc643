# ============================================================================
# poly_res.py  --  layout of the tapped baseline resistors
# ============================================================================
"""Draws the cell poly_res with klayout.db shapes and writes its GDS.

    python layout/poly_res.py build/gds/poly_res.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import M, Row, CUT, LIC_PITCH, MCON_PITCH, PAD  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Each resistor is two 5 um strips in parallel, drawn D A B B A D about the
# axis (A is Rp1, B is Rp2, D an unmarked dummy tied to VSS). The strips run
# bottom to top from the near end (XL, XR) to the far end (FL, FR). A tap is
# a 0.2 um band of unmarked poly across the strip with a tab to the side
# that holds its contact: A's tabs point away from the axis, B's into the
# gaps towards A. The taps of A's halves are joined on met2 over B, those of
# B's halves on met1, and each tap climbs on met3 to its switch in the row
# above the strips. Magic's rc extraction gives the contacts, the bands and
# the heads their resistance.

TAPS = 7
STRIP_W = 5000
GAP_BB = 1000          # between the two B halves
GAP_AB = 2000          # holds B's tabs
GAP_DUMMY = 1500       # A's tabs to the dummy
HEAD = 1200            # poly below or above the marker holding two contact rows
BAND = 200             # unmarked band of a tap
NECK = 500             # tab beyond the strip edge before its pad (poly.9, 0.48 um)
TAB = 330              # tab pad (licon 170 + 2 x 80)
NEAR_BAR = (-6000, -1000)  # A's met1 bar below the strips

# Marked lengths per half strip (nm): near end to tap 0, then the steps.
# Tap k sits at 0.85 + 0.05 k of 110 ohm from the XL or XR label, heads,
# contacts and bands included, as measured on the rc extraction at tt.
SEG0 = 17740
STEP = 950
SEGS = [SEG0] + [STEP] * TAPS

# Switches: the tap nets run down to the channel below the row, the gates up
SWITCHES = ([M("xs1%d" % k, "n", "TL", "KL%d" % k, "t1%d" % k, 8, 0.15) for k in range(TAPS)][::-1]
            + [M("xs2%d" % k, "n", "TR", "KR%d" % k, "t2%d" % k, 8, 0.15) for k in range(TAPS)])
ROWS = [Row("switches", "n", SWITCHES, ("gap", TAPS - 1), "VSS")]
CHANNELS = [
    ([],
     ["VSS"] + ["t1%d" % k for k in range(TAPS)] + ["TL", "TR"] + ["t2%d" % k for k in range(TAPS)]),
    (["KL%d" % k for k in range(TAPS)][::-1] + ["KR%d" % k for k in range(TAPS)],
     []),
]
PORTS_M2 = ["TL", "TR", "VSS"] + ["KL%d" % k for k in range(TAPS)] + ["KR%d" % k for k in range(TAPS)]


def strips():
    """x ranges (left, right) of A1, B1, B2, A2 and the two dummies."""
    b1 = (-GAP_BB // 2 - STRIP_W, -GAP_BB // 2)
    b2 = (GAP_BB // 2, GAP_BB // 2 + STRIP_W)
    a1 = (b1[0] - GAP_AB - STRIP_W, b1[0] - GAP_AB)
    a2 = (b2[1] + GAP_AB, b2[1] + GAP_AB + STRIP_W)
    d1 = (a1[0] - NECK - TAB - GAP_DUMMY - STRIP_W, a1[0] - NECK - TAB - GAP_DUMMY)
    d2 = (a2[1] + NECK + TAB + GAP_DUMMY, a2[1] + NECK + TAB + GAP_DUMMY + STRIP_W)
    return a1, b1, b2, a2, d1, d2


def contact_rows(x0, x1, y0):
    """Two rows of licons across a strip end from y0, li over them, mcons and a met1 plate."""
    n = (x1 - x0 - 160 - CUT) // LIC_PITCH + 1
    span = CUT + (n - 1) * LIC_PITCH
    cx0 = x0 + (x1 - x0 - span) // 2
    for row in range(2):
        for i in range(n):
            draw.D.box("licon", cx0 + i * LIC_PITCH, y0 + row * LIC_PITCH, cx0 + i * LIC_PITCH + CUT, y0 + row * LIC_PITCH + CUT)
    ly0, ly1 = y0 - 80, y0 + LIC_PITCH + CUT + 80
    draw.D.box("li", cx0 - 80, ly0, cx0 + span + 80, ly1)
    nm = (span + 160 - CUT - 60) // MCON_PITCH + 1
    mspan = CUT + (nm - 1) * MCON_PITCH
    mx0 = cx0 - 80 + (span + 160 - mspan) // 2
    my = (ly0 + ly1) // 2
    for i in range(nm):
        draw.D.cut("mcon", mx0 + i * MCON_PITCH + CUT // 2, my - 180, CUT)
        draw.D.cut("mcon", mx0 + i * MCON_PITCH + CUT // 2, my + 180, CUT)
    draw.D.box("met1", cx0 - 80, ly0, cx0 + span + 80, ly1)
    draw.D.box("npc", x0 - 100, ly0 - 100, x1 + 100, ly1 + 100)
    return my


def strip(x0, x1, y0):
    """One half strip from y0: near head, marked segments and bands, far head.

    Returns (near head y, [band centre y], far head y, top)."""
    near = contact_rows(x0, x1, y0 + 200)
    y = y0 + HEAD
    bands = []
    for k, length in enumerate(SEGS):
        draw.D.box("polyres", x0, y, x1, y + length)
        y += length
        if k < TAPS:
            bands.append(y + BAND // 2)
            y += BAND
    far = contact_rows(x0, x1, y + HEAD - 200 - LIC_PITCH - CUT)
    top = y + HEAD
    draw.D.box("poly", x0, y0, x1, top)
    return near, bands, far, top


def tab(x_edge, direction, y):
    """A tap's tab from the strip edge at x_edge, outwards by direction (+1 or -1); its pad centre."""
    x_far = x_edge + direction * (NECK + TAB)
    draw.D.box("poly", x_edge, y - BAND // 2, x_edge + direction * NECK, y + BAND // 2)
    px = x_edge + direction * (NECK + TAB // 2)
    draw.D.box("poly", x_edge + direction * NECK, y - TAB // 2, x_far, y + TAB // 2)
    draw.D.cut("licon", px, y, CUT)
    draw.D.box("npc", min(x_edge, x_far) - 100, y - TAB // 2 - 100, max(x_edge, x_far) + 100, y + TAB // 2 + 100)
    draw.D.box("li", px - 165, y - 165, px + 165, y + 165)
    draw.D.cut("mcon", px, y, CUT)
    draw.D.box("met1", px - PAD // 2, y - PAD // 2, px + PAD // 2, y + PAD // 2)
    return px


def via12(x, y):
    draw.via1(x, y)
    draw.D.cut("via2", x, y, 200)
    draw.D.box("met2", x - 200, y - 200, x + 200, y + 200)
    draw.D.box("met3", x - 200, y - 200, x + 200, y + 200)


def build(path):
    draw.check_channels(ROWS, CHANNELS)
    a1, b1, b2, a2, d1, d2 = strips()
    labels = []

    # ---- Strips ----
    heads = {}
    for name, (x0, x1) in zip(("a1", "b1", "b2", "a2"), (a1, b1, b2, a2)):
        heads[name] = strip(x0, x1, 0)
    near_y, bands, far_y, top = heads["a1"]

    # ---- Dummies ----
    # Plain poly of the strips' size, tied to VSS at the far end
    for x0, x1 in (d1, d2):
        draw.D.box("poly", x0, 0, x1, top)
        contact_rows(x0, x1, top - 200 - LIC_PITCH - CUT)

    # ---- Heads ----
    # The near ends set the sensed part, so both resistors reach their labels
    # on met1 alone, over wide bars whose squares nearly match: B's halves by
    # a bridge across their gap, A's by a bar below the strips. The far ends
    # carry the source current only: A's are joined on met2 over B.
    draw.D.box("met1", b1[0] + 80, near_y - 800, b2[1] - 80, near_y + 800)
    for x0, x1 in (a1, a2):
        draw.D.box("met1", x0 + 80, NEAR_BAR[0], x1 - 80, near_y + 335)
    draw.D.box("met1", a1[0] + 80, NEAR_BAR[0], a2[1] - 80, NEAR_BAR[1])
    labels += [("met1_lbl", "XL", 0, sum(NEAR_BAR) // 2), ("met1_lbl", "XR", 0, near_y)]
    for x0, x1 in (a1, a2):
        for i in range(8):
            draw.via1(x0 + 500 + i * 580, far_y)
    draw.D.box("met2", a1[0] + 300, far_y - 800, a2[1] - 300, far_y + 800)
    draw.D.box("met1", b1[0] + 80, far_y - 800, b2[1] - 80, far_y + 800)
    labels += [("met2_lbl", "FL", 0, far_y), ("met1_lbl", "FR", 0, far_y)]

    # ---- Taps ----
    # A_k: tabs outwards, met2 line joining both, then left to its met3 riser.
    # B_k: tabs into the A-B gaps, met1 line, a jog up by half a pitch and a
    # via stack to its riser over the B strips.
    pitch = STEP + BAND
    risers = {}
    for k, y in enumerate(bands):
        pa1, pa2 = tab(a1[0], -1, y), tab(a2[1], +1, y)
        pb1, pb2 = tab(b1[0], -1, y), tab(b2[1], +1, y)
        xa = pa1 - 1200 - 700 * (TAPS - 1 - k)
        draw.via1(pa1, y)
        draw.via1(pa2, y)
        draw.D.box("met2", xa - 200, y - 150, pa2 + 160, y + 150)
        draw.D.cut("via2", xa, y, 200)
        draw.D.box("met3", xa - 200, y - 200, xa + 200, y + 200)
        risers["t1%d" % k] = (xa, y)
        xb = 700 * (k - (TAPS - 1) // 2)
        yj = y + pitch // 2
        draw.D.box("met1", pb1 - PAD // 2, y - 115, pb2 + PAD // 2, y + 115)
        draw.D.box("met1", xb - 115, y, xb + 115, yj)
        via12(xb, yj)
        risers["t2%d" % k] = (xb, yj)
        labels += [("met1_lbl", "t1%d" % k, pa2, y), ("met1_lbl", "t2%d" % k, pb1, y)]

    # ---- Dummy ties ----
    # A met2 line above the far heads joins both dummies and rises at the left
    ytie = top + 1100
    for x0, x1 in (d1, d2):
        draw.D.box("met1", x0 + 80, top - 555, x1 - 80, ytie + 200)
        for i in range(6):
            draw.via1(x0 + 500 + i * 800, ytie)
    xv = d1[0] + 400
    draw.D.box("met2", xv - 200, ytie - 150, d2[1] - 300, ytie + 150)
    draw.D.cut("via2", xv, ytie, 200)
    draw.D.box("met3", xv - 200, ytie - 200, xv + 200, ytie + 200)
    risers["VSS"] = (xv, ytie)

    # ---- Switch row and its channels ----
    sx = {net: x for net, (x, _) in risers.items()}
    tracks, y = draw.place(ROWS, CHANNELS, sx, 0, top + 1500)
    for net, (x, y0) in risers.items():
        yt = tracks[net][0][0]
        draw.D.box("met3", x - 200, y0 - 200, x + 200, yt + 200)

    # ---- Labels ----
    for net in PORTS_M2:
        yt, lo, hi = tracks[net][0]
        labels.append(("met2_lbl", net, (lo + hi) // 2, yt))
    for layer, net, x, y in labels:
        draw.D.label(layer, net, x, y)
    draw.D.layout.write(path)
    bb = draw.D.cell.dbbox()
    print("poly_res: %.1f x %.1f um, written to %s" % (bb.width(), bb.height(), path))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/poly_res.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    draw.start("poly_res")
    build(out)
