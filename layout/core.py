# ============================================================================
# core.py  --  layout of the core in SKY130
# ============================================================================
"""Draws the cell core with klayout.db shapes and writes its GDS.

    python layout/core.py build/gds/core.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Gap, M, R, Row, Mos, strap_width, STRAP_W, STRAP_SPACE  # noqa: E402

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
# The devices, rows and channels come from layout/draw.py.

PORTS = "VDD VSS TL TR SNS REF IP IN VCM IBGM IBCM CMFB CMC BOOSTN GATEN BOOSTP GATEP".split()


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

MIM = 30000          # cap_mim_m3_1 w = l = 30 um


def derive():
    """The track lists and straps that the rows need: (channels, straps)."""
    chans = draw.channels(ROWS)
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
    return chans, straps


def build(path):
    chans, straps = derive()
    draw.check_channels(ROWS, CHANNELS)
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
    tracks, y = draw.place(ROWS, CHANNELS, sx, x_axis)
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
    draw.D.box("met3", px0, py0, px1, py1)
    jumpers = {}
    yv = py0 + 1000
    for i in range(16):
        draw.D.cut("via3", cx0 + 2000 * i, yv, 200)
    draw.D.box("met4", sx["VSS"] - 400, yv - 300, cx0 + 30000 + 300, yv + 300)
    draw.D.cut("via3", sx["VSS"], yv, 200)
    jumpers["VSS"] = yv
    for net, by in caps.items():
        draw.D.box("capm", cx0, by, cx1, by + MIM)
        draw.D.box("met4", cx0 + 300, by + 300, cx1 - 300, by + MIM - 300)
        for i in range(15):
            for j in range(15):
                draw.D.cut("via3", cx0 + 1000 + 2000 * i, by + 1000 + 2000 * j, 200)
        yj = by + MIM // 2
        draw.D.box("met4", sx[net] - 400, yj - 300, cx0 + 1000, yj + 300)
        draw.D.cut("via3", sx[net], yj, 200)
        jumpers[net] = yj
    # straps
    for net in sx:
        ys = [t[0] for t in tracks.get(net, [])] + ([jumpers[net]] if net in jumpers else [])
        w = strap_width(net)
        draw.D.box("met3", sx[net] - w // 2, min(ys) - 500, sx[net] + w // 2, max(ys) + 500)
    # port labels
    draw.label_ports(PORTS, sx, tracks)
    draw.D.layout.write(path)
    bb = draw.D.cell.dbbox()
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
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    draw.start("core")
    build(out)
