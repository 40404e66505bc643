# ============================================================================
# isrc_sense.py  --  layout of the sense source and its trim DAC
# ============================================================================
"""Draws the cell isrc_sense with klayout.db shapes and writes its GDS.

    python layout/isrc_sense.py build/gds/isrc_sense.gds

build() also draws isrc_drive, which is the same source at five fingers a unit.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import M, Mos, Row, strap_width, STRAP_SPACE  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows stack bottom to top, centred on x = 0:
#    1 NMOS logic: cascode gate select, steering switches, drivers
#    2 PMOS logic: cascode gate select, drivers
#    3 and up: cascodes, the fixed part's split around the DAC's
#    then the unit array, one finger width and length throughout
# Every unit of the fixed part and of the DAC is one cell of the array, each
# bit's units placed in pairs mirrored through the array's centre. A
# single-finger dummy tied to VDD closes each end of every array row. Nets in
# more than one channel get a met3 strap left of the rows, and VDD also gets
# met3 straps across the array so that no unit sees the drop along a track.

UNIT_W = 8              # finger width, um
UNIT_L = 4
CASCODE_L = 0.5

# bit: (units, series units, finger width); a series stack is one unit's
# fraction, widened for body effect
BITS = {
    7: (16, 1, 8), 6: (8, 1, 8), 5: (4, 1, 8), 4: (2, 1, 8), 3: (1, 1, 8),
    2: (1, 2, 8.352), 1: (1, 4, 8.544), 0: (1, 8, 8.6),
}
FIXED_UNITS = 117


class Source:
    """Port names and the sizes that differ between the two scales."""

    def __init__(self, name, fingers, out, other, select, switch_w, switch_nf, gate_driver_n, gate_driver_p,
                 grid, aspect, cascode_rows, wide):
        self.name, self.fingers = name, fingers
        self.out, self.other, self.select = out, other, select
        self.switch_w, self.switch_nf = switch_w, switch_nf
        self.gate_driver_n, self.gate_driver_p = gate_driver_n, gate_driver_p
        self.grid, self.aspect, self.cascode_rows = grid, aspect, cascode_rows
        self.wide = wide

    @property
    def ports(self):
        return ["VDD", "VSS", "VPS", "VPC", self.out, self.other, self.select] + ["T%d" % k for k in range(8)]


SENSE = Source("isrc_sense", fingers=1, out="A", other="B", select="SEL",
               switch_w=10, switch_nf=2, gate_driver_n=0.5, gate_driver_p=1,
               grid=(9, 18), aspect=3.5, cascode_rows=2, wide=600)


# ----------------------------------------------------------------------------
# Units and their places
# ----------------------------------------------------------------------------
def units():
    """{group: [(name, drain, source, finger width)]}, each entry one unit."""
    groups = {"fix": [("xp_fix_%d" % k, "sfix", "VDD", UNIT_W) for k in range(FIXED_UNITS)]}
    for bit, (count, series, width) in BITS.items():
        if series == 1:
            groups[bit] = [("xp_b%d_%d" % (bit, k), "s%d" % bit, "VDD", width) for k in range(count)]
            continue
        stack = []
        for k in range(series):
            drain = "s%d" % bit if k == series - 1 else "s%d_%d" % (bit, k + 1)
            source = "VDD" if k == 0 else "s%d_%d" % (bit, k)
            stack.append(("xp_b%d_%d" % (bit, k), drain, source, width))
        groups[bit] = stack
    return groups


def placement(rows, cols, aspect):
    """{(row, col): group}. Each bit takes pairs mirrored through the centre, chosen to spread it.

    aspect is the row pitch over the column pitch, so that spread is judged in um.
    """
    distance = lambda a, b: math.hypot((a[0] - b[0]) * aspect, a[1] - b[1])
    assert rows * cols == FIXED_UNITS + sum(c * s for c, s, _ in BITS.values())
    mirror = lambda cell: (rows - 1 - cell[0], cols - 1 - cell[1])
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    pairs = []
    for r in range(rows):
        for c in range(cols):
            if (r, c) < mirror((r, c)):
                pairs.append((r, c))
    pairs.sort(key=lambda p: (distance(p, centre), p))
    place = {}
    # The odd unit of the fixed part shares the innermost pair with T3.
    inner = pairs.pop(0)
    place[inner], place[mirror(inner)] = 3, "fix"
    # The series stacks and the small bits keep to the middle rows; T7 and T6
    # spread over the whole array.
    order = [(7, None), (6, None), (5, 0.5), (4, 0.25), (0, 0.5), (1, 0.5), (2, 0.25)]
    for bit, reach in order:
        count, series, _ = BITS[bit]
        need = count * series // 2
        chosen = []
        for _ in range(need):
            free = [p for p in pairs if reach is None or abs(p[0] - centre[0]) <= reach * rows / 2 + 0.5]
            cells = [q for pair in chosen for q in (pair, mirror(pair))]

            def spread(p):
                near = min((distance(a, b) for a in (p, mirror(p)) for b in cells), default=0)
                return (-near, distance(p, centre), p)

            best = min(free, key=spread)
            pairs.remove(best)
            chosen.append(best)
            place[best] = place[mirror(best)] = bit
    for p in pairs:
        place[p] = place[mirror(p)] = "fix"
    return place


def array_rows(source):
    rows, cols = source.grid
    place = placement(rows, cols, source.aspect)
    pool = units()
    taken = {group: 0 for group in pool}
    out = []
    for r in range(rows):
        dummy_l = Mos("xp_dummy_%dl" % r, "p", "VDD", "VDD", "VDD", UNIT_W * 1000, UNIT_L * 1000, 1, dummy="left")
        dummy_r = Mos("xp_dummy_%dr" % r, "p", "VDD", "VDD", "VDD", UNIT_W * 1000, UNIT_L * 1000, 1, dummy="right")
        items = [dummy_l]
        for c in range(cols):
            group = place[(r, c)]
            name, drain, src, width = pool[group][taken[group]]
            taken[group] += 1
            items.append(M(name, "p", drain, "VPS", src, width * source.fingers, UNIT_L, source.fingers))
        items.append(dummy_r)
        out.append(Row("array_%d" % r, "p", items, len(items) // 2, "VDD"))
    assert all(taken[g] == len(pool[g]) for g in pool)
    return out, place


# ----------------------------------------------------------------------------
# Cascodes and logic
# ----------------------------------------------------------------------------
def cascode_rows(source, width):
    """Cascode fingers in rows no wider than the array; the fixed part's fills round the DAC's."""
    f = source.fingers
    dac = []
    for bit in range(7, -1, -1):
        count, series, _ = BITS[bit]
        dac.append(("xp_b%dc" % bit, "s%d" % bit, "g%d" % bit, count * f if series == 1 else f))
    pitch = (CASCODE_L * 1000 + draw.SD) / 1000
    total = sum(n for *_, n in dac) + FIXED_UNITS * f
    per_row = math.ceil(total / source.cascode_rows)
    assert per_row * pitch < width, "cascode rows wider than the array"
    rows, left, k = [], FIXED_UNITS * f, 0
    for r in range(source.cascode_rows):
        share = dac[r::source.cascode_rows]
        room = max(0, min(left, per_row - sum(n for *_, n in share)))
        left -= room
        halves = [room // 2, room - room // 2]
        items = []
        if halves[0]:
            items.append(M("xp_fixc_%d" % k, "p", "drn", "VPC", "sfix", UNIT_W * halves[0], CASCODE_L, halves[0]))
            k += 1
        for name, src, gate, n in share:
            items.append(M(name, "p", "drn", gate, src, UNIT_W * n, CASCODE_L, n))
        if halves[1]:
            items.append(M("xp_fixc_%d" % k, "p", "drn", "VPC", "sfix", UNIT_W * halves[1], CASCODE_L, halves[1]))
            k += 1
        rows.append(Row("cascode_%d" % r, "p", items, len(items) // 2, "VDD"))
    assert left == 0, "fixed cascode fingers left over"
    return rows


def logic_rows(source):
    out, other, sel = source.out, source.other, source.select
    wn, wp = source.gate_driver_n, source.gate_driver_p
    n_select = [M("xn_g%d" % k, "n", "g%d" % k, "T%d" % k, "VPC", 0.42, 0.15) for k in range(8)]
    p_select = [M("xp_g%d" % k, "p", "g%d" % k, "T%d" % k, "VDD", 0.42, 0.15) for k in range(8)]
    n_logic = [
        M("xn_sa", "n", "drn", "ga", out, source.switch_w, 0.15, source.switch_nf),
        M("xn_sb", "n", "drn", "gb", other, source.switch_w, 0.15, source.switch_nf),
        M("xn_in1", "n", "ctl_n", sel, "VSS", 0.5, 0.15),
        M("xn_in2", "n", "ctl_p", "ctl_n", "VSS", 0.5, 0.15),
        M("xn_naa", "n", "ga_n", "ctl_n", "na_x", 1, 0.15),
        M("xn_nab", "n", "na_x", "gb", "VSS", 1, 0.15),
        M("xn_nba", "n", "gb_n", "ctl_p", "nb_x", 1, 0.15),
        M("xn_nbb", "n", "nb_x", "ga", "VSS", 1, 0.15),
        M("xn_ba1", "n", "ga_m", "ga_n", "VSS", 0.5, 0.15),
        M("xn_ba2", "n", "ga", "ga_m", "VSS", wn, 0.15),
        M("xn_bb1", "n", "gb_m", "gb_n", "VSS", 0.5, 0.15),
        M("xn_bb2", "n", "gb", "gb_m", "VSS", wn, 0.15),
    ]
    p_logic = [
        M("xp_in1", "p", "ctl_n", sel, "VDD", 1, 0.15),
        M("xp_in2", "p", "ctl_p", "ctl_n", "VDD", 1, 0.15),
        M("xp_naa", "p", "ga_n", "ctl_n", "VDD", 1, 0.15),
        M("xp_nab", "p", "ga_n", "gb", "VDD", 1, 0.15),
        M("xp_nba", "p", "gb_n", "ctl_p", "VDD", 1, 0.15),
        M("xp_nbb", "p", "gb_n", "ga", "VDD", 1, 0.15),
        M("xp_ba1", "p", "ga_m", "ga_n", "VDD", 1, 0.15),
        M("xp_ba2", "p", "ga", "ga_m", "VDD", wp, 0.15),
        M("xp_bb1", "p", "gb_m", "gb_n", "VDD", 1, 0.15),
        M("xp_bb2", "p", "gb", "gb_m", "VDD", wp, 0.15),
    ]
    n_items, p_items = n_select + n_logic, p_select + p_logic
    return [Row("logic_n", "n", n_items, len(n_items) // 2, "VSS"),
            Row("logic_p", "p", p_items, len(p_items) // 2, "VDD")]


# ----------------------------------------------------------------------------
# Channels and straps
# ----------------------------------------------------------------------------
def net_order(source):
    first = ["VDD", "VSS", "VPS", "VPC", "drn", source.out, source.other, source.select]
    return lambda net: (first.index(net) if net in first else len(first), net)


def plan(rows, source):
    """Track order of each channel, and the nets that need a met3 strap."""
    key = net_order(source)
    chans = [(sorted(up, key=key), sorted(down, key=key)) for up, down in draw.channels(rows)]
    seen = {}
    for k, (up, down) in enumerate(chans):
        for side, nets in (("up", up), ("down", down)):
            for net in nets:
                seen.setdefault(net, set()).add((k, side))
    straps = sorted((n for n in seen if len(seen[n]) > 1 or n in ("VDD", "VSS", "VPS", "VPC")), key=key)
    return chans, straps


def widths(source):
    """Track and strap widths, with the output current's nets and the VDD strap widened."""
    heavy = ("drn", source.out, source.other)
    draw.WIDE.clear()
    draw.WIDE.update({net: source.wide for net in heavy})
    track = draw.track_width

    def strap(net):
        return max(source.wide, strap_width(net)) if net in heavy + ("VDD",) else strap_width(net)

    return track, strap


