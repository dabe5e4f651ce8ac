import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

RATE = 5.6448e6
LENGTH = 112896                # 20 ms, 20 cycles of 1 kHz
TONE = 1000.0


def tone_record(amplitude=0.5, noise_rms=0.0, harmonic=0.0, seed_name=b"tone"):
    generator = np.random.default_rng(int.from_bytes(seed_name, "big"))
    t = np.arange(LENGTH) / RATE
    record = amplitude * np.sin(2 * math.pi * TONE * t + 0.3)
    record += harmonic * np.sin(2 * 2 * math.pi * TONE * t)
    record += noise_rms * generator.standard_normal(LENGTH) + 1.65
    return record


def expected_sndr(amplitude, noise_rms):
    # white noise spreads evenly to half the rate
    in_band = noise_rms ** 2 * (20000 - 20) / (RATE / 2)
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


def test_known_tone_and_noise_floor():
    sndr, _, _ = measure.sndr_thd(tone_record(noise_rms=1e-3), RATE, TONE)
    assert sndr == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.3)


def test_doubled_noise_power_moves_sndr_by_3_db():
    once, _, _ = measure.sndr_thd(tone_record(noise_rms=1e-3), RATE, TONE)
    doubled, _, _ = measure.sndr_thd(tone_record(noise_rms=1e-3 * math.sqrt(2)), RATE, TONE)
    assert once - doubled == pytest.approx(3.01, abs=0.3)


def test_larger_tone_gives_larger_sndr():
    small, _, _ = measure.sndr_thd(tone_record(amplitude=0.05, noise_rms=1e-3), RATE, TONE)
    large, _, _ = measure.sndr_thd(tone_record(amplitude=0.5, noise_rms=1e-3), RATE, TONE)
    assert large - small == pytest.approx(20.0, abs=0.3)


def test_known_second_harmonic():
    _, thd, _ = measure.sndr_thd(tone_record(noise_rms=1e-6, harmonic=0.5e-4), RATE, TONE)
    assert thd == pytest.approx(-80.0, abs=0.1)
    sndr, _, _ = measure.sndr_thd(tone_record(noise_rms=1e-6, harmonic=0.5e-4), RATE, TONE)
    assert sndr == pytest.approx(80.0, abs=0.2)


def test_thd_leaves_the_noise_under_the_harmonics_out():
    sndr, thd, _ = measure.sndr_thd(tone_record(noise_rms=5e-4, harmonic=0.5e-4), RATE, TONE)
    assert thd == pytest.approx(-80.0, abs=0.5)
    both = -10 * math.log10(10 ** (-expected_sndr(0.5, 5e-4) / 10) + 1e-8)
    assert sndr == pytest.approx(both, abs=0.3)


def test_thd_below_the_noise_floor_is_none():
    _, thd, floor = measure.sndr_thd(tone_record(noise_rms=1e-3), RATE, TONE)
    assert thd is None
    # a harmonic 10 dB over that floor is told from the noise
    harmonic = 0.5 * 10 ** ((floor + 10) / 20)
    _, thd, _ = measure.sndr_thd(tone_record(noise_rms=1e-3, harmonic=harmonic), RATE, TONE)
    assert thd == pytest.approx(floor + 10, abs=1.0)


def test_window_keeps_noise_from_a_strong_tone_out_of_band():
    # A strong 100 kHz tone beside the signal leaks into the band through a rectangular window.
    t = np.arange(LENGTH) / RATE
    record = tone_record(noise_rms=1e-5) + 0.3 * np.sin(2 * math.pi * 100025.0 * t)
    sndr, _, _ = measure.sndr_thd(record, RATE, TONE)
    assert sndr == pytest.approx(expected_sndr(0.5, 1e-5), abs=0.5)


def test_tone_that_is_not_whole_cycles_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sndr_thd(tone_record()[:-1000], RATE, TONE)


def test_garbled_record_fails():
    record = tone_record(noise_rms=1e-3)
    record[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.sndr_thd(record, RATE, TONE)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_thd([], RATE, TONE)


def test_tone_amplitude():
    t = np.arange(7056) / RATE
    record = 0.0832 * np.sin(2 * math.pi * 20000 * t + 1.0) + 0.01 * np.sin(2 * math.pi * 40000 * t)
    assert measure.tone_amplitude(record, RATE, 20000) == pytest.approx(0.0832, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(record[:7000], RATE, 20000)


def test_noise_integration_white_and_flicker():
    frequencies = np.geomspace(20, 20000, 91)
    white = np.full_like(frequencies, 100e-9)
    assert measure.integrate_noise(frequencies, white) == pytest.approx(100e-9 * math.sqrt(19980), rel=1e-9)
    # flicker of 1e-14 V^2 at 1 Hz: 1e-14 ln(1000), within the trapezoid's error on 91 points
    flicker = np.sqrt(1e-14 / frequencies)
    assert measure.integrate_noise(frequencies, flicker) == pytest.approx(math.sqrt(1e-14 * math.log(1000)), rel=2e-3)


def test_noise_integration_rejects_bad_spectra():
    frequencies = np.geomspace(20, 20000, 91)
    density = np.full_like(frequencies, 1e-7)
    with pytest.raises(measure.MeasurementError):
        measure.integrate_noise(frequencies[:50], density[:50])
    with pytest.raises(measure.MeasurementError):
        measure.integrate_noise(frequencies[::-1], density)
    bad = density.copy()
    bad[3] = -1e-7
    with pytest.raises(measure.MeasurementError):
        measure.integrate_noise(frequencies, bad)
    with pytest.raises(measure.MeasurementError):
        measure.integrate_noise(frequencies, density[:-1])


def test_step_settling_first_order():
    times = np.arange(0, 200e-6, 0.1e-6)
    tau = 5e-6
    values = 1.65 + np.where(times >= 50e-6, 0.5 * (1 - np.exp(-(times - 50e-6) / tau)), 0.0)
    change, settling = measure.step_settling(times, values, 50e-6, 10e-6, 1e-3)
    assert change == pytest.approx(0.5, abs=1e-6)
    assert settling == pytest.approx(tau * math.log(500), abs=0.2e-6)


def test_falling_step_gives_negative_change():
    times = np.arange(0, 200e-6, 0.1e-6)
    values = np.where(times >= 50e-6, 1.15, 1.65)
    change, settling = measure.step_settling(times, values, 50e-6, 10e-6, 1e-3)
    assert change == pytest.approx(-0.5)
    assert settling == pytest.approx(0.0)


def test_step_that_never_settles_fails():
    times = np.arange(0, 200e-6, 0.1e-6)
    values = np.where(times >= 50e-6, 1.65 + 0.01 * np.sin(times * 1e6), 1.65)
    with pytest.raises(measure.MeasurementError):
        measure.step_settling(times, values, 50e-6, 10e-6, 1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.step_settling(times, values, 195e-6, 10e-6, 1e-3)
