"""Small-signal response of the filter model, from the same node equations."""
import math

import numpy as np


def opamp_gain(gain, pole1_hz, pole2_hz, s):
    return gain / ((1 + s / (2 * math.pi * pole1_hz)) * (1 + s / (2 * math.pi * pole2_hz)))


def response(parameters, frequency_hz):
    """out over the switch level at one frequency, as a complex number."""
    p = parameters
    s = 2j * math.pi * frequency_hz
    gain1 = opamp_gain(p["oa1_gain"], p["oa1_pole1_hz"], p["oa1_pole2_hz"], s)
    gain2 = opamp_gain(p["oa2_gain"], p["oa2_pole1_hz"], p["oa2_pole2_hz"], s)
    gain3 = gain1
    y1 = 1 / p["r4"] + s * p["c1"]
    y6 = 1 / p["r6"] + s * p["c3"]

    # unknowns x1 v1 x2 out x3 v3, level 1
    matrix = np.array([
        [-(1 / p["r1"] + 1 / p["r3"] + y1), y1, 0, 0, 0, 1 / p["r3"]],
        [gain1, 1, 0, 0, 0, 0],
        [0, 1 / p["r2"], -(1 / p["r2"] + s * p["c2"]), s * p["c2"], 0, 0],
        [0, 0, gain2, 1, 0, 0],
        [0, 0, 0, 1 / p["r5"], -(1 / p["r5"] + y6), y6],
        [0, 0, 0, 0, gain3, 1],
    ], dtype=complex)
    drive = np.array([-1 / p["r1"], 0, 0, 0, 0, 0], dtype=complex)
    return np.linalg.solve(matrix, drive)[3]


def attenuation_db(parameters, frequency_hz):
    return -20 * math.log10(abs(response(parameters, frequency_hz)))
