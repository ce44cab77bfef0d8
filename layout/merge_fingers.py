"""merge_fingers: a cell's extracted netlist with each set of parallel MOS fingers as one instance.

    python3 layout/merge_fingers.py build/extracted/ota1.spice build/merged/ota1.spice
"""
import os
import re
import sys
from decimal import Decimal

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
KIT = {"ng": Decimal(1), "z1": Decimal("0.34e-6"), "z2": Decimal("0.38e-6"), "wmin": Decimal("0.15e-6")}
AS_FLOOR = Decimal("1e-50")

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SUFFIXES = [(12, "t"), (9, "g"), (6, "meg"), (3, "k"), (0, ""), (-3, "m"), (-6, "u"), (-9, "n"),
            (-12, "p"), (-15, "f"), (-18, "a")]


class NetlistError(Exception):
    pass


def number(text):
    m = NUMBER.fullmatch(text)
    if not m:
        raise ValueError(text)
    return Decimal(m.group(1)).scaleb(SCALE[m.group(2).lower()] if m.group(2) else 0)


def spice(x):
    if x == 0:
        return "0"
    for exp, suffix in SUFFIXES:
        if abs(x) >= Decimal(1).scaleb(exp):
            break
    text = format(x.scaleb(-exp).normalize(), "f")
    return (text.rstrip("0").rstrip(".") if "." in text else text) + suffix


