"""sccmfb: the first integrator's switched-capacitor CMFB (ws = 8u, wr = 5.7u). Run with KLayout (see the
Makefile)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mos  # noqa: E402

d = Drawing("sccmfb")

# Metal3 tracks, bottom to top: cmc between two quiet nets; outp and outn between vss shields, two tracks
# apart (integ1 joins them as a matched pair, and that spacing lets it do so with equal lengths)
TRACKS = ["vss", "vdd", "rst", "p2b", "p2", "p1b", "p1", "vbn", "cmc", "vcm", "rp", "rn", "bp", "bn",
          "vsh", "outn", "vsh2", "outp", "vsh3"]
SHIELDS = ["vsh", "vsh2", "vsh3"]
PORTS = ["outp", "outn", "cmc", "vcm", "vbn", "p1", "p1b", "p2", "p2b", "rst", "vdd", "vss"]
YT0 = 3.0
track_y = {net: YT0 + k for k, net in enumerate(TRACKS)}
xmax = {}


def riser(x, y, net):
    """Metal2 from a device's landing point up to its net's track."""
    yt = track_y[net]
    xmax[net] = max(xmax.get(net, 0.0), x)
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


def short_mos(kind, x0, y0, w, l):
    """A minimum-length switch: source landed in place, drain brought out to the right above the channel
    (side by side, the two landing pads of an l = 0.13 um device are too close); the gate contact sits on a
    poly pad wider than the gate."""
    d.device(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=1)
    g0 = x0 + 0.34
    gc = round((g0 + l / 2) / 0.005) * 0.005
    d.rect("GatPoly", g0, y0 - 0.62, g0 + l, y0)
    d.rect("GatPoly", gc - 0.15, y0 - 0.6, gc + 0.15, y0 - 0.3)
    d.rect("Cont", gc - 0.08, y0 - 0.53, gc + 0.08, y0 - 0.37)
    xg = x0 - 0.55
    d.rect("Metal1", xg - 0.195, y0 - 0.645, gc + 0.13, y0 - 0.255)
    d.via("Metal1", "Metal2", xg, y0 - 0.45)
    xs, xd = x0 + 0.15, x0 + 0.15 + l + 0.38
    d.via("Metal1", "Metal2", xs, y0 + w / 2)
    yd = y0 + w + 0.55
    d.rect("Metal1", xd - 0.08, y0 + w / 2, xd + 0.08, yd + 0.195)
    xo = xd + 0.45
    d.rect("Metal1", xd - 0.08, yd - 0.195, xo, yd + 0.195)
    d.via("Metal1", "Metal2", xo, yd)
    return (xg, y0 - 0.45), (xs, y0 + w / 2), (xo, yd)


# switches (a, b, gate, gate complement), mirrored about xsrc: the p side left, the n side right
TG = {"s1": ("rp", "vbn", "p2", "p2b"), "s2": ("rn", "vbn", "p2", "p2b"), "s3": ("bp", "vcm", "p2", "p2b"),
      "s4": ("bn", "vcm", "p2", "p2b"), "s5": ("rp", "cmc", "p1", "p1b"), "s6": ("rn", "cmc", "p1", "p1b"),
      "s7": ("bp", "outp", "p1", "p1b"), "s8": ("bn", "outn", "p1", "p1b")}
ORDER_P, ORDER_N = ["s7", "s5", "s3", "s1"], ["s2", "s4", "s6", "s8"]
PITCH = 2.6


def tap(kind, x, net):
    d.device(kind, x, 0.0, w="1u", l="1u")
    d.via("Metal1", "Metal2", x + 0.5, 0.5)
    riser(x + 0.5, 0.5, net)


x = 3.0
tap("ptap1", x, "vss")
x += 2.4
for name in ORDER_P:
    a, b, g, _ = TG[name]
    for (px, py), net in zip(short_mos("nmos", x, 0.0, 0.5, 0.13), (g, a, b)):
        riser(px, py, net)
    x += PITCH
# reset preset: cmc held at vbn (w = 1u, l = 0.3u)
for (px, py), net in zip(mos(d, "nmos", x, 0.0, 1.0), ("rst", "vbn", "cmc")):
    riser(px, py, net)
x += PITCH + 0.2
for name in ORDER_N:
    a, b, g, _ = TG[name]
    for (px, py), net in zip(short_mos("nmos", x, 0.0, 0.5, 0.13), (g, a, b)):
        riser(px, py, net)
    x += PITCH
tap("ptap1", x - 0.6, "vss")
x += 3.6
xw0 = x - 1.0
tap("ntap1", x, "vdd")
x += 2.4
for name in ORDER_P + ORDER_N:
    a, b, _, gb = TG[name]
    for (px, py), net in zip(short_mos("pmos", x, 0.0, 0.5, 0.13), (gb, a, b)):
        riser(px, py, net)
    x += PITCH
tap("ntap1", x - 0.6, "vdd")
d.rect("NWell", xw0, -1.0, x + 1.4, 2.0)

# capacitors, mirrored about the centre: refresh, sense | sense, refresh. Each is landed from below: its
# bottom plate (Metal5) through a strap, its top plate (TopMetal1) through a strap and a TopVia1, then
# Metal4 down to the tracks.
YC = track_y[TRACKS[-1]] + 4.0
CAPS = [("crp", 5.7, "rp", "bp"), ("csp", 8.0, "cmc", "outp"), ("csn", 8.0, "cmc", "outn"),
        ("crn", 5.7, "rn", "bn")]
GAPC = 3.0
xc = 4.0
for k, (name, w, top, bot) in enumerate(CAPS):
    d.device("cmim", xc, YC, w=f"{w}u", l=f"{w}u")
    left = k < 2
    xb = xc + 1.5 if left else xc + w - 1.5           # bottom-plate strap on the outer side
    xt = xc + w - 1.6 if left else xc + 1.6           # top-plate strap on the inner side
    yb = YC - 1.6
    d.rect("Metal5", xb - 0.5, yb - 0.31, xb + 0.5, YC)
    d.via("Metal4", "Metal5", xb, yb)
    yt = YC - 1.6
    d.rect("TopMetal1", xt - 0.82, yt - 0.82, xt + 0.82, YC + 1.0)
    d.topvia(xt, yt)
    d.via("Metal4", "Metal5", xt, yt)
    for xv, yv, net in ((xb, yb, bot), (xt, yt, top)):
        d.rect("Metal4", xv - 0.2, track_y[net] - 0.195, xv + 0.2, yv + 0.195)
        d.via("Metal3", "Metal4", xv, track_y[net])
        xmax[net] = max(xmax.get(net, 0.0), xv)
    xc += w + GAPC

# vss shields strapped to vss at the left edge
y0, y1 = track_y["vss"], track_y[SHIELDS[-1]]
d.rect("Metal2", 0.37, y0 - 0.195, 0.63, y1 + 0.195)
x_end = max(xmax.values())
for net in ["vss"] + SHIELDS:
    d.via("Metal2", "Metal3", 0.5, track_y[net])
    if net != "vss":
        xmax[net] = x_end
for net, y in track_y.items():
    d.rect("Metal3", 0.0, y - 0.2, xmax[net] + 0.5, y + 0.2)
    if net in PORTS:
        d.pin("Metal3", net, 0.0, y - 0.2, 1.0, y + 0.2)

d.write("build/gds/sccmfb.gds")