def via2_array(x, ys, width):
    """More via2 cuts round the one that place() drops where a wide track meets its strap."""
    n = 2 * ((width - 400) // 800) + 1
    offsets = [400 * (k - n // 2) for k in range(n)]
    for y in ys:
        for dx in offsets:
            for dy in offsets:
                if dx or dy:
                    draw.D.cut("via2", x + dx, y + dy, 200)


def build(source, path):
    draw.start(source.name)
    track, strap = widths(source)
    logic = logic_rows(source)
    array, place = array_rows(source)
    width = array[0].extent(0)[1] - array[0].extent(0)[0]
    rows = logic + cascode_rows(source, width) + array
    chans, straps = plan(rows, source)
    draw.check_channels(rows, chans)
    x = min(row.extent(0)[0] for row in rows) - 3000
    sizes = [strap(n) for n in straps]
    x -= sum(sizes) + STRAP_SPACE * (len(sizes) - 1)
    sx = {}
    for net, w in zip(straps, sizes):
        sx[net] = x + w // 2
        x += w + STRAP_SPACE
    tracks, _ = draw.place(rows, chans, sx)
    for net in straps:
        ys = [t[0] for t in tracks[net]]
        w, tw = strap(net), track(net)
        end = max(500, tw // 2 + 100)
        draw.D.box("met3", sx[net] - w // 2, min(ys) - end, sx[net] + w // 2, max(ys) + end)
        if min(w, tw) >= 1200:
            for y in ys:
                draw.D.box("met2", sx[net] - w // 2, y - tw // 2, sx[net] + w // 2, y + tw // 2)
            via2_array(sx[net], ys, min(w, tw))

    # VDD straps across the array
    below = rows[len(rows) - len(array) - 1].top
    vdd = [t for t in tracks["VDD"] if t[0] > below]
    lo, hi = array[0].extent(0)
    for xs in range(lo + 2000, hi - 1000, 20000):
        for yt, a, b in vdd:
            if a + 300 <= xs <= b - 300:
                draw.D.cut("via2", xs, yt, 200)
        draw.D.box("met3", xs - 500, min(t[0] for t in vdd) - 500, xs + 500, max(t[0] for t in vdd) + 500)

    # port labels
    draw.label_ports(source.ports, sx, tracks)
    draw.D.layout.write(path)
    bb = draw.D.cell.dbbox()
    print("%s: %.1f x %.1f um, %d rows, %d straps, written to %s"
          % (source.name, bb.width(), bb.height(), len(rows), len(straps), path))
    return place


def show(place, rows, cols):
    label = lambda g: "F" if g == "fix" else str(g)
    for r in range(rows - 1, -1, -1):
        print(" ".join(label(place[(r, c)]) for c in range(cols)))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/isrc_sense.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    place = build(SENSE, out)
    if "--show" in sys.argv:
        show(place, *SENSE.grid)
