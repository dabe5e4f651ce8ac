import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import gain_table  # noqa: E402

UNITY = 1 << 18
TONE_AMPLITUDE = 16427.6
TONE_SAMPLES = 44
FULL_SCALE = 32768


def rtl(name):
    return (ROOT / "rtl" / name).read_text()


def gain_coefficients():
    entries = re.findall(r"7'd(\d+): coefficient = 19'd(\d+);", rtl("audiodac_gain_table.sv"))
    table = {int(setting): int(value) for setting, value in entries}
    assert sorted(table) == list(range(128))
    return [table[setting] for setting in range(128)]


def tone_period():
    """A whole period built from the RTL's quarter table, mirrored and signed as the RTL does."""
    entries = re.findall(r"4'd(\d+):\s+magnitude = 15'd(\d+);", rtl("audiodac_tone.sv"))
    quarter = [int(value) for _, value in sorted((int(index), value) for index, value in entries)]
    assert len(quarter) == 11
    period = []
    for phase in range(TONE_SAMPLES):
        half = phase - 22 if phase >= 22 else phase
        magnitude = quarter[half if half < 11 else 21 - half]
        period.append(-magnitude if phase >= 22 else magnitude)
    return period


def test_gain_table_is_its_generators():
    assert rtl("audiodac_gain_table.sv") == gain_table.text()


def test_unity_is_exact():
    assert gain_coefficients()[0] == UNITY


def test_steps_and_levels():
    levels = [20 * math.log10(value / UNITY) for value in gain_coefficients()]
    steps = [levels[k] - levels[k + 1] for k in range(127)]
    assert max(abs(step - 0.5) for step in steps) <= 0.031
    assert max(abs(level + setting / 2) for setting, level in enumerate(levels)) <= 0.02


def test_tone_table_is_the_formula():
    expected = [round(TONE_AMPLITUDE * math.sin(2 * math.pi * (n + 0.5) / TONE_SAMPLES))
                for n in range(TONE_SAMPLES)]
    assert tone_period() == expected


def test_tone_level_and_harmonics():
    spectrum = np.abs(np.fft.rfft(tone_period())) / (TONE_SAMPLES / 2)
    assert abs(20 * math.log10(spectrum[1] / FULL_SCALE) + 5.997) < 0.005
    harmonics = spectrum[2:TONE_SAMPLES // 2]
    worst = 20 * math.log10(max(harmonics) / spectrum[1])
    assert worst < -100
