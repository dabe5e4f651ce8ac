"""Measurements on the model's output and on ngspice spectra."""
import math

import numpy as np

BAND_HZ = (20.0, 20000.0)

# 4-term Blackman-Harris; its main lobe is 4 bins each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class MeasurementError(ValueError):
    pass


def blackman_harris(length):
    phase = 2.0 * math.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))


def windowed_spectrum(samples):
    """One-sided DFT of the record less its mean, under the window."""
    return np.fft.rfft((samples - samples.mean()) * blackman_harris(len(samples)))


def _tone_bin(samples, rate_hz, tone_hz):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise MeasurementError("record must be a finite 1-D series of at least 64 samples")
    cycles = tone_hz * len(samples) / rate_hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2 * LOBE_BINS:
        raise MeasurementError(f"record holds {cycles:.6f} cycles of {tone_hz} Hz, not a whole number")
    return samples, int(round(cycles))


def sndr_thd(samples, rate_hz, tone_hz, band_hz=BAND_HZ):
    """SNDR, THD and the least THD that can be told from noise, in dB, of a coherent tone.

    The tone and each harmonic take the main lobe of the window. Bins below the
    band and the lobe around DC are left out of the noise, which is scaled back
    to the whole band from its mean power per bin. THD is None where the
    harmonics do not stand clear of that floor, and thd_floor is that limit.
    """
    samples, tone = _tone_bin(samples, rate_hz, tone_hz)
    length = len(samples)
    power = np.abs(windowed_spectrum(samples)) ** 2
    resolution = rate_hz / length
    low = max(int(math.ceil(band_hz[0] / resolution)), LOBE_BINS + 1)
    high = int(math.floor(band_hz[1] / resolution))
    if tone - LOBE_BINS < low or tone + LOBE_BINS > high:
        raise MeasurementError("tone lobe lies outside the band")

    def lobe(centre):
        return set(range(centre - LOBE_BINS, centre + LOBE_BINS + 1))

    signal_bins = lobe(tone)
    harmonic_bins = set()
    harmonic = 2 * tone
    while harmonic + LOBE_BINS <= high:
        harmonic_bins |= lobe(harmonic)
        harmonic += tone
    noise_bins = [k for k in range(low, high + 1) if k not in signal_bins and k not in harmonic_bins]

    signal = power[sorted(signal_bins)].sum()
    harmonics = power[sorted(harmonic_bins)].sum()
    floor = power[noise_bins].mean()
    band_bins = high - int(math.ceil(band_hz[0] / resolution)) + 1
    noise = floor * (band_bins - len(signal_bins) - len(harmonic_bins))
    if signal <= 0 or noise + harmonics <= 0:
        raise MeasurementError("no signal or no noise in the record")
    sndr = 10.0 * math.log10(signal / (noise + harmonics))

    # THD counts the harmonic lobes less the noise floor under them, where they
    # stand three standard deviations of that floor's sum above it
    distortion = harmonics - floor * len(harmonic_bins)
    spread = floor * math.sqrt(2 * len(harmonic_bins))
    thd = 10.0 * math.log10(distortion / signal) if distortion > 3 * spread else None
    thd_floor = 10.0 * math.log10(3 * spread / signal)
    return sndr, thd, thd_floor


def tone_amplitude(samples, rate_hz, tone_hz):
    """Peak amplitude of a coherent tone, by one bin of the DFT without a window."""
    samples, _ = _tone_bin(samples, rate_hz, tone_hz)
    index = np.arange(len(samples))
    phasor = np.exp(-2j * math.pi * tone_hz / rate_hz * index)
    return 2.0 * abs(np.dot(samples, phasor)) / len(samples)


def integrate_noise(frequencies_hz, density, band_hz=BAND_HZ):
    """RMS of a noise density in V/rtHz over band_hz, trapezoidal in power."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies_hz.shape != density.shape or len(frequencies_hz) < 2:
        raise MeasurementError("frequencies and densities must be equal series of two or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("noise density must be finite and not negative")
    if np.any(np.diff(frequencies_hz) <= 0):
        raise MeasurementError("frequencies must rise")
    if frequencies_hz[0] > band_hz[0] * (1 + 1e-9) or frequencies_hz[-1] < band_hz[1] * (1 - 1e-9):
        raise MeasurementError("the spectrum does not cover the band")
    inside = (frequencies_hz >= band_hz[0] * (1 - 1e-9)) & (frequencies_hz <= band_hz[1] * (1 + 1e-9))
    power = density[inside] ** 2
    return math.sqrt(np.trapezoid(power, frequencies_hz[inside]))


def step_settling(times_s, values, step_time_s, window_s, tolerance):
    """Settled change after a step and the time it takes to stay within tolerance.

    The settled value is the mean over the last window_s of the record, the
    starting value the mean over window_s before the step.
    """
    times_s = np.asarray(times_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if times_s.shape != values.shape or np.any(np.diff(times_s) <= 0):
        raise MeasurementError("times must rise and match the values")
    before = values[(times_s >= step_time_s - window_s) & (times_s < step_time_s)]
    after = values[times_s >= times_s[-1] - window_s]
    if len(before) == 0 or len(after) == 0 or times_s[-1] - window_s <= step_time_s:
        raise MeasurementError("the record does not hold a window before and after the step")
    settled = after.mean()
    change = settled - before.mean()
    outside = np.nonzero((np.abs(values - settled) > tolerance) & (times_s >= step_time_s))[0]
    if len(outside) == 0:
        return change, 0.0
    last = outside[-1]
    if last + 1 >= len(times_s):
        raise MeasurementError("the output has not settled by the end of the record")
    return change, times_s[last + 1] - step_time_s


def fundamental_amplitude(samples, period_length):
    """Peak amplitude of the fundamental of a record of whole periods, period_length samples each.

    One DFT bin without a window, which the harmonics of a periodic signal do
    not reach when the record holds whole periods.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("record must be a finite 1-D series")
    if period_length < 2 or len(samples) == 0 or len(samples) % period_length:
        raise MeasurementError(f"record of {len(samples)} samples is not whole periods of {period_length}")
    index = np.arange(len(samples))
    phasor = np.exp(-2j * math.pi * index / period_length)
    return 2.0 * abs(np.dot(samples, phasor)) / len(samples)
