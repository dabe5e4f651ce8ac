"""Plot the datasheet's response and noise curves from the atten and noise benches' runs."""
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
NOISE_CORNERS = ("tt", "ss_hot")
F0_HZ = 44.1e3
CLOCK_HZ = 5.6448e6


def run_file(runs, bench, corner, name):
    return os.path.join(runs, f"{bench}_{corner}", "spec", bench, corner, name)


def read_wrdata(path, columns):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then one scale column
    with open(path) as source:
        header = source.readline().split()
        if header != columns:
            raise ValueError(f"{path}: columns {header}, expected {columns}")
        data = np.loadtxt(source, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data


def read_inband(path):
    # the first inband_uvrms of the file is the total of this switch state
    with open(path) as source:
        for line in source:
            name, equals, value = line.partition(" = ")
            if name.strip() == "inband_uvrms" and equals:
                return float(value)
    raise ValueError(f"{path}: no inband_uvrms")


def plot_response(runs, target):
    figure, (whole, band) = plt.subplots(
        1, 2, figsize=(6.4, 4.0), gridspec_kw={"width_ratios": [3, 2]})

    for corner in CORNERS:
        data = read_wrdata(run_file(runs, "atten", corner, "response.txt"),
                           ["frequency", "response_db", "response_deg"])
        frequency, magnitude = data[:, 0], data[:, 1]
        whole.semilogx(frequency, magnitude, linewidth=0.9, label=corner)
        window = (frequency >= 15e3) & (frequency <= 120e3)
        band.plot(frequency[window] / 1e3, magnitude[window], linewidth=0.9, marker=".",
                  markersize=3, label=corner)

    # ideal double pole for reference
    ideal = np.linspace(15e3, 120e3, 200)
    band.plot(ideal / 1e3, -20 * np.log10(1 + (ideal / F0_HZ) ** 2), "k--", linewidth=0.7,
              label="ideal")

    whole.axvline(CLOCK_HZ, color="grey", linewidth=0.5)
    whole.text(CLOCK_HZ, 0, " 5.6448 MHz", rotation=90, va="top", fontsize=7)
    whole.set_xlim(10, 20e6)
    whole.set_xlabel("frequency (Hz)")
    whole.set_ylabel("out over sw (dB)")
    whole.set_title("out over sw, filter core extracted", fontsize=10)
    whole.grid(True, linewidth=0.3)
    whole.legend(fontsize=8, loc="lower left")

    band.axvline(20, color="grey", linewidth=0.5)
    band.set_xlim(15, 105)
    band.set_ylim(-18, 0.5)
    band.set_xticks([20, 44.1, 60, 80, 100])
    band.set_xticklabels(["20", "44.1", "60", "80", "100"])
    band.set_xlabel("frequency (kHz)")
    band.set_title("20 to 100 kHz", fontsize=10)
    band.grid(True, linewidth=0.3)
    band.legend(fontsize=7, loc="upper right")

    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_noise(runs, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))

    for corner in NOISE_CORNERS:
        inband = read_inband(run_file(runs, "noise", corner, "noise_high.txt"))
        data = read_wrdata(run_file(runs, "noise", corner, "noise_high_density.txt"),
                           ["frequency", "onoise_spectrum"])
        axes.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=0.9,
                    label=f"{corner}, {inband:.2f} uVrms in 20 Hz to 20 kHz")

    axes.set_xlim(20, 20e3)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([100, 150, 200, 300, 400, 500])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("output noise, switch held high, .noise estimate, extracted core",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(runs, doc):
    plot_response(runs, os.path.join(doc, "response.png"))
    plot_noise(runs, os.path.join(doc, "noise_spectrum.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUNS DOC")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")
