"""sc1: Cs1/Ci1 array and the first integrator's switches. Run with KLayout (see the Makefile)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, mos  # noqa: E402

d = Drawing("sc1")

# switch channel: one Metal3 track a net, bottom to top
TRACKS = ["vss", "vdd", "rstb", "rst", "dnb", "dn", "dpb", "dp", "p2b", "p2", "p1db", "p1d", "p1b", "p1",
          "vcmi", "vcm", "vrefn", "vrefp", "inn", "inp", "bn", "bp", "outn", "outp", "tn", "tp", "vgn", "vgp"]
YT0 = 9.0
track_y = {net: YT0 + k for k, net in enumerate(TRACKS)}
XL, XR = 0.0, 92.0
for net, y in track_y.items():
    d.rect("Metal3", XL, y - 0.2, XR, y + 0.2)
    d.pin("Metal3", net, XL, y - 0.2, XL + 1.0, y + 0.2)


def riser(x, y, net):
    """Metal2 from a device's landing point up to its net's track."""
    yt = track_y[net]
    d.rect("Metal2", x - 0.13, y - 0.195, x + 0.13, yt + 0.195)
    d.via("Metal2", "Metal3", x, yt)


# switches: (gate, a, b, width, fingers); transmission gates are an NMOS and a PMOS on the same a, b
NMOS = [("p1d", "inp", "bp", 6), ("p1d", "inn", "bn", 6), ("dp", "bp", "vrefp", 6), ("dp", "bn", "vrefn", 6),
        ("dn", "bp", "vrefn", 6), ("dn", "bn", "vrefp", 6), ("rst", "outp", "vcm", 2), ("rst", "outn", "vcm", 2),
        ("p1", "tp", "vcmi", 4), ("p1", "tn", "vcmi", 4), ("p2", "tp", "vgp", 4), ("p2", "tn", "vgn", 4),
        ("rst", "vgp", "vcmi", 1), ("rst", "vgn", "vcmi", 1)]
PMOS = [("p1db", "inp", "bp", 12, 2), ("p1db", "inn", "bn", 12, 2), ("dpb", "bp", "vrefp", 12, 2),
        ("dpb", "bn", "vrefn", 12, 2), ("dnb", "bp", "vrefn", 12, 2), ("dnb", "bn", "vrefp", 12, 2),
        ("rstb", "outp", "vcm", 4, 1), ("rstb", "outn", "vcm", 4, 1)]

x = 14.0
for i, (g, a, b, w) in enumerate(NMOS):
    if i % 4 == 0:
        d.device("ptap1", x, 0.0, w="1u", l="1u")
        d.via("Metal1", "Metal2", x + 0.5, 0.5)
        riser(x + 0.5, 0.5, "vss")
        x += 2.0
    pg, ps, pd = mos(d, "nmos", x, 0.0, w)
    for (px, py), net in ((pg, g), (ps, a), (pd, b)):
        riser(px, py, net)
    x += 2.2

x += 3.0
nwell_x0 = x - 1.2
for i, (g, a, b, w, ng) in enumerate(PMOS):
    if i % 2 == 0:
        d.device("ntap1", x, 0.0, w="1u", l="1u")
        d.via("Metal1", "Metal2", x + 0.5, 0.5)
        riser(x + 0.5, 0.5, "vdd")
        x += 2.2
    pg, ps, pd = mos(d, "pmos", x, 0.0, w, ng=ng)
    for (px, py), net in ((pg, g), (ps, a), (pd, b)):
        riser(px, py, net)
    x += 3.0
d.rect("NWell", nwell_x0, -1.2, x, 7.2)

# capacitor array: 250 fF units, common centroid (each type point-symmetric about the centre), a dummy ring
# A = Ci1p (vgp, outp), B = Ci1n, C = Cs1p (tp, bp), D = Cs1n; top plate (TopMetal1) first, as in the netlist
CORE = ["ABABBABA", "BABCDABA", "ABDCCDBA", "ABADCBAB", "ABABBABA"]
TOPNET = {"A": "vgp", "B": "vgn", "C": "tp", "D": "tn"}
BOTNET = {"A": "outp", "B": "outn", "C": "bp", "D": "bn"}
LANE = {"vgp": 0, "vgn": 1, "tp": 2, "tn": 3, "outp": 4, "outn": 5, "bp": 6, "bn": 7}
PX, PY = 15.0, 24.4
XA, YA = 12.0, 40.0
NR, NC = len(CORE) + 2, len(CORE[0]) + 2


def lane_y(row, net):
    """Metal4 track of a net in the channel above a row."""
    return YA + row * PY + 13.46 + 1.0 + 1.2 * LANE[net]


def lane_x(net):
    return XA - 2.0 - LANE[net]


reach = {}                                   # (channel, net): rightmost via on its lane
for r in range(NR):
    for c in range(NC):
        ux, uy = XA + c * PX, YA + r * PY
        d.device("cmim", ux, uy, w="12.86u", l="12.86u")
        kind = CORE[r - 1][c - 1] if 0 < r < NR - 1 and 0 < c < NC - 1 else None
        if kind is None:
            # dummy: plates shorted
            d.rect("Metal5", ux + 8.0, uy + 13.0, ux + 10.0, uy + 15.2)
            d.rect("TopMetal1", ux + 8.0, uy + 12.0, ux + 10.0, uy + 15.32)
            d.topvia(ux + 9.0, uy + 14.5)
            continue
        ty = lane_y(r, TOPNET[kind])
        d.rect("TopMetal1", ux + 8.0, uy + 12.0, ux + 10.0, ty + 0.82)
        d.topvia(ux + 9.0, ty)
        d.via("Metal4", "Metal5", ux + 9.0, ty)
        reach[r, TOPNET[kind]] = max(reach.get((r, TOPNET[kind]), 0.0), ux + 9.0)
        by = lane_y(r - 1, BOTNET[kind])
        d.rect("Metal5", ux + 1.5, by - 0.31, ux + 2.5, uy - 0.5)
        d.via("Metal4", "Metal5", ux + 2.0, by)
        reach[r - 1, BOTNET[kind]] = max(reach.get((r - 1, BOTNET[kind]), 0.0), ux + 2.0)

# dummy ring on vss: TopMetal1 straps along the outer rows and columns, down to the vss track
XE, YE = XA + (NC - 1) * PX, YA + (NR - 1) * PY
for y in (YA, YE):
    d.rect("TopMetal1", XA + 3.0, y + 5.0, XE + 5.0, y + 7.0)
for x in (XA, XE):
    d.rect("TopMetal1", x + 3.0, YA + 5.0, x + 5.0, YE + 7.0)
d.rect("TopMetal1", XA + 3.0, track_y["vss"] - 0.82, XA + 5.0, YA + 7.0)
d.topvia(XA + 4.0, track_y["vss"])
d.via("Metal3", "Metal5", XA + 4.0, track_y["vss"])

for net in LANE:
    xv = lane_x(net)
    rows = [r for r in range(NR - 1) if (r, net) in reach]
    for r in rows:
        y = lane_y(r, net)
        d.rect("Metal4", xv - 0.25, y - 0.25, reach[r, net] + 0.5, y + 0.25)
        d.via("Metal2", "Metal4", xv, y)
    d.rect("Metal2", xv - 0.2, track_y[net] - 0.2, xv + 0.2, lane_y(max(rows), net) + 0.2)
    d.via("Metal2", "Metal3", xv, track_y[net])

d.write("build/gds/sc1.gds")
