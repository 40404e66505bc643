# ============================================================================
# cint.py  --  layout of the integrating capacitor array
# ============================================================================
"""Draws the cell cint with klayout.db shapes and writes its GDS.

    python layout/cint.py build/gds/cint.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Four rows of seven cap_mim_m3_1 units, 30 x 30 um each, inside a ring of
# units whose met3 bottom plates form one VSS frame. A units (xca) have their
# top plate on IP, B units (xcb) on IN. Turning the array by 180 degrees maps
# every A onto a B and IP onto IN, so both outputs see the same plates and
# wires, and both halves have their centroid at the centre of the array.
# The common-mode capacitors take the middle ring positions: xcp at the
# bottom, xcn at the top.
#
# Between rows runs a channel with two met4 tracks, IP next to the row below
# and IN next to the row above. Every unit has one tab up at +TAB_OFFSET from
# its centre and one down at -TAB_OFFSET: a top plate leaves as a met4 tab,
# a bottom plate as a met3 tab with a via3 array under its track. A units
# send their top plate up and B units down, so each tab reaches the track
# next to it and no wire crosses another. IP tracks join a met4 spine on the
# left, IN tracks one on the right.

PATTERN = [          # row 0 at the bottom
    "BABABAB",
    "AABABAA",
    "BBABABB",
    "ABABABA",
]

# ---- Dimensions (nm) --------------------------------------------------------
MIM = 30000          # capm, w = l = 30 um
ENCLOSURE = 1000     # met3 bottom plate beyond capm
INSET = 300          # met4 top plate inside capm
PLATE = MIM + 2 * ENCLOSURE
GAP = 1500           # between bottom plates in a row
PITCH_X = PLATE + GAP
CLEAR = 800          # plate to track, track to track
TRACK = 2000         # met4 track width
CHANNEL = 3 * CLEAR + 2 * TRACK
PITCH_Y = PLATE + CHANNEL
TAB = 3000           # tab width
TAB_OFFSET = 7500    # tab centre from the unit's centre
SPINE = 3000
SPINE_GAP = 1500     # frame to spine
VIA3 = 200
VIA3_PITCH = 500

ROWS, COLUMNS = len(PATTERN), len(PATTERN[0])


def unit_origin(row, column):
    """Lower left corner of the bottom plate; the ring has rows and columns -1 and N."""
    return column * PITCH_X, row * PITCH_Y


def tracks(channel):
    """(IP, IN) track spans in y of the channel below the given row."""
    y0 = channel * PITCH_Y - CHANNEL
    ip = (y0 + CLEAR, y0 + CLEAR + TRACK)
    in_ = (ip[1] + CLEAR, ip[1] + CLEAR + TRACK)
    return ip, in_


def plates(x0, y0):
    """capm, via3 array and met4 top plate of one unit, from its bottom plate's corner."""
    cx0, cy0 = x0 + ENCLOSURE, y0 + ENCLOSURE
    draw.D.box("capm", cx0, cy0, cx0 + MIM, cy0 + MIM)
    draw.D.box("met4", cx0 + INSET, cy0 + INSET, cx0 + MIM - INSET, cy0 + MIM - INSET)
    for i in range(15):
        for j in range(15):
            draw.D.cut("via3", cx0 + 1000 + 2000 * i, cy0 + 1000 + 2000 * j, VIA3)


def via_array(xc, y_lo, y_hi):
    """4 x 3 via3 cuts joining a met3 tab to the met4 track over y_lo..y_hi."""
    for i in range(4):
        for j in range(3):
            x = xc - 750 + VIA3_PITCH * i
            y = (y_lo + y_hi) // 2 - VIA3_PITCH + VIA3_PITCH * j
            draw.D.cut("via3", x, y, VIA3)


