"""ota1: the first integrator's chopper-stabilised OTA. Run with KLayout (see the Makefile)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mos1, mos_width, mosn  # noqa: E402

d = Drawing("ota1")

# Two rows of tall single-finger units (the sinks' short lower halves in five-finger units) about one
# channel of Metal3 tracks: the NMOS (row A) hang from the channel's lower edge with all three contacts at
# their top, the PMOS (row P) stand on its upper edge with all three at their bottom. Magic extracts each
# finger as one transistor, so the fingers are as wide as the models allow: the kit's PMOS need a steeply
# higher |Vgs| for the same current density above 15 um a finger (l = 0.5u: +4 mV at 15 um, +33 mV at
# 20 um, +125 mV at 30 um against 5 um fingers, tt), so no PMOS finger is wider than 16 um. The NMOS carry
# smoothly more current per um as their fingers widen, which moves the sinks off bias's vbn replica (5 and
# 2.5 um fingers) and the output common mode with them (-42 to -49 mV with two fingers a side); 9.2 and
# 2.75 um fingers keep the sinks within 6 mV of it (design notes, Layout).
# The channel: the two nets of each differential pair on adjacent tracks between quiet ones, so that both
# see the same neighbours and nearly the same riser length; booster inputs f1/f2 apart from outputs gb1/gb2
# (a Miller capacitance across the booster); the chopper clocks between vss and vdd. Shields vss2..vss6 and
# vdd2, vdd3 are strapped to vss and vdd at the left edge.
TRACKS = ["vss2", "m1", "m2", "cmg", "vss6", "gb1", "gb2", "vss3", "f1", "f2", "vss4", "g1", "g2", "vss5",
          "inp", "inn", "vss", "ch", "chx", "chb", "chxb", "vdd",
          "outp", "outn", "vbpc", "op", "on", "vdd3", "s1", "s2", "vbp", "ts", "vdd2"]
SHIELD = {"vss2": "vss", "vss3": "vss", "vss4": "vss", "vss5": "vss", "vss6": "vss", "vdd2": "vdd", "vdd3": "vdd"}
PORTS = ["inp", "inn", "outp", "outn", "cmg", "vbp", "vbpc", "ch", "chb", "chx", "chxb", "vdd", "vss"]
YT0 = 2.5                                      # lowest track
track_y = {net: YT0 + k for k, net in enumerate(TRACKS)}
YA = 0.0                                       # top of row A's actives
YU = YT0 + len(TRACKS) + 2.0                   # bottom of row P's actives
GAP = 1.3                                      # active to active in a row
span = {}                                      # x reach of each track


def reach(x, net):
    lo, hi = span.get(net, (x, x))
    span[net] = (min(lo, x), max(hi, x))


def riser_up(x, y, net):
    """Row A: Metal2 from a landing point up to the net's track."""
    yt = track_y[net]
    reach(x, net)
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def riser_down(x, y, net):
    """Row P: Metal4 from a landing point down to the net's track, clear of row A's Metal2."""
    yt = track_y[net]
    reach(x, net)
    d.via("Metal2", "Metal4", x, y)
    d.rect("Metal4", x - 0.13, yt - 0.195, x + 0.13, y + 0.195)
    d.via("Metal3", "Metal4", x, yt)


def row(kind, items, x):
    """Place a row's taps and units left to right; returns the x after the last and the row's height.
    Taps are columns of the row's full height, so that every part of every diffusion is within 20 um of one
    (LU.a, LU.b)."""
    top = kind == "nmos"
    h = max(it[0] / (it[5] if len(it) > 5 else 1) for it in items if it[0] != "tap")
    tap = "ptap1" if top else "ntap1"
    riser = riser_up if top else riser_down
    for it in items:
        if it[0] == "tap":
            y0 = YA - h if top else YU
            d.device(tap, x, y0, w="1u", l=f"{h}u")
            yl = YA - 0.5 if top else YU + 0.5
            d.via("Metal1", "Metal2", x + 0.5, yl)
            riser(x + 0.5, yl, it[1])
            x += 1.0 + GAP + 0.6
            continue
        w, l, g, s, dr = it[:5]
        ng = it[5] if len(it) > 5 else 1
        x += 0.6                                # gate landing left of the channel
        if ng == 1:
            pts = mos1(d, kind, x, YA - w if top else YU, w, l, "top" if top else "bottom")
        else:                                   # short fingers, gate and source joined below and above
            pts = mosn(d, kind, x, YA - w / ng, w, l, ng)
        for (px, py), net in zip(pts, (g, s, dr)):
            riser(px, py, net)
        x += mos_width(l, ng) + GAP
    return x, h


