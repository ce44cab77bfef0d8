"""agree: the transistor modulator and its model at one corner and DC input, same window and weights."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_post  # noqa: E402
import model_params  # noqa: E402

DECK = "benches/dc.sp"


class AgreeError(Exception):
    pass


def transistor_deck(header, netlist, din):
    """The dc deck on signoff's header and cells; din goes last, since ngspice keeps a parameter's last value."""
    with open(netlist) as handle:
        cells = set(model_params.subcircuits(handle.read()))
    lines = model_params.compose_deck(DECK, header, netlist, cells).rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise AgreeError(f"{DECK} does not end with .end")
    return "\n".join(lines[:-1] + [f".param din={din}", ".end", ""])


def transistor_bits(folder, fclk):
    """Bits at ck's rising edges of cycles 1 to LAST, and the decision check, from the deck's dcwave.txt."""
    t, y, bs, vdd, cmpclk = dc_post.read_wave(os.path.join(folder, "dcwave.txt"))
    judged, errors = dc_post.check(t, y, bs, vdd, cmpclk, fclk)
    levels = np.interp(np.arange(1, dc_post.LAST + 1) / fclk, t, bs)
    return (levels > 0.5 * vdd[0]).astype(int), judged, errors


def run_transistors(work, din, fclk):
    folder = os.path.join(work, "transistors")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(transistor_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], din))
    with open(os.path.join(folder, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise AgreeError(f"ngspice exited with {rc} on the dc deck; see {folder}/run.log")
    text = open(os.path.join(folder, "run.log")).read()
    if error := model_params.SPICE_ERROR.search(text):
        raise AgreeError(f"ngspice: '{error[0].strip()}'; see {folder}/run.log")
    return transistor_bits(folder, fclk)


def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        din = float(os.environ["SIGNOFF_DIN"])
        fclk = float(os.environ["SIGNOFF_FCLK"])
        bits, judged, errors = run_transistors(work, din, fclk)
        m_tran = model_params.weighted_mean(bits)
        blocks = model_params.params(dict(os.environ), os.path.join(work, "blocks"))
        conditions = {name: model_params.corner_value(os.environ, name)
                      for name in ("fclk", "vcm", "vrefp", "vrefn", "vdd")}
        model_bits = model_params.run_dc(blocks["model"], din, os.path.join(work, "model"), **conditions)
        m_model = model_params.weighted_mean(model_bits)
    except (AgreeError, dc_post.PostError, model_params.ModelError, KeyError, ValueError) as exc:
        sys.exit(f"agree: {exc}")
    print(f"transistor_mean = {m_tran:.6f}")
    print(f"model_mean = {m_model:.6f}")
    print(f"error_pct_fs = {100 * abs(m_model - m_tran):.4f}")
    print(f"dc_error_pct_fs = {100 * abs(m_tran - din):.4f}")
    print(f"decisions_judged = {judged}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