def tab(layer, xc, y_from, y_to):
    draw.D.box(layer, xc - TAB // 2, y_from, xc + TAB // 2, y_to)


def core_unit(row, column, kind):
    x0, y0 = unit_origin(row, column)
    xc = x0 + PLATE // 2
    draw.D.box("met3", x0, y0, x0 + PLATE, y0 + PLATE)
    plates(x0, y0)
    top_plate_low = y0 + ENCLOSURE + INSET
    top_plate_high = y0 + ENCLOSURE + MIM - INSET
    ip_above, _ = tracks(row + 1)
    _, in_below = tracks(row)
    up, down = xc + TAB_OFFSET, xc - TAB_OFFSET
    if kind == "A":
        # top plate up to IP, bottom plate down to IN
        tab("met4", up, top_plate_high - 1000, ip_above[1])
        tab("met3", down, in_below[0], y0 + 10)
        via_array(down, *in_below)
    else:
        # top plate down to IN, bottom plate up to IP
        tab("met4", down, in_below[0], top_plate_low + 1000)
        tab("met3", up, y0 + PLATE - 10, ip_above[1])
        via_array(up, *ip_above)


def ring_unit(row, column):
    """A VSS dummy, or a common-mode capacitor in the middle of the top and bottom rows."""
    x0, y0 = unit_origin(row, column)
    xc = x0 + PLATE // 2
    plates(x0, y0)
    middle = column == COLUMNS // 2
    if row == -1 and middle:
        ip_above, _ = tracks(0)
        tab("met4", xc + TAB_OFFSET, y0 + ENCLOSURE + MIM - INSET - 1000, ip_above[1])
        return
    if row == ROWS and middle:
        _, in_below = tracks(ROWS)
        tab("met4", xc - TAB_OFFSET, in_below[0], y0 + ENCLOSURE + INSET + 1000)
        return
    # dummy: top plate tied to the frame by a met4 tab out over the outer margin,
    # where a single row of via3 fits between the frame's edge and capm
    cx0, cy0 = x0 + ENCLOSURE, y0 + ENCLOSURE
    yc = y0 + PLATE // 2
    edge = ENCLOSURE // 2
    if row == -1:
        draw.D.box("met4", xc - TAB // 2, y0 + 100, xc + TAB // 2, cy0 + INSET + 1000)
        via_row(xc, y0 + edge, horizontal=True)
    elif row == ROWS:
        draw.D.box("met4", xc - TAB // 2, cy0 + MIM - INSET - 1000, xc + TAB // 2, y0 + PLATE - 100)
        via_row(xc, y0 + PLATE - edge, horizontal=True)
    elif column == -1:
        draw.D.box("met4", x0 + 100, yc - TAB // 2, cx0 + INSET + 1000, yc + TAB // 2)
        via_row(x0 + edge, yc, horizontal=False)
    else:
        draw.D.box("met4", cx0 + MIM - INSET - 1000, yc - TAB // 2, x0 + PLATE - 100, yc + TAB // 2)
        via_row(x0 + PLATE - edge, yc, horizontal=False)


def via_row(xc, yc, horizontal):
    for i in range(-2, 3):
        if horizontal:
            draw.D.cut("via3", xc + VIA3_PITCH * i, yc, VIA3)
        else:
            draw.D.cut("via3", xc, yc + VIA3_PITCH * i, VIA3)


def build(path):
    # ---- Units ----
    for row in range(ROWS):
        for column in range(COLUMNS):
            core_unit(row, column, PATTERN[row][column])
    ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if row in (-1, ROWS) or column in (-1, COLUMNS)]
    for row, column in ring:
        ring_unit(row, column)

    # ---- VSS frame ----
    left, bottom = unit_origin(-1, -1)
    right, top = unit_origin(ROWS, COLUMNS)
    right, top = right + PLATE, top + PLATE
    inner_left, inner_bottom = left + PLATE, bottom + PLATE
    inner_right, inner_top = right - PLATE, top - PLATE
    draw.D.box("met3", left, bottom, right, inner_bottom)
    draw.D.box("met3", left, inner_top, right, top)
    draw.D.box("met3", left, inner_bottom, inner_left, inner_top)
    draw.D.box("met3", inner_right, inner_bottom, right, inner_top)

    # ---- Tracks and spines ----
    ip_spine = (left - SPINE_GAP - SPINE, left - SPINE_GAP)
    in_spine = (right + SPINE_GAP, right + SPINE_GAP + SPINE)
    for channel in range(ROWS + 1):
        ip, in_ = tracks(channel)
        draw.D.box("met4", ip_spine[0], ip[0], in_spine[0] - CLEAR, ip[1])
        draw.D.box("met4", ip_spine[1] + CLEAR, in_[0], in_spine[1], in_[1])
    ip_lowest, in_lowest = tracks(0)
    ip_highest, in_highest = tracks(ROWS)
    draw.D.box("met4", ip_spine[0], ip_lowest[0], ip_spine[1], ip_highest[1])
    draw.D.box("met4", in_spine[0], in_lowest[0], in_spine[1], in_highest[1])

    # ---- Port labels ----
    middle = (bottom + top) // 2
    draw.D.label("met4_lbl", "IP", (ip_spine[0] + ip_spine[1]) // 2, middle)
    draw.D.label("met4_lbl", "IN", (in_spine[0] + in_spine[1]) // 2, middle)
    draw.D.label("met3_lbl", "VSS", (left + inner_left) // 2, middle)

    draw.D.layout.write(path)
    box = draw.D.cell.dbbox()
    units = ROWS * COLUMNS + len(ring)
    print("cint: %.1f x %.1f um, %d MIM units, written to %s" % (box.width(), box.height(), units, path))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cint.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    draw.start("cint")
    build(out)
