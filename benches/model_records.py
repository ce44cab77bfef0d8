"""Records too long for CI, on the model with each corner's parameters from a model bench run:
SNDR against amplitude, overload recovery and 2^18-point spectra. Usage:
python3 benches/model_records.py RUNS OUT (RUNS holds CORNER/model_params.json from signoff sim model)."""
import glob
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import spectrum  # noqa: E402

FS = 2.56e6
FULL_SCALE = 0.8
TONE_HZ = spectrum.coherent(1.1e3, 2 ** 18, FS)
START = 1024
AMPLITUDES_DBFS = [*range(-80, -10, 5), *np.arange(-10.0, 0.01, 1.0)]
SWEEP_RECORD = 2 ** 18
SPECTRUM_RECORD = 2 ** 18
OVERLOAD_DBFS = 2.0
OVERLOAD_CYCLES = 2 ** 13
RECOVERY_CYCLES = 2 ** 14
RECOVERED = 1e-3                 # of full scale, about ten times the words' own quantisation noise


def tone(model, workdir, dbfs, cycles, **bench):
    bits, states = model_params.run_model(model, workdir, name="record", cycles=START + cycles,
                                          tone_fs=10 ** (dbfs / 20), tone_hz=TONE_HZ, **bench)
    return bits[START:], states


def sweep(model, workdir):
    rows = []
    for dbfs in AMPLITUDES_DBFS:
        bits, states = tone(model, workdir, dbfs, SWEEP_RECORD)
        figure = spectrum.sndr(bits, FS, TONE_HZ, full_scale=FULL_SCALE)[0]
        rows.append({"dbfs": float(dbfs), "sndr_db": float(figure), "clips": int(states["clips1"] + states["clips2"]),
                     "x1_peak_v": states["x1_peak"], "x2_peak_v": states["x2_peak"]})
    return rows


def sinc3(bits, ratio=128):
    """Words at fs / ratio of a third-order sinc filter, in fractions of full scale."""
    box = np.ones(ratio) / ratio
    filtered = np.convolve(np.convolve(np.convolve(2.0 * bits - 1, box), box), box)
    return filtered[3 * ratio - 3:len(bits):ratio]


def recovery(model, workdir):
    """A +2 dBFS tone for OVERLOAD_CYCLES, then -6 dBFS, against a run at -6 dBFS throughout with the
    same seed: the cycles after the step until every later sinc3 word is within RECOVERED of it."""
    step = START + OVERLOAD_CYCLES
    cycles = step + RECOVERY_CYCLES
    common = dict(cycles=cycles, tone_hz=TONE_HZ, tone_fs=10 ** (-6 / 20))
    reference, _ = model_params.run_model(model, workdir, name="reference", **common)
    common["tone_fs"] = 10 ** (OVERLOAD_DBFS / 20)
    bits, states = model_params.run_model(model, workdir, name="recovery", step_fs=10 ** (-6 / 20),
                                          step_cycle=step, **common)
    ratio = 128
    error = np.abs(sinc3(bits, ratio) - sinc3(reference, ratio))
    ends = np.arange(len(error)) * ratio + 3 * ratio - 3
    late = np.nonzero(error > RECOVERED)[0]
    last = ends[late[-1]] if len(late) else 0
    if last >= cycles - 4 * ratio:
        return {"recovered_cycles": None, "clips_in_overload": int(states["clips1"] + states["clips2"])}
    return {"recovered_cycles": int(max(last + 1 - step, 0)), "clips_in_overload": int(states["clips1"] + states["clips2"])}


def long_spectrum(model, workdir, out, corner):
    bits, states = tone(model, workdir, -6.0, SPECTRUM_RECORD)
    figure, amplitude, noise = spectrum.sndr(bits, FS, TONE_HZ, full_scale=FULL_SCALE)
    freqs, power = spectrum.power_spectrum(spectrum.as_signal(bits, FULL_SCALE), FS)
    np.savez_compressed(os.path.join(out, f"spectrum_{corner}.npz"), freqs=freqs, power=power)
    return {"sndr_db": float(figure), "noise_uv": float(noise * 1e6), "x1_peak_v": states["x1_peak"],
            "x2_peak_v": states["x2_peak"], "clips": int(states["clips1"] + states["clips2"])}


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = sys.argv[1:]
    found = sorted(glob.glob(os.path.join(runs, "*", "model_params.json")))
    if not found:
        sys.exit(f"model_records: no */model_params.json under {runs}: run make model-records' signoff step")
    os.makedirs(out, exist_ok=True)
    records = {}
    for path in found:
        with open(path) as handle:
            corner = json.load(handle)
        name, model = corner["corner"], corner["model"]
        workdir = os.path.join(out, name)
        try:
            long = long_spectrum(model, workdir, out, name)
            records[name] = {"spectrum": long, "sweep": sweep(model, workdir),
                             "recovery": recovery(model, workdir)}
        except (model_params.ModelError, spectrum.SpectrumError) as error:
            sys.exit(f"model_records: {name}: {error}")
        rec = records[name]
        peak = max(rec["sweep"], key=lambda row: row["sndr_db"])
        clean = [row["dbfs"] for row in rec["sweep"] if row["clips"] == 0]
        print(f"{name}: -6 dBFS over 2^18 points {long['sndr_db']:.2f} dB (noise {long['noise_uv']:.1f} uV, "
              f"x1 {long['x1_peak_v']:.3f} V, x2 {long['x2_peak_v']:.3f} V); peak SNDR {peak['sndr_db']:.2f} dB at "
              f"{peak['dbfs']:g} dBFS; largest amplitude with no clipped state {max(clean) if clean else 'none'} dBFS; "
              f"sinc3 words back within 0.1 % of full scale {rec['recovery']['recovered_cycles']} cycles after "
              f"a +2 dBFS tone ({rec['recovery']['clips_in_overload']} clipped states)")
    with open(os.path.join(out, "records.json"), "w") as handle:
        json.dump(records, handle, indent=1)


if __name__ == "__main__":
    main()