def kit_junctions(w, ng, z1, z2, wmin):
    # what the kit's sg13_lv subcircuit computes when as = 0 (sg13g2_moslv_mod.lib)
    wf = max(w / ng, wmin)
    if ng % 2:
        k = (ng - 1) / 2
        area, perimeter = wf * (z1 + k * z2), 2 * (wf * (k + 1) + z1 + k * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    k = max(ng - 2, 0) / 2
    return {"as": wf * (2 * z1 + k * z2), "ad": wf * z2 / 2 * ng,
            "ps": 2 * (wf * (2 + k) + 2 * z1 + k * z2), "pd": (wf + z2) * ng}


class Mos:
    def __init__(self, tokens, raw, where):
        self.raw = raw
        self.name, self.d, self.g, self.s, self.b, self.model = tokens[:6]
        self.order, self.values, self.text = [], {}, {}
        for token in tokens[6:]:
            key, eq, text = token.partition("=")
            key = key.lower()
            if not eq or not key or key in self.values:
                raise NetlistError(f"{where}: parameter '{token}' of {self.name}")
            try:
                self.values[key] = number(text)
            except ValueError:
                raise NetlistError(f"{where}: value '{token}' of {self.name} is not a number")
            self.order.append(key)
            self.text[key] = text
        for key in ("w", "l"):
            if key not in self.values or self.values[key] <= 0:
                raise NetlistError(f"{where}: {self.name} has no {key} above zero")
        for key in ("ng", "m"):
            if self.values.get(key, 1) < 1 or self.values.get(key, 1) % 1:
                raise NetlistError(f"{where}: {self.name} has {key} = {self.values[key]}")

    def key(self):
        # fingers in parallel: the same model, gate, bulk, the same pair of diffusion nets in either
        # order, and every parameter but the junctions equal
        rest = tuple(sorted((k, v) for k, v in self.values.items() if k not in JUNCTIONS + ("m",)))
        return (self.model, self.g, self.b, frozenset((self.d, self.s)), rest)

    def junctions(self):
        # a finger given as = 0 is simulated with the kit's own values, ad and pd too
        if self.values.get("as", 0) <= AS_FLOOR:
            p = dict(KIT, **{k: v for k, v in self.values.items() if k in KIT})
            return kit_junctions(self.values["w"], p["ng"], p["z1"], p["z2"], p["wmin"])
        return {k: self.values.get(k, Decimal(0)) for k in JUNCTIONS}


def merged_line(fingers):
    # m copies, not ng fingers: the kit divides the outer fringe capacitance by ng (cfrw in
    # sg13g2_moslv_parm.lib), so ng = n would keep one finger's fringe of n. Junction charge is linear in
    # area and perimeter, so each copy takes the fingers' mean, each finger's on its own nets.
    sides = [(f.d, f.s) for f in fingers]
    d, s = max(sides, key=sides.count)
    first = fingers[0]
    copies = sum(f.values.get("m", Decimal(1)) for f in fingers)
    total = {k: Decimal(0) for k in JUNCTIONS}
    for f in fingers:
        for k, v in f.junctions().items():
            total[SWAPPED[k] if f.d != d else k] += v * f.values.get("m", Decimal(1))
    values = {k: (v / copies).quantize(Decimal("1e-21")) for k, v in total.items()}
    values["m"] = copies
    order = [k for k in first.order if k != "m"]
    order = order[:order.index("l") + 1] + ["m"] + order[order.index("l") + 1:]
    order += [k for k in JUNCTIONS if k not in order]
    params = " ".join(f"{k}={spice(values[k]) if k in values else first.text[k]}" for k in order)
    return f"{first.name} {d} {first.g} {s} {first.b} {first.model} {params}"


def logical_lines(text, source):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*") or not lines[-1][1].strip():
                raise NetlistError(f"{source}, line {number_}: a continuation with nothing to continue")
            lines[-1][1] += " " + raw[1:]
            lines[-1][2].append(raw)
        else:
            lines.append([number_, raw, [raw]])
    return lines


def merge(text, source, tool="layout/merge_fingers.py"):
    """Returns the merged netlist and the MOS counts before and after."""
    out, groups, subckt, ended, before = [], {}, None, False, 0
    for where, line, raw in logical_lines(text, source):
        where = f"{source}, line {where}"
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if not tokens or word.startswith("*"):
            out.append(raw)
            continue
        if ended:
            raise NetlistError(f"{where}: '{line.strip()}' after .ends")
        if word == ".subckt":
            if subckt or len(tokens) < 2:
                raise NetlistError(f"{where}: a second or unnamed .subckt")
            subckt = tokens[1]
            out.append(raw)
            continue
        if subckt is None:
            raise NetlistError(f"{where}: '{line.strip()}' before any .subckt")
        if word == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != subckt):
                raise NetlistError(f"{where}: '{line.strip()}' does not end {subckt}")
            ended = True
            out.append(raw)
        elif word[0] == "x":
            positional = [t for t in tokens if "=" not in t]
            if tokens[:len(positional)] != positional or len(positional) < 3:
                raise NetlistError(f"{where}: instance '{line.strip()}'")
            if positional[-1] not in MOS:
                out.append(raw)
                continue
            if len(positional) != 6:
                raise NetlistError(f"{where}: {tokens[0]} has {len(positional) - 2} terminals, not 4")
            mos = Mos(tokens, raw, where)
            before += 1
            if mos.key() in groups:
                groups[mos.key()].append(mos)
            else:
                groups[mos.key()] = [mos]
                out.append(mos.key())
        elif word[0] in "cr" and len(tokens) >= 4:
            try:
                number(tokens[3])
            except ValueError:
                raise NetlistError(f"{where}: value of '{line.strip()}'")
            out.append(raw)
        else:
            raise NetlistError(f"{where}: cannot read '{line.strip()}'")
    if subckt is None:
        raise NetlistError(f"{source}: no .subckt")
    if not ended:
        raise NetlistError(f"{source}: no .ends of {subckt}")
    if not before:
        raise NetlistError(f"{source}: no {' or '.join(MOS)} instance")
    lines = [f"* generated by {tool} from {source}: {before} MOS fingers as {len(groups)} instances; "
             "do not edit"]
    for item in out:
        if isinstance(item, tuple):
            fingers = groups[item]
            lines.append("\n".join(fingers[0].raw) if len(fingers) == 1 else merged_line(fingers))
        else:
            lines.append("\n".join(item))
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if os.path.exists(target):
        os.remove(target)
    try:
        with open(source) as f:
            text, before, after = merge(f.read(), source)
    except (OSError, UnicodeDecodeError, NetlistError) as exc:
        print(f"merge_fingers: {exc}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target + ".tmp", "w") as f:
        f.write(text)
    os.replace(target + ".tmp", target)
    print(f"{target}: {before} MOS fingers as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
