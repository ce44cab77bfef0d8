"""The real-number model's parameters from block runs at one corner, and runs of the model in Icarus."""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dc_post import FIRST, LAST

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "filterforward_rnm.sv")
TESTBENCH = os.path.join(ROOT, "benches", "model_tb.sv")
OSR = 128
BAND_HZ = 10e3

# the dc deck releases rst in cycle 2; its window (FIRST to LAST) is dc_post's
RESET_CYCLE = 2

# cap_cmim, per um^2 and per um of perimeter; the ratios alone reach the model, so the corner's spread cancels
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18

# Input capacitance of each OTA at its virtual grounds (the PMOS pair's gates and, for OTA1, the chopper
# switches): estimates from W L Cox, since no bench measures them. They only move the feedback factor.
OTA1_INPUT_F = 0.10e-12
OTA2_INPUT_F = 0.04e-12

# The second point of each OTA's gain-against-swing curve is where its deck finds the gain down to 20 dB,
# which is also where the model clips, so the fitted fall spans the whole range the states can reach.
CLIP_GAIN = 10.0

BLOCK_DECKS = {"ota1_ac": "benches/ota1_ac.sp", "ota2": "benches/ota2.sp", "noise": "benches/noise.sp"}
BLOCK_FIGURES = {
    "ota1_ac": ["gain_db", "ugf_mhz", "swing_mv", "swing20_mv"],
    "ota2": ["gain_db", "ugf_mhz", "swing_mv", "swing20_mv"],
    "noise": ["vin_uv", "flicker_uv", "total_uv"],
}


class ModelError(Exception):
    pass


# --- block decks through signoff's header and netlist ---------------------------------------------

def subcircuits(netlist):
    """{name: [lines]} of each .subckt in a netlist, continuation lines joined."""
    found, current = {}, None
    for line in netlist.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return found


def compose_deck(deck_path, header_path, netlist_path, cells):
    """A block deck that takes its models and cells from signoff: the deck's own includes of cells that
    the netlist holds are dropped, and the levels above them are included from the project."""
    lines = open(os.path.join(ROOT, deck_path)).read().split("\n")
    body = [lines[0], f'.include "{header_path}"', f'.include "{netlist_path}"']
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            body.append(line)
            continue
        name = os.path.splitext(os.path.basename(match[1]))[0].lower()
        if name in cells:
            continue
        path = os.path.normpath(os.path.join(ROOT, os.path.dirname(deck_path), match[1]))
        if not os.path.exists(path):
            raise ModelError(f"{deck_path}: the include {match[1]} is not in the project")
        body.append(f'.include "{path}"')
    return "\n".join(body) + "\n"