def inter(pattern, a, b, tap=None, every=4):
    """Units of two devices in the order of a pattern of A and B, with a well tap after every few."""
    out = []
    for k, c in enumerate(pattern):
        out.append(a if c == "A" else b)
        if tap and k % every == every - 1 and k < len(pattern) - 1:
            out.append(("tap", tap))
    return out


# Row P. Units: (w, l, gate, source, drain), one finger each unless a finger count follows.
# The input pair, 2 x 16 um a side in ABBA between shorted dummies (dropped in LVS), in its own well at ts.
DUMMY = (16, 0.375, "ts", "ts", "ts")
pair = ([("tap", "ts"), DUMMY]
        + inter("ABBA", (16, 0.375, "g1", "ts", "f1"), (16, 0.375, "g2", "ts", "f2"))
        + [DUMMY, ("tap", "ts")])
x = 1.0
x0_ts = x - 1.0
x, hp = row("pmos", pair, x)
x1_ts = x - GAP + 1.0
x += 3.0                                       # well to well, ts against vdd
x0_vdd = x - 1.0
pside = ([("tap", "vdd")] + [(12.5, 2, "vbp", "vdd", "ts")] * 4 + [("tap", "vdd")]             # tail
         + inter("ABBA", (15, 2, "vbp", "vdd", "s1"), (15, 2, "vbp", "vdd", "s2"))              # sources
         + [("tap", "vdd")]
         + inter("ABBA" * 4, (15, 0.5, "vbpc", "s1", "on"), (15, 0.5, "vbpc", "s2", "op"), "vdd")  # cascodes
         + [("tap", "vdd"), (2.5, 2, "vbp", "vdd", "gb1"), (2.5, 2, "vbp", "vdd", "gb2"),    # booster loads
            ("tap", "vdd"),
            (16, 0.3, "chb", "op", "outp"), (16, 0.3, "chb", "on", "outn"),                  # output chopper TGs
            ("tap", "vdd"), (16, 0.3, "chxb", "op", "outn"), (16, 0.3, "chxb", "on", "outp"),
            ("tap", "vdd")])
x, hq = row("pmos", pside, x)
x1_vdd = x - GAP + 1.0
for xa, xb, h in ((x0_ts, x1_ts, hp), (x0_vdd, x1_vdd, hq)):
    d.rect("NWell", xa, YU - 1.2, xb, YU + h + 1.0)
xp_end = x

# Row A: input chopper under the pair with a vss tap between switches (each g riser then has vss, not
# another switch's clock, beside it), the sinks' upper halves as six units a side in ABBA ABBA ABBA, their
# lower halves as two five-finger units a side in ABBA, folding cascodes ABBA, boosters, output chopper NMOS.
# The lower halves' units are 22 um wide, so each needs a tap on both sides to keep its middle within 20 um
# of one (LU.b).
arow = [("tap", "vss"), (4, 0.3, "ch", "inp", "g1"), ("tap", "vss"), (4, 0.3, "ch", "inn", "g2"),
        ("tap", "vss"), (4, 0.3, "chx", "inp", "g2"), ("tap", "vss"), (4, 0.3, "chx", "inn", "g1"),
        ("tap", "vss")]
arow += inter("ABBA" * 3, (9.165, 1, "cmg", "m1", "f1"), (9.165, 1, "cmg", "m2", "f2"), "vss", 6) + [("tap", "vss")]
arow += inter("ABBA", (13.75, 4, "cmg", "vss", "m1", 5), (13.75, 4, "cmg", "vss", "m2", 5), "vss", 1)
arow += [("tap", "vss")]
arow += inter("ABBA", (15, 0.5, "gb1", "f1", "on"), (15, 0.5, "gb2", "f2", "op")) + [("tap", "vss")]
arow += [(3, 1, "f1", "vss", "gb1"), (3, 1, "f2", "vss", "gb2"), ("tap", "vss"),             # boosters
         (8, 0.3, "ch", "op", "outp"), (8, 0.3, "ch", "on", "outn"), ("tap", "vss"),
         (8, 0.3, "chx", "op", "outn"), (8, 0.3, "chx", "on", "outp"), ("tap", "vss")]
xa_end, ha = row("nmos", arow, 1.0)

# load capacitor beside the channel, top plate (TopMetal1) outp, bottom plate (Metal5) outn
XR = max(xp_end, xa_end)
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

d.write("build/gds/ota1.gds")
