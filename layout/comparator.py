# ============================================================================
# comparator.py  --  layout of the comparator in SKY130
# ============================================================================
"""Draws the cell comparator with klayout.db shapes and writes its GDS.

    python layout/comparator.py build/gds/comparator.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import M, Mos, Row, strap_width, STRAP_SPACE  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Three rows stack bottom to top, mirrored about the signal axis X0 with
# IP's side (xp, outn, setb, Q) on the left and IN's side (xn, outp, rstb,
# QB, BS) on the right:
#   0 input pair as ABBAABBA between two dummies, tail halves at the ends
#   1 NMOS of the StrongARM, buffers, NAND gates and output inverters
#   2 PMOS of the same, with the reset switches next to the axis
# Each side's nets have met3 straps on their own side of the cell, and
# CMPCLK has its strap on the axis.

PORTS = "VDD VSS IP IN CMPCLK BS".split()

# ---- input pair ----
# Units of two 4 um fingers (S D S), so that xm1 and xm2 keep the
# schematic's finger width and merge back into one device each. The tail is
# split into two mirrored halves.
PAIR_WF = 4000
PAIR_L = 500
PAIR_UNITS = "ABBAABBA"


def pair_row():
    items = [Mos("xm0_a", "n", "tail", "CMPCLK", "VSS", 4000, 150, 1),
             Mos("dummy_l", "n", "VSS", "VSS", "VSS", PAIR_WF, PAIR_L, 1, dummy="left")]
    for k, unit in enumerate(PAIR_UNITS):
        if unit == "A":
            items.append(Mos("xm1_%d" % k, "n", "xp", "IP", "tail", PAIR_WF, PAIR_L, 2))
        else:
            items.append(Mos("xm2_%d" % k, "n", "xn", "IN", "tail", PAIR_WF, PAIR_L, 2))
    items += [Mos("dummy_r", "n", "VSS", "VSS", "VSS", PAIR_WF, PAIR_L, 1, dummy="right"),
              Mos("xm0_b", "n", "VSS", "CMPCLK", "tail", 4000, 150, 1)]
    return items


# ---- mirrored halves ----
# Each entry is (left device, right device) from the outside in, as (name,
# drain, gate, source, width). The right device is drawn with its columns
# swapped, so that its drain and source mirror the left one's.
LATCH_N = [
    (("xm30", "qd", "q", "VSS", 1), ("xm28", "BS", "qb", "VSS", 1)),
    (("xm22", "sq", "qb", "VSS", 1), ("xm26", "sqb", "q", "VSS", 1)),
    (("xm21", "q", "setb", "sq", 1), ("xm25", "qb", "rstb", "sqb", 1)),
    (("xm14", "setb", "outnb", "VSS", 1), ("xm18", "rstb", "outpb", "VSS", 1)),
    (("xm12", "outnb", "outn", "VSS", 0.42), ("xm16", "outpb", "outp", "VSS", 0.42)),
    (("xm3", "outn", "outp", "xp", 2), ("xm4", "outp", "outn", "xn", 2)),
]
LATCH_P = [
    (("xm29", "qd", "q", "VDD", 2), ("xm27", "BS", "qb", "VDD", 2)),
    (("xm20", "q", "qb", "VDD", 1), ("xm24", "qb", "q", "VDD", 1)),
    (("xm19", "q", "setb", "VDD", 1), ("xm23", "qb", "rstb", "VDD", 1)),
    (("xm13", "setb", "outnb", "VDD", 1), ("xm17", "rstb", "outpb", "VDD", 1)),
    (("xm11", "outnb", "outn", "VDD", 0.84), ("xm15", "outpb", "outp", "VDD", 0.84)),
    (("xm9", "xp", "CMPCLK", "VDD", 1), ("xm10", "xn", "CMPCLK", "VDD", 1)),
    (("xm7", "outn", "CMPCLK", "VDD", 1), ("xm8", "outp", "CMPCLK", "VDD", 1)),
    (("xm5", "outn", "outp", "VDD", 2), ("xm6", "outp", "outn", "VDD", 2)),
]


def mirrored(kind, pairs):
    left = [M(name, kind, d, g, s, w, 0.15) for (name, d, g, s, w), _ in pairs]
    right = [M(name, kind, s, g, d, w, 0.15) for _, (name, d, g, s, w) in pairs]
    return left + right[::-1]


ROWS = [
    Row("pair", "n", pair_row(), ("gap", 1 + len(PAIR_UNITS) // 2), "VSS"),
    Row("latch_n", "n", mirrored("n", LATCH_N), ("gap", len(LATCH_N) - 1), "VSS"),
    Row("latch_p", "p", mirrored("p", LATCH_P), ("gap", len(LATCH_P) - 1), "VDD"),
]

# Track order in each channel (channel k lies below row k, the last one above
# the top row). Mirrored nets sit in adjacent tracks, each side's nets in the
# same order. A stub crosses the tracks that lie between its device and its
# own track, so both sides then see the same crossings. In channel 0 xp and xn
# both span the row, and of the orders tried this one left the extracted cell
# the smallest offset (60 uV against 2.9 mV for the worst).
CHANNELS = [
    ([],
     ['tail', 'xp', 'xn', 'VSS']),
    (['CMPCLK', 'IP', 'IN'],
     ['VSS', 'qd', 'BS', 'q', 'qb', 'sq', 'sqb', 'setb', 'rstb', 'outnb', 'outpb', 'outn', 'outp', 'xp', 'xn']),
    (['outn', 'outp', 'outnb', 'outpb', 'setb', 'rstb', 'q', 'qb'],
     ['VDD', 'qd', 'BS', 'q', 'qb', 'setb', 'rstb', 'outnb', 'outpb', 'outn', 'outp', 'xp', 'xn']),
    (['outn', 'outp', 'outnb', 'outpb', 'setb', 'rstb', 'q', 'qb', 'CMPCLK'],
     []),
]

# met3 straps from the outside in on each side, and the one on the axis. VSS
# has one on each side.
STRAPS = {
    "left": ["VSS", "qd", "q", "setb", "outnb", "outn", "xp"],
    "right": ["VSS", "BS", "qb", "rstb", "outpb", "outp", "xn"],
    "axis": ["CMPCLK"],
}
SPINE_GAP = 2000


def derive():
    """The track lists that the rows need and the nets that need a strap."""
    chans = draw.channels(ROWS)
    count = {}
    for up, down in chans:
        for net in set(up) | set(down):
            count[net] = count.get(net, 0) + 1
    return chans, sorted(net for net in count if count[net] > 1)


def build(path):
    chans, need = derive()
    draw.check_channels(ROWS, CHANNELS)
    assert set(need) == {n for group in STRAPS.values() for n in group}, "straps: %s" % (
        set(need) ^ {n for group in STRAPS.values() for n in group})
    x_axis = 0

    # strap centres
    sx = {"CMPCLK": x_axis}
    x = min(row.extent(x_axis)[0] for row in ROWS) - SPINE_GAP
    for net in STRAPS["left"][::-1]:
        w = strap_width(net)
        sx[net] = x - w // 2
        x -= w + STRAP_SPACE
    right = {}
    x = max(row.extent(x_axis)[1] for row in ROWS) + SPINE_GAP
    for net in STRAPS["right"][::-1]:
        w = strap_width(net)
        right[net] = x + w // 2
        x += w + STRAP_SPACE
    for net in STRAPS["right"]:
        sx.setdefault(net, right[net])
    tracks, _ = draw.place(ROWS, CHANNELS, sx, x_axis)

    # second VSS strap
    # place() takes one strap for each net, so the VSS tracks are carried on
    # to the right-hand one here.
    w = draw.track_width("VSS")
    for yt, lo, hi in tracks["VSS"]:
        draw.D.box("met2", hi - 400, yt - w // 2, right["VSS"] + 400, yt + w // 2)
        draw.D.cut("via2", right["VSS"], yt, 200)

    # straps
    for net, xs in list(sx.items()) + [("VSS", right["VSS"])]:
        ys = [t[0] for t in tracks[net]]
        w = strap_width(net)
        draw.D.box("met3", xs - w // 2, min(ys) - 500, xs + w // 2, max(ys) + 500)

    # port labels
    draw.label_ports(PORTS, sx, tracks)
    draw.D.layout.write(path)
    bb = draw.D.cell.dbbox()
    print("comparator: %.1f x %.1f um, %d straps, written to %s" % (bb.width(), bb.height(), len(sx) + 1, path))


if __name__ == "__main__":
    if sys.argv[1:] == ["--plan"]:
        draw.print_plan(ROWS)
        print("straps:", derive()[1])
        sys.exit(0)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    draw.start("comparator")
    build(out)
