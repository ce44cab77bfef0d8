"""Drawing primitives on the IHP SG13G2 layers for the layout scripts (klayout.db, um units)."""
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0),
}
PIN = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25), "Metal4": (50, 2, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def device(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, bottom, top, x, y):
        """Stacked single cuts from metal `bottom` up to metal `top`, with pads of minimum area."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        for i in range(i0, i1):
            self.rect(CUTS[METALS[i]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], x - 0.195, y - 0.195, x + 0.195, y + 0.195)

    def topvia(self, x, y):
        """Metal5 to TopMetal1."""
        self.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def pin(self, metal, name, x0, y0, x1, y1):
        layer, pin, text = PIN[metal]
        self.top.shapes(self.layout.layer(layer, pin)).insert(db.DBox(x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(layer, text)).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def write(self, path):
        self.layout.write(path)


def mos(d, kind, x0, y0, w, l=0.3, ng=1):
    """A kit MOS at (x0, y0) with its gate contact below the channel, brought out on Metal1 to the left.
    Returns the Metal2 landing points (x, y) of gate, source and drain; with two fingers the outer strips
    (source) are joined on Metal1 above the channel."""
    d.device(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=ng)
    pitch = l + 0.38                           # strip to strip
    gates = [x0 + 0.34 + i * pitch for i in range(ng)]
    for g in gates:
        d.rect("GatPoly", g, y0 - 0.62, g + l, y0)
    if ng > 1:
        d.rect("GatPoly", gates[0], y0 - 0.62, gates[-1] + l, y0 - 0.32)
    gc = gates[0] + l / 2
    d.rect("Cont", gc - 0.08, y0 - 0.53, gc + 0.08, y0 - 0.37)
    xg = x0 - 0.55
    d.rect("Metal1", xg - 0.195, y0 - 0.645, gc + 0.13, y0 - 0.255)
    strips = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
    if ng > 1:
        top = y0 + w / ng
        for s in strips[::2]:
            d.rect("Metal1", s - 0.08, top - 0.1, s + 0.08, top + 0.56)
        d.rect("Metal1", strips[0] - 0.08, top + 0.3, strips[-1] + 0.08, top + 0.56)
    yv = y0 + min(0.5, w / ng / 2)
    d.via("Metal1", "Metal2", xg, y0 - 0.45)
    d.via("Metal1", "Metal2", strips[0], yv)
    d.via("Metal1", "Metal2", strips[1], yv)
    return (xg, y0 - 0.45), (strips[0], yv), (strips[1], yv)


def mosn(d, kind, x0, y0, w, l, ng=1):
    """A kit MOS of any finger count, gate brought out as in mos(). Sources are joined on Metal1 above the
    channel, drains on Metal2 across it. Returns the Metal2 landing points (x, y) of gate, source and drain."""
    d.device(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=ng)
    pitch = l + 0.38
    h = w / ng
    gates = [x0 + 0.34 + i * pitch for i in range(ng)]
    for g in gates:
        d.rect("GatPoly", g, y0 - 0.62, g + l, y0)
    if ng > 1:
        d.rect("GatPoly", gates[0], y0 - 0.62, gates[-1] + l, y0 - 0.32)
    gc = round((gates[0] + l / 2) / 0.005) * 0.005   # on the 5 nm grid
    d.rect("Cont", gc - 0.08, y0 - 0.53, gc + 0.08, y0 - 0.37)
    xg = x0 - 0.55
    d.rect("Metal1", xg - 0.195, y0 - 0.645, gc + 0.13, y0 - 0.255)
    d.via("Metal1", "Metal2", xg, y0 - 0.45)
    strips = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
    top = y0 + h
    if ng > 1:
        for s in strips[::2]:
            d.rect("Metal1", s - 0.08, top - 0.1, s + 0.08, top + 0.56)
        d.rect("Metal1", strips[0] - 0.08, top + 0.3, strips[-1 - ng % 2] + 0.08, top + 0.56)
    ys, yd = y0 + 0.5, top - 0.5
    d.via("Metal1", "Metal2", strips[0], ys)
    drains = strips[1::2]
    for s in drains:
        d.via("Metal1", "Metal2", s, yd)
    if len(drains) > 1:
        d.rect("Metal2", drains[0], yd - 0.195, drains[-1], yd + 0.195)
    return (xg, y0 - 0.45), (strips[0], ys), (strips[1], yd)


def mos_width(l, ng):
    """Active width of a kit MOS."""
    return ng * (l + 0.38) + 0.3


def mos1(d, kind, x0, y0, w, l, side):
    """A single-finger kit MOS with its active's lower left corner at (x0, y0), gate contacted beyond the
    channel's `side` ("top" or "bottom") and brought out on Metal1 to the left; source (left strip) and
    drain (right strip) landed on Metal2 at the same end, so that all three risers leave on one side.
    Returns the Metal2 landing points (x, y) of gate, source and drain."""
    d.device(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=1)
    g = x0 + 0.34
    gc = round((g + l / 2) / 0.005) * 0.005       # on the 5 nm grid
    xg = x0 - 0.55
    if side == "top":
        y1 = y0 + w
        yc, ys = y1 + 0.45, y1 - 0.5
        d.rect("GatPoly", g, y1, g + l, y1 + 0.62)
        d.rect("Metal1", xg - 0.195, y1 + 0.255, gc + 0.13, y1 + 0.645)
    else:
        yc, ys = y0 - 0.45, y0 + 0.5
        d.rect("GatPoly", g, y0 - 0.62, g + l, y0)
        d.rect("Metal1", xg - 0.195, y0 - 0.645, gc + 0.13, y0 - 0.255)
    d.rect("Cont", gc - 0.08, yc - 0.08, gc + 0.08, yc + 0.08)
    d.via("Metal1", "Metal2", xg, yc)
    xs, xd = x0 + 0.15, x0 + l + 0.53
    d.via("Metal1", "Metal2", xs, ys)
    d.via("Metal1", "Metal2", xd, ys)
    return (xg, yc), (xs, ys), (xd, ys)
