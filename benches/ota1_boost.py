"""ota1_boost: the return ratio of each of OTA1's gain-boost loops, from the netlist that signoff supplies.
Prints, per loop, chopper state and network, the gain at the lowest frequency, the unity-gain frequency
and the phase margin, then pm_deg, the smallest margin, with the gain and UGF of that loop beside it."""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/ota1_boost.sp"
SCHEMATIC = os.path.join(ROOT, "cells", "ota1.sp")
CELL = "ota1"
CUT_CELL = "ota1_boost_cut"

# each booster's output net, and the drain and source of the folding cascode whose gates it drives
LOOPS = {"gb1": ("on", "f1"), "gb2": ("op", "f2")}
STATES = (0, 1)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class BoostError(Exception):
    pass


# --- the cut: cascode gates moved onto a port of their own ----------------------------------------

def subckt(text, name):
    """(ports, lines, parameters) of one .subckt in a netlist, continuation lines joined and inline comments
    dropped; a missing or doubled one fails."""
    found, current = [], None
    for line in text.replace("\r", "").replace("\n+", " ").split("\n"):
        line = re.split(r";|\s\$\s", line)[0]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            current = ([word.lower() for word in words[2:] if "=" not in word], [],
                       [word for word in words[2:] if "=" in word])
            found.append(current)
        elif head == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    if len(found) != 1:
        raise BoostError(f"the netlist holds {len(found)} subcircuits {name}, not one")
    return found[0]


def spice_number(word):
    try:
        return model_params.spice_number(word)
    except model_params.ModelError as error:
        raise BoostError(str(error))


def mos(words):
    """(drain, gate, source, bulk, model, {parameter: value}) of a kit MOS instance, else None."""
    if words[0][0] not in "xX" or len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    options = {}
    for word in words[6:]:
        if "=" not in word:
            raise BoostError(f"{words[0]}: '{word}' after the model is not a parameter")
        key, value = word.split("=", 1)
        options[key.lower()] = value
    return (*[node.lower() for node in words[1:5]], words[5].lower(), options)


def fingers_and_width(options, name):
    """Fingers (ng times m) and total width in um (w is the whole device's, times m) of one MOS."""
    try:
        ng = int(spice_number(options.get("ng", "1")))
        m = int(spice_number(options.get("m", "1")))
        width = spice_number(options["w"]) * 1e6
    except KeyError:
        raise BoostError(f"{name} has no width")
    return ng * m, round(width * m, 4)


def cut(text, loops=LOOPS, cell=CELL, name=CUT_CELL):
    """The cell with the gate of every MOS whose gate is a loop's net moved onto a new port, NET + 'g'.
    The net itself becomes a port too (the booster's drain, its load and the net's wiring stay on it).
    Returns (subcircuit text, {net: (fingers, width_um)}). Fails unless each net is in the cell, touched
    only by MOS terminals and capacitors, its moved gates are exactly the folding cascode's (NMOS, drain
    and source as given), and a device still drives it."""
    ports, lines, parameters = subckt(text, cell)
    nodes = set(ports)
    for line in lines:
        nodes.update(word.lower() for word in line.split()[1:] if "=" not in word)
    moved = {net: [0, 0.0] for net in loops}
    driven = {net: 0 for net in loops}
    out = []
    for line in lines:
        words = line.split()
        device = mos(words)
        touched = [net for net in loops if net in (word.lower() for word in words[1:])]
        if device is None:
            if touched and not (words[0][0] in "cC" and len(words) == 4):
                raise BoostError(f"{words[0]} ({' '.join(words[1:])}) touches {touched[0]} and is neither a MOS "
                                 f"nor a capacitor: which side of the cut it belongs to is not known")
            out.append(line)
            continue
        drain, gate, source, bulk, model, options = device
        if gate in loops:
            want_drain, want_source = loops[gate]
            if "nmos" not in model or {drain, source} != {want_drain, want_source} or gate in (drain, source, bulk):
                raise BoostError(f"{words[0]} has its gate on {gate} but is not a folding cascode "
                                 f"({model}, {drain} {source}; expected NMOS between {want_drain} and {want_source})")
            fingers, width = fingers_and_width(options, words[0])
            moved[gate][0] += fingers
            moved[gate][1] += width
            words[2] = gate + "g"
        for net in loops:
            if net in (drain, source):
                driven[net] += 1
        out.append(" ".join(words))
    for net in loops:
        if net not in nodes:
            raise BoostError(f"the net {net} is not in {cell}")
        if net in ports:
            raise BoostError(f"{net} is a port of {cell}: the cut would reach outside the cell")
        if net + "g" in nodes:
            raise BoostError(f"{cell} already has a net {net}g")
        if moved[net][0] == 0:
            raise BoostError(f"no gate of {cell} is on {net}")
        if driven[net] == 0:
            raise BoostError(f"no device of {cell} drives {net}")
    extra = [word for net in loops for word in (net, net + "g")]
    header = " ".join([".subckt", name, *ports, *extra, *parameters])
    text = "\n".join([header, *out, f".ends {name}"]) + "\n"
    return text, {net: tuple(value) for net, value in moved.items()}


