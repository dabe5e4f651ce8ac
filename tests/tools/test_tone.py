import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import tone  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = tone.PERIOD
TONE_HZ = 6300.0
HISTORY = 600
LENGTH = HISTORY + 1792          # two periods of 6.3 kHz after the history
SUBSTEPS = 32

# switch charges of the kind that the switch deck gives at tt, in C
CHARGES = {"00": -2.458e-12, "01": 2.469e-12, "10": -2.469e-12, "11": 2.458e-12}

# the channel as planted: corner, delay, gain and offset
F0_HZ = 46000.0
DELAY_S = 0.3 * PERIOD
GAIN = 0.98
OFFSET_V = 1e-3


def bit_stream(amplitude=0.5):
    """A second-order modulator's bits, 0 or 1, for a tone at the clock rate."""
    first = second = 0.0
    level = -1.0
    bits = np.empty(LENGTH, dtype=int)
    for n in range(LENGTH):
        u = amplitude * math.sin(2 * math.pi * TONE_HZ * n * PERIOD)
        first += u - level
        second += first - level
        level = 1.0 if second >= 0 else -1.0
        bits[n] = int(level > 0)
    return bits


def double_pole(drive, f0_hz):
    """Output at each substep of a double pole held SUBSTEPS times a period, stepped exactly."""
    h = PERIOD / SUBSTEPS
    omega = 2 * math.pi * f0_hz
    decay = math.exp(-omega * h)
    first = second = 0.0
    out = np.empty(len(drive))
    for k, u in enumerate(drive):
        first, second = (decay * first + (1 - decay) * u,
                         decay * second + omega * h * decay * first + (1 - (1 + omega * h) * decay) * u)
        out[k] = second
    return out


def channel_files(folder, bits, extra_levels=None, second_harmonic=0.0):
    """Bits and output files as the tone bench writes them, from the planted channel.

    extra_levels adds to each period's level, as a switch charge error would.
    second_harmonic is a planted output component at twice the tone, in volts.
    """
    levels = 2.0 * bits - 1.0
    if extra_levels is not None:
        levels = levels + extra_levels
    shift = int(round(DELAY_S / PERIOD * SUBSTEPS))
    drive = np.concatenate([np.full(shift, -1.0), np.repeat(levels, SUBSTEPS)])[:LENGTH * SUBSTEPS]
    start = 3e-6
    times = start + np.arange(len(drive)) * PERIOD / SUBSTEPS
    out = GAIN * double_pole(drive, F0_HZ) + OFFSET_V
    out += second_harmonic * np.sin(2 * math.pi * 2 * TONE_HZ * (times - start) + 0.4)
    edges_ns = (start + np.arange(LENGTH) * PERIOD) * 1e9
    (folder / "tone_bits.txt").write_text("".join(f"{t:.4f} {b}\n" for t, b in zip(edges_ns, bits)))
    (folder / "tone_out.txt").write_text("".join(f"{t:.15e} {v:.15e}\n" for t, v in zip(times, out)))


@pytest.fixture(scope="module")
def bits():
    return bit_stream()


def analyse(folder):
    levels, means = tone.channel_record(folder / "tone_out.txt", folder / "tone_bits.txt")
    return tone.analyse(levels, means, TONE_HZ, 2, CHARGES)


def test_ideal_response_fits_and_leaves_no_harmonics(tmp_path, bits):
    channel_files(tmp_path, bits)
    figures = analyse(tmp_path)
    assert figures["fit_f0_khz"] == pytest.approx(F0_HZ / 1e3, rel=2e-3)
    assert figures["fit_gain"] == pytest.approx(GAIN, rel=2e-3)
    assert figures["hd2_dbc"] < -120
    assert figures["hd3_dbc"] < -120


def test_planted_second_harmonic_comes_back(tmp_path, bits):
    fundamental = analyse_fundamental(tmp_path, bits)
    planted = fundamental * 10 ** (-90 / 20)
    channel_files(tmp_path, bits, second_harmonic=planted)
    figures = analyse(tmp_path)
    assert figures["hd2_dbc"] == pytest.approx(-90.0, abs=0.5)
    assert figures["hd3_dbc"] < -115


def analyse_fundamental(folder, bits):
    channel_files(folder, bits)
    return analyse(folder)["raw_fundamental_v"]


def test_planted_charge_error_comes_back(tmp_path, bits):
    error = -0.5e-15
    swing = CHARGES["11"] - CHARGES["00"]
    transitions = np.concatenate([[0.0], (np.diff(bits) != 0).astype(float)])
    # half of E on each transition, in levels of half the swing
    channel_files(tmp_path, bits, extra_levels=transitions * (error / 2) / (swing / 2))
    figures = analyse(tmp_path)
    assert figures["charge_error_fc"] == pytest.approx(error * 1e15, rel=0.05)
    assert figures["charge_error_share"] > 0.9


def test_missing_file_fails(tmp_path, bits):
    channel_files(tmp_path, bits)
    (tmp_path / "tone_out.txt").unlink()
    with pytest.raises(tone.ToneError, match="missing"):
        analyse(tmp_path)


def test_garbled_bits_file_fails(tmp_path, bits):
    channel_files(tmp_path, bits)
    (tmp_path / "tone_bits.txt").write_text((CASES / "tone_bits_garbled.txt").read_text())
    with pytest.raises(tone.ToneError, match="line 3"):
        analyse(tmp_path)


def test_short_record_fails(tmp_path, bits):
    channel_files(tmp_path, bits)
    lines = (tmp_path / "tone_out.txt").read_text().splitlines(keepends=True)
    (tmp_path / "tone_out.txt").write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(tone.ToneError, match="no 2 tone periods"):
        analyse(tmp_path)


def shift_edges(folder, shifts_ns):
    lines = (folder / "tone_bits.txt").read_text().splitlines()
    moved = []
    for line, shift in zip(lines, shifts_ns):
        time, bit = line.split()
        moved.append(f"{float(time) + shift:.4f} {bit}\n")
    (folder / "tone_bits.txt").write_text("".join(moved))


def test_edges_logged_off_grid_by_a_fraction_of_a_ns_are_taken_on_the_grid(tmp_path, bits):
    fundamental = analyse_fundamental(tmp_path, bits)
    channel_files(tmp_path, bits, second_harmonic=fundamental * 10 ** (-90 / 20))
    generator = np.random.default_rng(int.from_bytes(b"edges", "big"))
    shift_edges(tmp_path, generator.uniform(-0.3, 0.3, LENGTH))
    assert analyse(tmp_path)["hd2_dbc"] == pytest.approx(-90.0, abs=0.5)


def test_an_edge_5_ns_astray_fails(tmp_path, bits):
    channel_files(tmp_path, bits)
    shifts = np.zeros(LENGTH)
    shifts[1000] = 5.0
    shift_edges(tmp_path, shifts)
    with pytest.raises(tone.ToneError, match="not one clock period apart"):
        analyse(tmp_path)
