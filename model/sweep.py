"""Long model runs at one corner: level sweep, a long spectrum and the code step.

The parameters are those that the model bench wrote at the corner
(parameters.json in its run folder), so the block runs are not repeated here.
Writes the results as a reStructuredText table and two plots.
"""
import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402

LEVELS_DBFS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0]
LONG_RECORD = 4 * bench.TONE_RECORD         # 80 ms, 12.5 Hz bins
STEP_AT = 2000
STEP_RECORD = 40000                          # 7 ms
STEP_WINDOW = 10e-6
STEP_TOLERANCE = 5e-3
WORKERS = 4


def tone_run(folder, parameters, level, record, name):
    samples, _ = bench.run_model(folder, parameters, "tone",
                                 {"tone_hz": bench.TONE_HZ, "tone_dbfs": level,
                                  "record_start": bench.TONE_SETTLE, "record_periods": record},
                                 record, name=name)
    return samples[:, 1]


def step_run(folder, parameters):
    samples, log = bench.run_model(folder, parameters, "step",
                                   {"step_period": STEP_AT, "record_start": 0,
                                    "record_periods": STEP_RECORD}, STEP_RECORD, name="step")
    taken = [int(line.split("=")[1]) for line in log.splitlines() if line.startswith("step_taken_period")]
    if len(taken) != 1:
        raise bench.BenchError(f"step run reports {len(taken)} steps")
    times = np.arange(STEP_RECORD) * bench.PERIOD
    # the output is recorded from the second running period on
    step_time = (taken[0] - 1) * bench.PERIOD
    end = step_time + 100e-6
    inside = times <= end
    change, settling = measure.step_settling(times[inside], samples[inside, 1], step_time,
                                             STEP_WINDOW, STEP_TOLERANCE)
    return change, settling


def plot(corner, levels, long_samples, out_spectrum, out_levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # peak amplitude: the window's sum is the record's length times its first term
    length = len(long_samples)
    spectrum = np.abs(measure.windowed_spectrum(long_samples)) * 2 / (length * measure.WINDOW_TERMS[0])
    frequencies = np.fft.rfftfreq(length, bench.PERIOD)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.semilogx(frequencies[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.6)
    axis.axvline(20e3, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlim(20, bench.CLOCK_HZ / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("amplitude (dBV, Blackman-Harris)")
    axis.set_title(f"model output, 1 kHz at -3 dBFS, {corner}, 80 ms")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_spectrum)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot([level for level, _, _ in levels], [sndr for _, sndr, _ in levels], marker="o")
    axis.axhline(82, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR, 20 kHz band (dB)")
    axis.set_title(f"model SNDR against level, 1 kHz, {corner}")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_levels)


def describe(thd):
    return "below the noise floor" if thd is None else f"{thd:.2f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=pathlib.Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("--spectrum-png", type=pathlib.Path, required=True)
    parser.add_argument("--levels-png", type=pathlib.Path, required=True)
    arguments = parser.parse_args()

    parameters = json.loads(arguments.parameters.read_text())
    arguments.work.mkdir(parents=True, exist_ok=True)
    bench.build_model(arguments.work)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        level_jobs = {level: pool.submit(tone_run, arguments.work, parameters, level,
                                         bench.TONE_RECORD, f"level_{abs(level)}")
                      for level in LEVELS_DBFS}
        long_job = pool.submit(tone_run, arguments.work, parameters, bench.TONE_DBFS, LONG_RECORD, "long")
        step_job = pool.submit(step_run, arguments.work, parameters)
        levels = []
        for level, job in level_jobs.items():
            sndr, thd, _ = measure.sndr_thd(job.result(), bench.CLOCK_HZ, bench.TONE_HZ)
            levels.append((level, sndr, thd))
        long_samples = long_job.result()
        change, settling = step_job.result()

    long_sndr, long_thd, _ = measure.sndr_thd(long_samples, bench.CLOCK_HZ, bench.TONE_HZ)
    plot(arguments.corner, levels, long_samples,
         arguments.spectrum_png, arguments.levels_png)

    lines = [
        f"Model long run at {arguments.corner}",
        "=" * len(f"Model long run at {arguments.corner}"),
        "",
        f"Written by model/sweep.py (make model-long) from the parameters that the",
        f"model bench wrote at {arguments.corner}. 1 kHz tone, 20 kHz band, 20 ms records",
        "unless stated.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Level (dBFS)",
        "     - SNDR (dB)",
        "     - THD (dB)",
    ]
    for level, sndr, thd in levels:
        lines += [f"   * - {level}", f"     - {sndr:.2f}", f"     - {describe(thd)}"]
    lines += [f"   * - -3, 80 ms", f"     - {long_sndr:.2f}", f"     - {describe(long_thd)}", "",
              f"Code step from mid-scale to half scale: {change:.5f} V, mean over the 10 us ending",
              f"100 us after the new sample is taken; within 5 mV (1 %) of that value {settling * 1e6:.1f} us",
              "after it is taken.", ""]
    arguments.table.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasurementError, OSError) as error:
        print(f"model long run: {error}", file=sys.stderr)
        sys.exit(1)
