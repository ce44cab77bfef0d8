"""integ1: sc1 over ota1 over sccmfb, joined in a channel on their left. Run with KLayout after sc1.py, ota1.py
and sccmfb.py (see the Makefile): it reads their GDS and finds their pins by label, so a redrawn part drops in."""
import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import PIN, Drawing  # noqa: E402

d = Drawing("integ1")
ly = d.layout
GAP = 8.0                                      # cell to cell, room for the twists
P = 1.0                                        # column pitch
H = 1.0                                        # a twist's vertical step


def load(name):
    """The part as a cell of this layout, with its pins {label: (metal, box)} in its own coordinates."""
    src = db.Layout()
    src.read(f"build/gds/{name}.gds")
    top = src.cell(name)
    cell = ly.create_cell(name)
    cell.copy_tree(top)
    pins = {}
    for metal, (layer, pin, text) in PIN.items():
        boxes = [s.dbox for s in top.shapes(src.layer(layer, pin)).each()]
        for s in top.shapes(src.layer(layer, text)).each():
            if s.is_text():
                at = db.DPoint(s.dtext.x, s.dtext.y)
                box = next((b for b in boxes if b.contains(at)), db.DBox(at.x - 0.2, at.y - 0.2, at.x + 0.2,
                                                                          at.y + 0.2))
                pins[s.text_string] = (metal, box)
    return cell, pins


# parts, bottom to top, each with its left edge at x = 0; nets as integ1 names them (xota vgn vgp ...)
PARTS = [("sccmfb", {"cmc": "cmg"}), ("ota1", {"inp": "vgn", "inn": "vgp"}), ("sc1", {})]
placed = {}                                    # name: (cell, trans, pins by integ1 net, box)
y = 0.0
for name, rename in PARTS:
    cell, pins = load(name)
    box = cell.dbbox()
    t = db.DTrans(-box.left, y - box.bottom)
    d.top.insert(db.DCellInstArray(cell.cell_index(), t))
    glob = {rename.get(p, p): (m, t * b) for p, (m, b) in pins.items()}
    placed[name] = (cell, t, glob, t * box)
    y = (t * box).top + GAP
gaps = {(lo, hi): (placed[lo][3].top + placed[hi][3].bottom) / 2
        for lo, hi in (("sccmfb", "ota1"), ("ota1", "sc1"))}

# Metal3 of the parts, to keep every stub clear of foreign wires
metal3 = db.Region()
for cell, t, _, _ in placed.values():
    metal3.insert(db.Region(cell.begin_shapes_rec(ly.layer(30, 0))).transformed(t.to_itype(ly.dbu)))
metal3.merge()


def taps(net):
    """(part, y, x of the pin's middle) of a net, top part first."""
    out = []
    for name in ("sc1", "ota1", "sccmfb"):
        pins = placed[name][2]
        if net in pins:
            metal, box = pins[net]
            if metal != "Metal3":
                raise SystemExit(f"integ1: {name}'s pin {net} is on {metal}; the channel lands on Metal3")
            out.append((name, box.center().y, box.center().x))
    return out


def stub(x_col, y_pin, x_pin, net):
    """Metal3 from a column to a pin, with a check that it passes no other wire of the part."""
    box = db.DBox(x_col - 0.2, y_pin - 0.2, x_pin, y_pin + 0.2)
    at = db.DBox(x_pin - 0.05, y_pin - 0.05, x_pin + 0.05, y_pin + 0.05)
    own = metal3.interacting(db.Region(at.to_itype(ly.dbu)))
    near = db.Region(box.to_itype(ly.dbu)).sized(int(0.21 / ly.dbu)) & (metal3 - own)
    if not near.is_empty():
        raise SystemExit(f"integ1: the stub of {net} at y = {y_pin:.2f} would pass another net's Metal3 near "
                         f"{near.bbox().to_dtype(ly.dbu)}")
    d.rect("Metal3", box.left, box.bottom, box.right, box.top)
    d.via("Metal3", "Metal4", x_col, y_pin)
    return x_pin - x_col


def column(x, y0, y1):
    d.rect("Metal4", x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)


# columns, left to right: vss shields around two matched pairs, then one a net
COLS = ["vsh0", "vgL", "vgR", "vsh1", "outL", "outR", "vsh2", "cmg", "vcm", "p1", "p1b", "p2", "p2b", "rst", "vdd",
        "vss"]
X0 = min(p[3].left for p in placed.values()) - 2.0 - (len(COLS) - 1) * P
col_x = {c: X0 + k * P for k, c in enumerate(COLS)}
assert max(col_x.values()) + 0.6 < min(p[3].left for p in placed.values())

