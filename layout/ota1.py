"""ota1: the first integrator's chopper-stabilised OTA. Run with KLayout (see the Makefile)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mos_width, mosn  # noqa: E402

d = Drawing("ota1")

# Rows, bottom to top: the sinks' long halves (row B), channel B, the other NMOS (row A), channel A, the PMOS
# (row P), channel C, the PMOS sources (row Q).
# Channel A: the two nets of each differential pair on adjacent tracks between quiet ones, so that both see
# the same neighbours and nearly the same riser length; booster inputs f1/f2 apart from outputs gb1/gb2 (a
# Miller capacitance across the booster); the chopper clocks between vss and vdd. Shields vss2..vss6 and
# vdd2, vdd3 are strapped to vss and vdd at the left edge.
TRACKS = ["vss2", "m1", "m2", "cmg", "vss6", "gb1", "gb2", "vss3", "f1", "f2", "vss4", "g1", "g2", "vss5",
          "inp", "inn", "vss", "ch", "chx", "chb", "chxb", "vdd",
          "outp", "outn", "vbpc", "op", "on", "vdd3", "s1", "s2", "vbp", "ts", "vdd2"]
SHIELD = {"vss2": "vss", "vss3": "vss", "vss4": "vss", "vss5": "vss", "vss6": "vss", "vdd2": "vdd", "vdd3": "vdd"}
TRACKS_B = ["vss", "m1", "cmg", "m2"]          # channel B, strapped to channel A on Metal4 at the left edge
TRACKS_C = ["vdd", "s1", "s2", "vbp"]          # channel C, strapped on Metal4 through gaps in row P
PORTS = ["inp", "inn", "outp", "outn", "cmg", "vbp", "vbpc", "ch", "chb", "chx", "chxb", "vdd", "vss"]
YT0 = 8.0
track_y = {net: YT0 + k for k, net in enumerate(TRACKS)}
track_b = {net: -5.0 + k for k, net in enumerate(TRACKS_B)}
YU = YT0 + len(TRACKS) + 2.0                   # PMOS row
YB = -8.2                                      # row B
track_c = {net: YU + 7.5 + k for k, net in enumerate(TRACKS_C)}
YQ = YU + 7.5 + len(TRACKS_C) + 1.0            # row Q
GAP = 1.3                                      # active to active in a row
span = {}                                      # x reach of each track
span_b = {}
span_c = {}
straps = []


def reach(x, net, spans=span):
    lo, hi = spans.get(net, (x, x))
    spans[net] = (min(lo, x), max(hi, x))


def riser_up(x, y, net):
    """Row A: Metal2 from a landing point up to the net's track."""
    yt = track_y[net]
    reach(x, net)
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def riser_b(x, y, net):
    """Row B: Metal2 up to channel B."""
    yt = track_b[net]
    reach(x, net, span_b)
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def riser_q(x, y, net):
    """Row Q: Metal2 down to channel C."""
    yt = track_c[net]
    reach(x, net, span_c)
    d.rect("Metal2", x - 0.13, yt - 0.195, x + 0.13, y + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def riser_down(x, y, net):
    """PMOS row: Metal4 from a landing point down to the net's track, clear of row A's Metal2."""
    yt = track_y[net]
    reach(x, net)
    d.via("Metal2", "Metal4", x, y)
    d.rect("Metal4", x - 0.13, yt - 0.195, x + 0.13, y + 0.195)
    d.via("Metal3", "Metal4", x, yt)


def row(y0, kind, items, x, riser):
    """Place a row's taps and devices left to right; returns the x after the last."""
    tap = "ptap1" if kind == "nmos" else "ntap1"
    for it in items:
        if it[0] == "strap":                    # a free column for a Metal4 strap from channel C
            straps.append((x + 0.5, it[1]))
            x += 1.3
            continue
        if it[0] == "tap":
            d.device(tap, x, y0, w="1u", l="1u")
            d.via("Metal1", "Metal2", x + 0.5, y0 + 0.5)
            riser(x + 0.5, y0 + 0.5, it[1])
            x += 1.0 + GAP + 0.6
            continue
        w, l, ng, g, s, dr = it
        x += 0.6                                # gate landing left of the channel
        pts = mosn(d, kind, x, y0, w, l, ng)
        for (px, py), net in zip(pts, (g, s, dr)):
            riser(px, py, net)
        x += mos_width(l, ng) + GAP
    return x


def inter(pattern, a, b, tap=None, every=4):
    """Units of two devices in the order of a pattern of A and B, with a well tap after every few."""
    out = []
    for k, c in enumerate(pattern):
        out.append(a if c == "A" else b)
        if tap and k % every == every - 1 and k < len(pattern) - 1:
            out.append(("tap", tap))
    return out


ABBA = "ABBAABBAABBA"
SINK = "ABBA" * 5 + "AB"                       # 11 units a side

# PMOS row. Units: (w, l, ng, gate, source, drain)
DUMMY = (4, 0.375, 1, "ts", "ts", "ts")        # shorted: dropped in LVS
pair = ([("tap", "ts"), DUMMY]
        + inter("ABABBABA", (8, 0.375, 2, "g1", "ts", "f1"), (8, 0.375, 2, "g2", "ts", "f2"))
        + [DUMMY, ("tap", "ts")])
x = 1.0
x0_ts = x - 1.0
x = row(YU, "pmos", pair, x, riser_down)
x1_ts = x - GAP + 1.0
x += 3.0                                       # well to well, ts against vdd
x0_vdd = x - 1.0
cas = inter(ABBA, (20, 0.5, 4, "vbpc", "s1", "on"), (20, 0.5, 4, "vbpc", "s2", "op"), "vdd", 2)
pside = ([("tap", "vdd"), (50, 2, 10, "vbp", "vdd", "ts"), ("tap", "vdd"), ("strap", "vbp"), ("strap", "vdd")]
         + cas[:8] + [("strap", "s1"), ("strap", "s2")] + cas[8:]
         + [("tap", "vdd"), (2.5, 2, 1, "vbp", "vdd", "gb1"), (2.5, 2, 1, "vbp", "vdd", "gb2"),  # booster loads
            ("tap", "vdd"),
            (16, 0.3, 4, "chb", "op", "outp"), (16, 0.3, 4, "chb", "on", "outn"),    # output chopper TGs
            ("tap", "vdd"), (16, 0.3, 4, "chxb", "op", "outn"), (16, 0.3, 4, "chxb", "on", "outp"),
            ("tap", "vdd")])
x = row(YU, "pmos", pside, x, riser_down)
x1_vdd = x - GAP + 1.0
for xa, xb in ((x0_ts, x1_ts), (x0_vdd, x1_vdd)):
    d.rect("NWell", xa, YU - 1.2, xb, YU + 5.0 + 1.9)
xp_end = x

# row Q: the PMOS sources over the cascodes, ABBA
xq0 = straps[1][0] + 1.0
qrow = ([("tap", "vdd")] + inter(ABBA, (5, 2, 1, "vbp", "vdd", "s1"), (5, 2, 1, "vbp", "vdd", "s2"), "vdd")
        + [("tap", "vdd")])
x = row(YQ, "pmos", qrow, xq0 + 1.0, riser_q)
d.rect("NWell", xq0, YQ - 1.2, x - GAP + 1.0, YQ + 5.0 + 1.9)
for xs, net in straps:
    reach(xs, net, span_c)
    reach(xs, net)
    d.via("Metal3", "Metal4", xs, track_c[net])
    d.via("Metal3", "Metal4", xs, track_y[net])
    d.rect("Metal4", xs - 0.13, track_y[net] - 0.195, xs + 0.13, track_c[net] + 0.195)

# row A: input chopper under the pair, the sinks' upper halves (ABBA between sides), folding cascodes,
# boosters, output chopper NMOS
# a tap between chopper switches: each g riser then has vss, not another switch's clock, beside it
arow = [("tap", "vss"), (4, 0.3, 1, "ch", "inp", "g1"), ("tap", "vss"), (4, 0.3, 1, "ch", "inn", "g2"),
        ("tap", "vss"), (4, 0.3, 1, "chx", "inp", "g2"), ("tap", "vss"), (4, 0.3, 1, "chx", "inn", "g1"),
        ("tap", "vss")]
arow += inter(SINK, (5, 1, 1, "cmg", "m1", "f1"), (5, 1, 1, "cmg", "m2", "f2"), "vss")
arow += [("tap", "vss")]
arow += inter(ABBA, (5, 0.5, 1, "gb1", "f1", "on"), (5, 0.5, 1, "gb2", "f2", "op"), "vss")
arow += [("tap", "vss"), (3, 1, 1, "f1", "vss", "gb1"), (3, 1, 1, "f2", "vss", "gb2"),      # boosters
         ("tap", "vss"),
         (8, 0.3, 2, "ch", "op", "outp"), (8, 0.3, 2, "ch", "on", "outn"), ("tap", "vss"),
         (8, 0.3, 2, "chx", "op", "outn"), (8, 0.3, 2, "chx", "on", "outp"), ("tap", "vss")]
xa_end = row(0.0, "nmos", arow, 1.0, riser_up)

# row B: the sinks' long lower halves
brow = [("tap", "vss")] + inter(SINK, (2.5, 4, 1, "cmg", "vss", "m1"), (2.5, 4, 1, "cmg", "vss", "m2"), "vss", 3)
brow += [("tap", "vss")]
xb_end = row(YB, "nmos", brow, 1.0, riser_b)

# channel B to channel A
for k, net in enumerate(TRACKS_B):
    xs = -1.0 - k
    reach(xs, net, span_b)
    reach(xs, net)
    d.via("Metal3", "Metal4", xs, track_b[net])
    d.via("Metal3", "Metal4", xs, track_y[net])
    d.rect("Metal4", xs - 0.13, track_b[net] - 0.195, xs + 0.13, track_y[net] + 0.195)

# load capacitor beside the channel, top plate (TopMetal1) outp, bottom plate (Metal5) outn
XR = max(xp_end, xa_end, xb_end)
XC, YC = XR + 6.0, track_y["vss"]
d.device("cmim", XC, YC, w="14u", l="14u")
xt, yt = XC - 2.5, YC + 11.0
d.rect("TopMetal1", xt - 0.82, yt - 0.82, XC + 1.0, yt + 0.82)
d.topvia(xt, yt)
d.via("Metal4", "Metal5", xt, yt)
xb, yb = XC - 4.0, YC + 3.0
d.rect("Metal5", xb - 0.31, yb - 0.31, XC, yb + 0.31)
d.via("Metal4", "Metal5", xb, yb)
for xv, yv, net in ((xt, yt, "outp"), (xb, yb, "outn")):
    y = track_y[net]
    reach(xv, net)
    d.rect("Metal4", xv - 0.13, min(y, yv) - 0.195, xv + 0.13, max(y, yv) + 0.195)
    d.via("Metal3", "Metal4", xv, y)

# each track only as long as its risers reach (ports to their pins at the left edge)
for shield, net in SHIELD.items():
    span[shield] = (0.5, XR)
    y0, y1 = sorted((track_y[shield], track_y[net]))
    d.rect("Metal2", 0.37, y0 - 0.195, 0.63, y1 + 0.195)
    d.via("Metal2", "Metal3", 0.5, y0)
    d.via("Metal2", "Metal3", 0.5, y1)
for net, y in track_y.items():
    lo, hi = span[net]
    d.rect("Metal3", min(lo - 0.5, 0.0) if net in PORTS else lo - 0.5, y - 0.2, hi + 0.5, y + 0.2)
    if net in PORTS:
        d.pin("Metal3", net, 0.0, y - 0.2, 1.0, y + 0.2)
for tracks, spans in ((track_b, span_b), (track_c, span_c)):
    for net, y in tracks.items():
        lo, hi = spans[net]
        d.rect("Metal3", lo - 0.5, y - 0.2, hi + 0.5, y + 0.2)

d.write("build/gds/ota1.gds")
