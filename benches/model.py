"""model: the real-number model with this corner's block figures. Prints sndr_db, overload_dbfs and
noise_err_db, and keeps the parameters in $SIGNOFF_DIR/model_params.json for the records."""
import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import spectrum  # noqa: E402

TONE_DBFS = -6.0
START = 1024                     # cycles from reset before a record opens
RECORD = 2 ** 18
OVERLOAD_STEPS = np.arange(-12.0, 0.01, 0.5)
OVERLOAD_CYCLES = 2 ** 14        # seven periods of the tone
NOISE_RECORD = 2 ** 20
# The quantisation noise of the idle loop stays under a tenth of the input noise density up to about
# 2 kHz (records at zero input), so the white input noise is read there and scaled to the 10 kHz band.
NOISE_LOW_HZ, NOISE_HIGH_HZ = 100.0, 2e3

# the corner's clock and references, for the model's testbench
CONDITIONS = {}


def record(model, workdir, name, cycles, **bench):
    bits, states = model_params.run_model(model, workdir, name=name, cycles=START + cycles, **CONDITIONS, **bench)
    return bits[START:], states


def sndr_db(model, workdir, fs, full_scale):
    tone_hz = spectrum.coherent(1.1e3, RECORD, fs)
    bits, states = record(model, workdir, "sndr", RECORD, tone_fs=10 ** (TONE_DBFS / 20), tone_hz=tone_hz)
    figure, amplitude, noise = spectrum.sndr(bits, fs, tone_hz, model_params.BAND_HZ, full_scale)
    return figure, amplitude, noise, states


def overload_dbfs(model, workdir):
    """The largest step at and below which no state passed its OTA's swing, and the states of the first
    step that did (None if none did). The swing is the plan's: twice the swing per side to half gain,
    differential. The model's clip at the 20 dB point shapes the loop only; a state between the two
    counts as overload here."""
    swings = {"x1_peak": 2 * model["ota1_swing_v"], "x2_peak": 2 * model["ota2_swing_v"]}
    largest = OVERLOAD_STEPS[0] - 0.5
    for step in OVERLOAD_STEPS:
        _, states = record(model, workdir, "overload", OVERLOAD_CYCLES, tone_fs=10 ** (step / 20), tone_hz=1.1e3)
        if states["clips1"] or states["clips2"] or any(states[peak] > swing for peak, swing in swings.items()):
            return largest, step, states
        largest = step
    return largest, None, None


def noise_uv(model, workdir, fs, full_scale):
    bits, _ = record(model, workdir, "noise", NOISE_RECORD)
    return 1e6 * math.sqrt(spectrum.density(bits, fs, NOISE_LOW_HZ, NOISE_HIGH_HZ, full_scale) * model_params.BAND_HZ)


def main():
    began = time.time()
    workdir = os.environ.get("SIGNOFF_DIR") or sys.exit("model: SIGNOFF_DIR is not set: run under signoff")
    try:
        found = model_params.params(os.environ, os.path.join(workdir, "blocks"))
        model = found["model"]
        fs = model_params.corner_value(os.environ, "fclk")
        CONDITIONS.update({name: model_params.corner_value(os.environ, name) for name in ("vcm", "vrefp", "vrefn", "vdd")})
        CONDITIONS["fclk"] = fs
        full_scale = CONDITIONS["vrefp"] - CONDITIONS["vrefn"]
        blocks_s = time.time() - began
        sndr, amplitude, inband, states = sndr_db(model, workdir, fs, full_scale)
        overload, over_step, over_states = overload_dbfs(model, workdir)
        noise = noise_uv(model, workdir, fs, full_scale)
    except (model_params.ModelError, spectrum.SpectrumError, OSError) as error:
        sys.exit(f"model: {error}")
    with open(os.path.join(workdir, "model_params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), **found}, handle, indent=1)

    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"k1 = {model['cs1'] / model['ci1']:.5f}")
    print(f"k2 = {model['cs2'] / model['ci2']:.5f}")
    print(f"tone_amplitude_v = {amplitude:.5f}")
    print(f"inband_noise_uv = {inband * 1e6:.3f}")
    print(f"x1_peak_v = {states['x1_peak']:.4f}")
    print(f"x2_peak_v = {states['x2_peak']:.4f}")
    print(f"sndr_clips = {states['clips1'] + states['clips2']:.0f}")
    print(f"model_noise_uv = {noise:.3f}")
    print(f"bench_noise_uv = {found['noise_total_v'] * 1e6:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    if over_step is not None:
        print(f"overload_step_dbfs = {over_step:.1f}")
        print(f"overload_x1_peak_v = {over_states['x1_peak']:.4f}")
        print(f"overload_x2_peak_v = {over_states['x2_peak']:.4f}")
    print(f"overload_dbfs = {overload:.1f}")
    print(f"noise_err_db = {abs(20 * math.log10(noise / (found['noise_total_v'] * 1e6))):.3f}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"run_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