def figures(text, names, source):
    """The last value printed as 'name = number' for each name; a missing or non-finite one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise ModelError(f"{source} printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise ModelError(f"{source} printed {name} = {values[-1]}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{source} printed {name} = {value}")
        found[name] = value
    return found


SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                         r"^\s*\S+\s*=\s*failed\s*$|\bmeas\w*\b.*\bfailed!")


def run_deck(name, text, workdir):
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice ({name}) exited with {done.returncode}; see {folder}/run.log")
    if error := SPICE_ERROR.search(log):
        raise ModelError(f"ngspice ({name}): '{error[0].strip()}'; see {folder}/run.log")
    return figures(log, BLOCK_FIGURES[name], f"{name} at {folder}")


# --- capacitors from the netlist ------------------------------------------------------------------

def capacitance(words):
    """Farads of one capacitor line: a plain C element or a cap_cmim instance (w, l, m)."""
    if words[0][0] in "cC":
        return spice_number(words[3])
    options = dict(word.lower().split("=", 1) for word in words if "=" in word)
    width, length = spice_number(options["w"]) * 1e6, spice_number(options["l"]) * 1e6
    return (MIM_AREA_F * width * length + MIM_EDGE_F * 2 * (width + length)) * spice_number(options.get("m", "1"))


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word)
    if not match:
        raise ModelError(f"'{word}' is not a SPICE number")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def between(cell, lines, a, b):
    """Capacitance between nodes a and b in a subcircuit: MIM instances and plain capacitors."""
    total = 0.0
    for line in lines:
        words = line.split()
        is_mim = words[0][0] in "xX" and any(word.lower() == "cap_cmim" for word in words)
        if (is_mim or words[0][0] in "cC") and {words[1].lower(), words[2].lower()} == {a, b}:
            total += capacitance(words)
    if total <= 0:
        raise ModelError(f"{cell} has no capacitor between {a} and {b}")
    return total


def on_node(lines, node, exclude):
    """Plain (parasitic or wire-estimate) capacitance from a node to anything but the excluded nodes."""
    total = 0.0
    for line in lines:
        words = line.split()
        ends = {words[1].lower(), words[2].lower()} if len(words) > 3 else set()
        if words[0][0] in "cC" and node in ends and not ends & exclude:
            total += capacitance(words)
    return total


def capacitors(netlist):
    """Per-side capacitors of sc1, sc2 and the adder, the mean of both sides."""
    cells = subcircuits(netlist)
    for cell in ("sc1", "sc2", "adder"):
        if cell not in cells:
            raise ModelError(f"the netlist has no subcircuit {cell}")

    def side_mean(cell, pairs):
        return sum(between(cell, cells[cell], a, b) for a, b in pairs) / len(pairs)

    found = {
        "cs1": side_mean("sc1", [("tp", "bp"), ("tn", "bn")]),
        "ci1": side_mean("sc1", [("vgp", "outp"), ("vgn", "outn")]),
        "cs2": side_mean("sc2", [("tp", "bp"), ("tn", "bn")]),
        "ci2": side_mean("sc2", [("vgp", "outp"), ("vgn", "outn")]),
        "cu": side_mean("adder", [("yp", "bup"), ("yn", "bun")]),
        "c1": side_mean("adder", [("yp", "b1p"), ("yn", "b1n")]),
        "c2": side_mean("adder", [("yp", "b2p"), ("yn", "b2n")]),
    }
    found["csum_parasitic"] = on_node(cells["adder"], "yp", {"bup", "b1p", "b2p"})
    found["vg1_parasitic"] = on_node(cells["sc1"], "vgp", {"outp", "tp"})
    found["vg2_parasitic"] = on_node(cells["sc2"], "vgp", {"outp", "tp"})
    return found


# --- the model's parameters -----------------------------------------------------------------------

def fall_exponent(gain_db, swing_mv, second_mv, second_gain):
    """n in A = A0 / (1 + (x / x_half)^n) through the half-gain point and a second measured point."""
    ratio = 10 ** (gain_db / 20) / second_gain - 1
    if ratio <= 1 or second_mv <= swing_mv:
        raise ModelError(f"the gain curve is not falling: A0 {gain_db:.2f} dB, half gain at {swing_mv:.1f} mV, "
                         f"{second_gain:.0f} at {second_mv:.1f} mV")
    return math.log(ratio) / math.log(second_mv / swing_mv)


def corner_value(env, name):
    try:
        return float(env[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise ModelError(f"SIGNOFF_{name.upper()} is missing or not a number")


def params(corner_env, workdir):
    """Simulate OTA1, OTA2 and the noise deck at signoff's corner, read the capacitors from the netlist,
    and return the model's parameters (the names of filterforward_rnm's) with the block figures."""
    try:
        header, netlist = corner_env["SIGNOFF_HEADER"], corner_env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: run under signoff")
    with open(netlist) as handle:
        netlist_text = handle.read()
    cells = set(subcircuits(netlist_text))
    os.makedirs(workdir, exist_ok=True)
    decks = {name: compose_deck(path, header, netlist, cells) for name, path in BLOCK_DECKS.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_deck, name, text, workdir) for name, text in decks.items()}
        blocks = {name: run.result() for name, run in runs.items()}
    return derive(blocks, capacitors(netlist_text), corner_value(corner_env, "fclk"))


def ota(prefix, figures):
    """One OTA's model parameters from its deck's gain, swings and UGF."""
    return {
        f"{prefix}_gain_db": figures["gain_db"],
        f"{prefix}_swing_v": figures["swing_mv"] * 1e-3,
        f"{prefix}_fall_exponent": fall_exponent(figures["gain_db"], figures["swing_mv"], figures["swing20_mv"],
                                                 CLIP_GAIN),
        f"{prefix}_clip_v": figures["swing20_mv"] * 1e-3,
        f"{prefix}_ugf_hz": figures["ugf_mhz"] * 1e6,
    }


def derive(blocks, caps, fclk):
    noise = blocks["noise"]
    beta1 = caps["ci1"] / (caps["ci1"] + caps["cs1"] + caps["vg1_parasitic"] + OTA1_INPUT_F)
    beta2 = caps["ci2"] / (caps["ci2"] + caps["cs2"] + caps["vg2_parasitic"] + OTA2_INPUT_F)
    model = {
        **ota("ota1", blocks["ota1_ac"]),
        **ota("ota2", blocks["ota2"]),
        **{name: caps[name] for name in ("cs1", "ci1", "cs2", "ci2", "cu", "c1", "c2", "csum_parasitic")},
        "beta1": beta1,
        "beta2": beta2,
        # each phase less the non-overlap gaps and the delayed phases' edges
        "settle_s": 0.5 / fclk - 10e-9,
        "noise_thermal_v": noise["vin_uv"] * 1e-6,
        "noise_flicker_v": noise["flicker_uv"] * 1e-6,
        "osr": float(OSR),
    }
    return {"model": model, "blocks": blocks, "noise_total_v": noise["total_uv"] * 1e-6}


# --- the model in Icarus --------------------------------------------------------------------------

def compile_model(model, workdir, bench=None, seed=1, name="model"):
    """Build the model with its testbench; returns the vvp file. model holds filterforward_rnm's parameters."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    target = os.path.join(workdir, f"{name}.vvp")
    overrides = [f"-Pmodel_tb.{key}={verilog_number(value)}" for key, value in (bench or {}).items()]
    # iverilog sets only the top module's parameters, so the model's go in by a defparam file
    defparams = os.path.join(workdir, f"{name}_params.sv")
    with open(defparams, "w") as handle:
        handle.write("module model_params;\n")
        for key, value in {**model, "seed": int(seed)}.items():
            handle.write(f"  defparam model_tb.dut.{key} = {verilog_number(value)};\n")
        handle.write("endmodule\n")
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-s", "model_params", *overrides, "-o", target,
                           TESTBENCH, MODEL, defparams], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"iverilog: {(done.stderr or done.stdout).strip()[:400]}")
    return target


