"""In-band figures of a bitstream or sampled signal: windowed spectrum (numpy), 10 kHz band."""
import numpy as np

# 4-term Blackman-Harris window; its main lobe spans 4 bins either side of a tone
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 5
DC_BINS = 5


class SpectrumError(Exception):
    pass


def window(n):
    phase = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** i * a * np.cos(i * phase) for i, a in enumerate(BLACKMAN_HARRIS))


def as_signal(samples, full_scale=1.0):
    """A float array; bits (an integer array of 0 and 1) become +-full_scale."""
    data = np.asarray(samples)
    if data.ndim != 1 or len(data) < 1024:
        raise SpectrumError(f"need a 1-D record of at least 1024 samples, not shape {data.shape}")
    if data.dtype.kind in "iub":
        if not np.isin(data, (0, 1)).all():
            raise SpectrumError("an integer record must hold bits 0 and 1 only")
        return full_scale * (2.0 * data - 1.0)
    if not np.all(np.isfinite(data)):
        raise SpectrumError("the record holds a value that is not finite")
    return data.astype(float)


def power_spectrum(signal, fs):
    """Mean-square volts in each one-sided bin: a tone of amplitude A sums to A^2 / 2 over its lobe."""
    w = window(len(signal))
    spectrum = np.abs(np.fft.rfft(signal * w)) ** 2 * 2 / (len(signal) * np.sum(w ** 2))
    return np.fft.rfftfreq(len(signal), 1 / fs), spectrum


def band_bins(freqs, band_hz):
    top = int(np.searchsorted(freqs, band_hz, side="right"))
    if top <= DC_BINS + 2 * LOBE + 1:
        raise SpectrumError(f"the band of {band_hz} Hz holds only {top} bins: the record is too short")
    return top


def sndr(samples, fs, tone_hz, band_hz=10e3, full_scale=1.0):
    """(SNDR in dB, signal amplitude, in-band noise and distortion in V rms) of a tone near tone_hz."""
    freqs, spectrum = power_spectrum(as_signal(samples, full_scale), fs)
    top = band_bins(freqs, band_hz)
    expected = int(round(tone_hz / freqs[1]))
    if not DC_BINS + LOBE <= expected < top - LOBE:
        raise SpectrumError(f"the tone at {tone_hz} Hz is not inside the band away from DC")
    peak = expected - 2 + int(np.argmax(spectrum[expected - 2:expected + 3]))
    tone = slice(peak - LOBE, peak + LOBE + 1)
    signal_power = np.sum(spectrum[tone])
    rest = spectrum[DC_BINS:top].copy()
    rest[tone.start - DC_BINS:tone.stop - DC_BINS] = 0.0
    noise_power = np.sum(rest)
    if noise_power <= 0 or signal_power <= 0:
        raise SpectrumError("no tone or no noise in band")
    return 10 * np.log10(signal_power / noise_power), np.sqrt(2 * signal_power), np.sqrt(noise_power)


def inband_rms(samples, fs, band_hz=10e3, full_scale=1.0):
    """V rms between DC's bins and band_hz."""
    freqs, spectrum = power_spectrum(as_signal(samples, full_scale), fs)
    top = band_bins(freqs, band_hz)
    return float(np.sqrt(np.sum(spectrum[DC_BINS:top])))


def density(samples, fs, low_hz, high_hz, full_scale=1.0):
    """Mean noise density, V^2/Hz, over the bins from low_hz to high_hz."""
    freqs, spectrum = power_spectrum(as_signal(samples, full_scale), fs)
    bins = (freqs >= low_hz) & (freqs <= high_hz)
    if low_hz < DC_BINS * freqs[1] or np.count_nonzero(bins) < 32:
        raise SpectrumError(f"{low_hz} to {high_hz} Hz holds too few bins away from DC")
    # spectrum's scaling sums a tone's lobe to its mean square, so a bin of white noise holds 2 sigma^2 / N
    return float(np.mean(spectrum[bins]) / freqs[1])


def coherent(tone_hz, n, fs):
    """The frequency nearest tone_hz with an odd whole number of periods in n samples: its lobe then
    holds the whole tone, where a tone between bins leaks into the band past the window's main lobe."""
    periods = 2 * int(round((tone_hz * n / fs - 1) / 2)) + 1
    return periods * fs / n
