"""ota1: the first integrator's chopper-stabilised OTA. Run with KLayout (see the Makefile)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mos_width, mosn  # noqa: E402

d = Drawing("ota1")

# routing channel between the NMOS row (below) and the PMOS row (above): one Metal3 track a net
# Each differential pair's tracks mirror about its group's centre, and each group lies between two supply
# tracks (shields vss2 and vdd2 are strapped to vss and vdd at the left edge). Booster inputs f1/f2 and
# outputs gb1/gb2 are kept apart (a Miller capacitance across the booster); the chopper clocks run alone.
TRACKS = ["vss2", "gb1", "m1", "f1", "g1", "inp", "cmg", "inn", "g2", "f2", "m2", "gb2", "vss",
          "ch", "chx", "chb", "chxb",
          "vdd", "outp", "op", "s1", "vbpc", "ts", "vbp", "s2", "on", "outn", "vdd2"]
SHIELD = {"vss2": "vss", "vdd2": "vdd"}
PORTS = ["inp", "inn", "outp", "outn", "cmg", "vbp", "vbpc", "ch", "chb", "chx", "chxb", "vdd", "vss"]
YT0 = 8.0
track_y = {net: YT0 + k for k, net in enumerate(TRACKS)}
YU = YT0 + len(TRACKS) + 2.0                   # PMOS row
span = {}                                      # x reach of each track


def reach(x, net):
    lo, hi = span.get(net, (x, x))
    span[net] = (min(lo, x), max(hi, x))

GAP = 1.3                                      # active to active in a row


def riser_up(x, y, net):
    """NMOS row: Metal2 from a landing point up to the net's track."""
    yt = track_y[net]
    reach(x, net)
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def riser_down(x, y, net):
    """PMOS row: Metal4 from a landing point down to the net's track, clear of the NMOS row's Metal2."""
    yt = track_y[net]
    reach(x, net)
    d.via("Metal2", "Metal4", x, y)
    d.rect("Metal4", x - 0.13, yt - 0.195, x + 0.13, y + 0.195)
    d.via("Metal3", "Metal4", x, yt)


def row(y0, kind, items, x, riser):
    """Place a row's taps and devices left to right; returns the x after the last."""
    tap = "ptap1" if kind == "nmos" else "ntap1"
    for it in items:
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
pside = ([("tap", "vdd"), (50, 2, 10, "vbp", "vdd", "ts"),                      # tail, 5 um fingers
          (2.5, 2, 1, "vbp", "vdd", "gb1"), (2.5, 2, 1, "vbp", "vdd", "gb2"), ("tap", "vdd")]
         + inter("ABBAABBAABBA", (5, 2, 1, "vbp", "vdd", "s1"), (5, 2, 1, "vbp", "vdd", "s2"), "vdd")
         + [("tap", "vdd")]
         + inter("ABBAABBAABBA", (20, 0.5, 4, "vbpc", "s1", "on"), (20, 0.5, 4, "vbpc", "s2", "op"), "vdd", 2)
         + [("tap", "vdd"),
            (16, 0.3, 4, "chb", "op", "outp"), (16, 0.3, 4, "chb", "on", "outn"),    # output chopper TGs
            ("tap", "vdd"), (16, 0.3, 4, "chxb", "op", "outn"), (16, 0.3, 4, "chxb", "on", "outp"), ("tap", "vdd")])
x = row(YU, "pmos", pside, x, riser_down)
x1_vdd = x - GAP + 1.0
for xa, xb in ((x0_ts, x1_ts), (x0_vdd, x1_vdd)):
    d.rect("NWell", xa, YU - 1.2, xb, YU + 5.0 + 1.9)
xp_end = x

# NMOS row: input chopper under the pair, then the sinks (self-cascode units, ABBA between sides)
SINK = ("ABBA" * 5 + "AB")
nside = [("tap", "vss"), (4, 0.3, 1, "ch", "inp", "g1"), (4, 0.3, 1, "ch", "inn", "g2"),
         (4, 0.3, 1, "chx", "inp", "g2"), (4, 0.3, 1, "chx", "inn", "g1"), ("tap", "vss")]
for k, c in enumerate(SINK):
    f, m = ("f1", "m1") if c == "A" else ("f2", "m2")
    nside += [(5, 1, 1, "cmg", m, f), (2.5, 4, 1, "cmg", "vss", m)]
    if k % 4 == 3:
        nside.append(("tap", "vss"))
nside += [("tap", "vss")]
nside += inter("ABBAABBAABBA", (5, 0.5, 1, "gb1", "f1", "on"), (5, 0.5, 1, "gb2", "f2", "op"))  # folding cascodes
nside += [("tap", "vss"), (3, 1, 1, "f1", "vss", "gb1"), (3, 1, 1, "f2", "vss", "gb2"),      # boosters
          ("tap", "vss"),
          (8, 0.3, 2, "ch", "op", "outp"), (8, 0.3, 2, "ch", "on", "outn"),
          (8, 0.3, 2, "chx", "op", "outn"), (8, 0.3, 2, "chx", "on", "outp"), ("tap", "vss")]
xn_end = row(0.0, "nmos", nside, 1.0, riser_up)

# load capacitor beside the channel, top plate (TopMetal1) outp, bottom plate (Metal5) outn
XR = max(xp_end, xn_end)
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
    d.rect("Metal3", 0.0 if net in PORTS else lo - 0.5, y - 0.2, hi + 0.5, y + 0.2)
    if net in PORTS:
        d.pin("Metal3", net, 0.0, y - 0.2, 1.0, y + 0.2)

d.write("build/gds/ota1.gds")