def verilog_number(value):
    """An integer as such, anything else as a real literal (repr gives 0.5, 1e-12 or 128.0)."""
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    if not math.isfinite(float(value)):
        raise ModelError(f"the model cannot take the value {value}")
    return repr(float(value))


def run_model(model, workdir, seed=1, name="model", **bench):
    """Run the model from reset; returns (bits read at ck's rising edges 1, 2, ..., {clips1, clips2,
    x1_peak, x2_peak}). bench sets model_tb's parameters (din, tone_fs, tone_hz, cycles, ...)."""
    workdir = os.path.abspath(workdir)
    vvp = compile_model(model, workdir, bench, seed, name)
    out = os.path.join(workdir, f"{name}_bits.txt")
    if os.path.exists(out):
        os.remove(out)
    done = subprocess.run(["vvp", "-n", vvp, f"+out={out}"], capture_output=True, text=True, cwd=workdir)
    if done.returncode != 0 or not os.path.exists(out):
        raise ModelError(f"vvp ({name}) failed: {(done.stderr or done.stdout).strip()[:400]}")
    return read_bits(out, int(bench.get("cycles", LAST + 1)))


def read_bits(path, cycles):
    with open(path) as handle:
        lines = handle.read().split("\n")
    bits = lines[:cycles]
    if len(bits) != cycles or any(bit not in ("0", "1") for bit in bits):
        raise ModelError(f"{path}: the first {cycles} lines are not all bits 0 or 1")
    rest = [line for line in lines[cycles:] if line.strip()]
    names = ["clips1", "clips2", "x1_peak", "x2_peak"]
    if len(rest) != len(names):
        raise ModelError(f"{path}: {len(rest)} lines after the bits, not the {len(names)} state figures")
    states = figures("\n".join(rest), names, path)
    return np.array([int(bit) for bit in bits]), states


def weighted_mean(bits):
    """The dc deck's figure: bits of cycles FIRST to LAST (index k - 1), +-1, triangular weights."""
    window = np.asarray(bits)[FIRST - 1:LAST]
    if len(window) != LAST - FIRST + 1 or not np.isin(window, (0, 1)).all():
        raise ModelError(f"weighted_mean needs bits 0 or 1 of cycles {FIRST} to {LAST}")
    index = np.arange(len(window))
    weights = len(window) / 2 - np.abs(index - (len(window) - 1) / 2)
    return float(np.sum(weights * (2 * window - 1)) / np.sum(weights))


def run_dc(model, din, workdir, seed=1, **conditions):
    """The model at a DC input (fraction of full scale) from reset, as the dc deck runs the circuit: the
    bits read at ck's rising edges 1 to LAST (index k - 1), for weighted_mean. conditions may set the
    testbench's fclk, vcm, vrefp, vrefn and vdd to the corner's."""
    bits, _ = run_model(model, workdir, seed=seed, name=f"dc_{din:+.3f}", din=din, cycles=LAST,
                        reset_cycle=RESET_CYCLE, **conditions)
    return bits