def checked_cut(netlist_text, schematic_text, loops=LOOPS):
    """The cut of the supplied netlist, whose moved fingers and widths must equal the schematic's."""
    text, moved = cut(netlist_text, loops)
    _, expected = cut(schematic_text, loops)
    for net in loops:
        (fingers, width), (want_fingers, want_width) = moved[net], expected[net]
        if fingers != want_fingers or abs(width - want_width) > 1e-3 * want_width:
            raise BoostError(f"the cut on {net} moved {fingers} gates of {width:.3f} um in all; the schematic "
                             f"has {want_fingers} fingers of {want_width:.3f} um")
    return text, moved


# --- the loop's figures from its return ratio -----------------------------------------------------

def read_response(path):
    """(frequency, complex T) from an ngspice wrdata file of one complex vector: f, Re, Im a line."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError:
        raise BoostError(f"{path} was not written")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BoostError(f"{path} holds a line that is not three numbers")
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise BoostError(f"{path} is not a table of frequency, real and imaginary part")
    freq, t = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if not np.all(np.isfinite(data)) or not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise BoostError(f"{path} holds a non-finite value or frequencies that do not rise")
    return freq, t


def loop_figures(freq, t, label):
    """Gain at the lowest frequency, unity-gain frequency and phase margin of a return ratio T (negative
    feedback: T real and positive at low frequency). A loop whose |T| does not start above 1, end below 1
    and cross 1 exactly once, or whose feedback is not negative at low frequency, fails in words."""
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise BoostError(f"{label}: T has a phase of {phase[0]:.1f} deg at {freq[0]:.3g} Hz: not negative feedback")
    above = mag_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not above[0]:
        raise BoostError(f"{label}: |T| is {mag_db[0]:.2f} dB at {freq[0]:.3g} Hz, under 1: the loop has no gain "
                         f"to margin ({len(crossings)} crossings of 1 above it)")
    if above[-1]:
        raise BoostError(f"{label}: |T| is still {mag_db[-1]:.2f} dB at {freq[-1]:.3g} Hz: its crossing is not in the sweep")
    if len(crossings) != 1:
        where = ", ".join(f"{freq[i] / 1e6:.4g} MHz" for i in crossings)
        raise BoostError(f"{label}: |T| crosses 1 {len(crossings)} times ({where}): no single phase margin")
    i = crossings[0]
    share = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    log_f = math.log10(freq[i]) + share * (math.log10(freq[i + 1]) - math.log10(freq[i]))
    phase_u = phase[i] + share * (phase[i + 1] - phase[i])
    # the phase is unwrapped from the lowest frequency, where it lies within +-90 deg
    return {"gain_db": float(mag_db[0]), "ugf_mhz": float(10 ** log_f / 1e6), "pm_deg": float(180.0 + phase_u)}


# --- the bench ------------------------------------------------------------------------------------

NETWORKS = ("closed", "open")


def compose(header, netlist, cut_path):
    """The deck with signoff's models and cells, and the cut cell beside them."""
    try:
        text = model_params.compose_deck(DECK, header, netlist, {"ota1", "sccmfb", "bias", "tg", "swn", "sc1",
                                                                 "sc2", "adder"})
    except model_params.ModelError as error:
        raise BoostError(str(error))
    lines = text.split("\n")
    return "\n".join(lines[:3] + [f'.include "{cut_path}"'] + lines[3:])


def simulate(deck_text, folder):
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise BoostError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    if error := model_params.SPICE_ERROR.search(log):
        raise BoostError(f"ngspice: '{error[0].strip()}'; see {folder}/run.log")


def smallest(loops):
    """The key of the loop with the smallest phase margin."""
    if not loops:
        raise BoostError("no loop was measured")
    return min(loops, key=lambda key: loops[key]["pm_deg"])


def main():
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"ota1_boost: {missing} is not set: run under signoff")
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        with open(SCHEMATIC) as handle:
            schematic_text = handle.read()
        cut_text, moved = checked_cut(netlist_text, schematic_text)
        cut_path = os.path.join(folder, f"{CUT_CELL}.sp")
        with open(cut_path, "w") as handle:
            handle.write(cut_text)
        print("ota1_boost: cut at " + ", ".join(f"{net} ({fingers} cascode gates, {width:.2f} um)"
                                                  for net, (fingers, width) in moved.items()))
        simulate(compose(header, netlist, cut_path), folder)
    except (BoostError, OSError) as error:
        sys.exit(f"ota1_boost: {error}")

    loops, failed = {}, []
    for network in NETWORKS:
        for net in LOOPS:
            for state in STATES:
                key = f"{net}_{state}_{network}"
                try:
                    freq, t = read_response(os.path.join(folder, f"boost_{network}_{net}_{state}.txt"))
                    loops[key] = loop_figures(freq, t, f"{net}, chopper state {state}, {network} network")
                except BoostError as error:
                    failed.append(str(error))
                    continue
                for name, value in loops[key].items():
                    print(f"{name}_{key} = {value:.4g}")
    if failed:
        for line in failed:
            print(f"ota1_boost: {line}")
        sys.exit(f"ota1_boost: {len(failed)} of {len(NETWORKS) * len(LOOPS) * len(STATES)} loops have no phase margin")
    worst = smallest(loops)
    print(f"ota1_boost: the smallest margin is {worst}'s")
    print(f"pm_deg = {loops[worst]['pm_deg']:.4g}")
    print(f"gain_db = {loops[worst]['gain_db']:.4g}")
    print(f"ugf_mhz = {loops[worst]['ugf_mhz']:.4g}")


if __name__ == "__main__":
    main()