for net in ["cmg", "vcm", "p1", "p1b", "p2", "p2b", "rst", "vdd", "vss"]:
    found = taps(net)
    xc = col_x[net]
    column(xc, found[0][1], found[-1][1])
    for _, yp, xp in found:
        stub(xc, yp, xp, net)


def pair(a, b, left, right):
    """Nets a and b on two columns, with twists in the gaps between the parts where the columns swap; of every
    choice of sides the one with the closest lengths (then the fewest twists). Returns the two lengths."""
    ta, tb = taps(a), taps(b)
    parts = [name for name, *_ in ta]
    assert parts == [name for name, *_ in tb]
    xl, xr = col_x[left], col_x[right]

    def lengths(sides):
        la = abs(ta[0][1] - ta[-1][1]) + sum(xp - (xl if s else xr) for s, (_, _, xp) in zip(sides, ta))
        lb = abs(tb[0][1] - tb[-1][1]) + sum(xp - (xr if s else xl) for s, (_, _, xp) in zip(sides, tb))
        twists = sum(s != t for s, t in zip(sides, sides[1:]))
        return la + twists * P, lb + twists * P, twists

    sides = min(itertools.product((True, False), repeat=len(parts)),
                key=lambda s: (round(abs(lengths(s)[0] - lengths(s)[1]), 3), lengths(s)[2]))
    # a on the left column where sides[k] is True
    for k, (name, ya, xpa) in enumerate(ta):
        stub(xl if sides[k] else xr, ya, xpa, a)
        stub(xr if sides[k] else xl, tb[k][1], tb[k][2], b)
    for found, on_left in ((ta, sides), (tb, [not s for s in sides])):
        x, top = (xl if on_left[0] else xr), found[0][1]
        for k in range(len(found) - 1):
            if on_left[k] == on_left[k + 1]:
                continue
            yt = gaps[parts[k + 1], parts[k]]
            x2 = xr if on_left[k] else xl
            # left to right on Metal3, right to left on Metal5: the two cross on different metals
            metal, cut = ("Metal3", ("Metal3", "Metal4")) if on_left[k] else ("Metal5", ("Metal4", "Metal5"))
            column(x, top, yt + H)
            for xv, yv in ((x, yt + H), (x2, yt - H)):
                d.via(*cut, xv, yv)
            d.rect(metal, x - 0.2, yt - 0.2, x + 0.2, yt + H + 0.2)
            d.rect(metal, min(x, x2) - 0.2, yt - 0.2, max(x, x2) + 0.2, yt + 0.2)
            d.rect(metal, x2 - 0.2, yt - H - 0.2, x2 + 0.2, yt + 0.2)
            x, top = x2, yt - H
        column(x, top, found[-1][1])
    return lengths(sides)


len_vg = pair("vgp", "vgn", "vgL", "vgR")
len_out = pair("outp", "outn", "outL", "outR")

# vss shields: from above the pairs down to sccmfb's vss track, where its stub joins them
y_top = max(taps(n)[0][1] for n in ("vgp", "vgn")) + 1.0
y_vss = taps("vss")[-1][1]
for c in ("vsh0", "vsh1", "vsh2"):
    column(col_x[c], y_top, y_vss)
    d.via("Metal3", "Metal4", col_x[c], y_vss)
d.rect("Metal3", col_x["vsh0"] - 0.2, y_vss - 0.2, col_x["vss"], y_vss + 0.2)

# ports, labelled on the parts' pins (the first part that has each), vbnc on a piece of its own (no part uses it)
PORTS = ["inp", "inn", "outp", "outn", "vrefp", "vrefn", "vcm", "vcmi", "vbp", "vbpc", "vbn", "vbnc", "p1", "p1b",
         "p1d", "p1db", "p2", "p2b", "dp", "dpb", "dn", "dnb", "rst", "rstb", "ch", "chb", "chx", "chxb", "vdd",
         "vss"]
for net in PORTS:
    hits = [placed[n][2][net] for n in ("sc1", "ota1", "sccmfb") if net in placed[n][2]]
    if hits:
        metal, box = hits[0]
        d.rect(metal, box.left, box.bottom, box.right, box.top)
        d.pin(metal, net, box.left, box.bottom, box.right, box.top)
    else:
        d.rect("Metal3", X0 - 3.0, 0.0, X0 - 2.0, 0.4)
        d.pin("Metal3", net, X0 - 3.0, 0.0, X0 - 2.0, 0.4)

print(f"integ1: vgp {len_vg[0]:.2f} um, vgn {len_vg[1]:.2f} um, {len_vg[2]} twist(s); "
      f"outp {len_out[0]:.2f} um, outn {len_out[1]:.2f} um, {len_out[2]} twist(s) (channel wiring)")
print(f"integ1: {d.top.dbbox().width():.1f} x {d.top.dbbox().height():.1f} um")
d.write("build/gds/integ1.gds")
