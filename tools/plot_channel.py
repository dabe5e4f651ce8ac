"""Plot out through wake-up and the code step from the channel bench's wrdata file."""
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    # wrdata writes a time column before every vector
    data = np.loadtxt(source)
    time_us = data[:, 0] * 1e6
    out = data[:, 1]
    enable = data[:, 3]

    # the deck takes the settled value over the 20 us before the step at 70.5 us
    settled = np.mean(out[(time_us > 50.5) & (time_us < 70.5)])

    figure, (whole, wake) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    whole.plot(time_us, out, linewidth=0.8)
    whole.set_ylabel("out (V)")
    whole.set_title("channel at tt: wake-up, mid-scale, half-scale step")

    window = time_us < 60
    wake.plot(time_us[window], (out[window] - settled) * 1e3, linewidth=0.8)
    wake.plot(time_us[window], enable[window] / max(enable.max(), 1e-9) * 5, linewidth=0.8)
    wake.axhline(1, color="grey", linewidth=0.5)
    wake.axhline(-1, color="grey", linewidth=0.5)
    wake.set_xlabel("time (us)")
    wake.set_ylabel("out - settled (mV)")
    wake.legend(["out", "enable (scaled)"], loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py WRDATA PNG")
    main(sys.argv[1], sys.argv[2])
