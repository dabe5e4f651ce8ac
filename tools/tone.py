"""Harmonics of a tone run, the channel's own after its bit stream's ideal response.

The bit stream's response through an ideal double pole, with its corner
frequency, gain, offset and a small delay fitted by least squares, is taken
from the output. The residual holds what the channel adds to its bit stream,
so the datapath's own harmonics drop out. Its second harmonic is also given as
the even charge error E = Q01 + Q10 - Q00 - Q11 of the switch that would make
it, half of E on each transition.

usage:
  tone.py channel RUN_FOLDER --parameters PARAMETERS.json [--tone-hz F] [--cycles N] [--json OUT]
  tone.py model MODEL_RUN_FOLDER --work FOLDER [--tone-hz F] [--cycles N] [--json OUT]
  tone.py table FOLDER --settings NAME ...
"""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import measure  # noqa: E402

CLOCK_HZ = bench.CLOCK_HZ
PERIOD = bench.PERIOD
TONE_HZ = 6300.0
TONE_DBFS = -3.0
CYCLES = 2
DOUBLE_POLE_HZ = 44100.0

# largest distance of a logged edge from the uniform grid
EDGE_TOLERANCE = 2e-9

# kernel length in periods, where a double pole at half the design's corner has
# settled to within 1e-9
KERNEL_PERIODS = 1000
# the fit's starting grid, about the design's corner and no delay, in the corner's
# share and in clock periods
F0_RANGE = (0.5, 1.5)
DELAY_RANGE = (-0.5, 1.0)

# bit history before the window, where the double pole's response has fallen below 1e-7
MIN_HISTORY = 400

# the model's tone run: settling before the record, and bit history before the window
MODEL_SETTLE = 2000
MODEL_HISTORY = 1200

CHARGE_PAIRS = ("00", "01", "10", "11")


class ToneError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ToneError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ToneError(f"{what}: {text!r} is not finite")
    return value


def read_columns(path, count):
    """Rows of count numbers; a missing file, an empty one or any other line fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ToneError(f"{path} missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != count:
            raise ToneError(f"{path.name} line {line_number}: {line!r}")
        rows.append([number(field, f"{path.name} line {line_number}") for field in fields])
    if not rows:
        raise ToneError(f"{path} is empty")
    return np.array(rows)


def levels(bits, what):
    if not np.all((bits == 0) | (bits == 1)):
        raise ToneError(f"{what}: bits other than 0 and 1")
    return 2.0 * bits - 1.0


# reading the runs

def channel_record(out_path, bits_path):
    """Bit levels from the first bit on and the output's mean over each period.

    The bits file holds each falling edge of dac_clk in ns and the bit that
    the switch takes there. The output is v(out) at ngspice's own time points.
    The mean over the period from each edge is the exact integral of the
    piecewise linear output. Periods that the output does not cover are NaN.
    """
    bits = read_columns(bits_path, 2)
    # The logic sees each clock edge at an analog time point, which may fall a
    # fraction of a ns from the ideal source's edge, so the periods are taken on
    # the uniform grid that fits the edges.
    times_read = bits[:, 0] * 1e-9
    count = np.arange(len(times_read))
    edges = np.mean(times_read - count * PERIOD) + count * PERIOD
    if len(edges) < 2 or np.max(np.abs(times_read - edges)) > EDGE_TOLERANCE:
        raise ToneError(f"{bits_path}: edges are not one clock period apart")
    output = read_columns(out_path, 2)
    times, values = output[:, 0], output[:, 1]
    if np.any(np.diff(times) <= 0):
        raise ToneError(f"{out_path}: times do not rise")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])

    def integral_at(t):
        index = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(times) - 2)
        step = t - times[index]
        slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
        return integral[index] + values[index] * step + slope * step ** 2 / 2

    covered = (edges >= times[0]) & (edges + PERIOD <= times[-1])
    means = np.full(len(edges), np.nan)
    start = edges[covered]
    means[covered] = (integral_at(start + PERIOD) - integral_at(start)) / PERIOD
    return levels(bits[:, 1], str(bits_path)), means


def model_record(out_path, bits_path):
    """Bit levels and the model's output mean over the same periods."""
    output = read_columns(out_path, 2)
    bits = read_columns(bits_path, 1)[:, 0]
    if len(bits) != len(output):
        raise ToneError(f"{bits_path} holds {len(bits)} bits for {len(output)} periods")
    return levels(bits, str(bits_path)), output[:, 1]


def window_of(means, tone_hz, cycles):
    """The last whole tone periods that the output covers, as a slice."""
    length = cycles * CLOCK_HZ / tone_hz
    if abs(length - round(length)) > 1e-6:
        raise ToneError(f"{cycles} periods of {tone_hz} Hz are not a whole number of clock periods")
    length = int(round(length))
    covered = np.nonzero(np.isfinite(means))[0]
    if len(covered) == 0:
        raise ToneError("the output covers no whole clock period")
    end = covered[-1] + 1
    start = end - length
    if start < MIN_HISTORY or not np.all(np.isfinite(means[start:end])):
        raise ToneError(f"the record holds no {cycles} tone periods after {MIN_HISTORY} "
                        "periods of bit history")
    return slice(start, end)


# the ideal response

def _step_integral(t, omega):
    """Integral from 0 to t of the double pole's unit step response."""
    t = np.maximum(t, 0.0)
    return t - (2.0 - (2.0 + omega * t) * np.exp(-omega * t)) / omega


def kernel(f0_hz, delay_s, length=KERNEL_PERIODS):
    """Output mean over period m of a unit level held for one period from delay_s, m = -1 to length-1."""
    omega = 2 * math.pi * f0_hz
    m = np.arange(-1, length) * PERIOD - delay_s
    return (_step_integral(m + PERIOD, omega) - 2 * _step_integral(m, omega)
            + _step_integral(m - PERIOD, omega)) / PERIOD


def ideal(levels_in, f0_hz, delay_s):
    """Unit-gain ideal response to a level sequence, as output means over its periods."""
    taps = kernel(f0_hz, delay_s)
    response = np.convolve(levels_in, taps[1:])[:len(levels_in)]
    response[:-1] += taps[0] * levels_in[1:]
    return response


def _linear_fit(shape, target):
    design = np.column_stack([shape, np.ones(len(shape))])
    (gain, offset), *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ np.array([gain, offset])
    return gain, offset, residual


def fit(levels_in, means, window):
    """Corner frequency, delay, gain and offset of the ideal double pole that fits best."""
    target = means[window]

    def cost(point):
        f0 = DOUBLE_POLE_HZ * point[0]
        delay = PERIOD * point[1]
        _, _, residual = _linear_fit(ideal(levels_in, f0, delay)[window], target)
        return float(residual @ residual)

    # a coarse grid, then the simplex from its best point
    grid = [(f, d) for f in np.linspace(*F0_RANGE, 13) for d in np.linspace(*DELAY_RANGE, 7)]
    best = min(grid, key=cost)
    f0_scale, delay_scale = _simplex(cost, np.array(best), np.array([0.02, 0.1]))
    f0 = DOUBLE_POLE_HZ * f0_scale
    delay = PERIOD * delay_scale
    gain, offset, residual = _linear_fit(ideal(levels_in, f0, delay)[window], target)
    return {"f0_hz": f0, "delay_s": delay, "gain": gain, "offset": offset}, residual


def _simplex(cost, start, scale, iterations=400):
    """Nelder-Mead in two dimensions, a fixed count of steps."""
    points = [start, start + [scale[0], 0], start + [0, scale[1]]]
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = (points[0] + points[1]) / 2
        reflected = centre + (centre - points[2])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[2])
            expanded_value = cost(expanded)
            points[2], values[2] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[1]:
            points[2], values[2] = reflected, value
        else:
            contracted = centre + 0.5 * (points[2] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[2]:
                points[2], values[2] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    return points[int(np.argmin(values))]


# measurements

def phasor(samples, rate_hz, frequency_hz):
    """Complex amplitude of one whole-period component, one DFT bin without a window."""
    index = np.arange(len(samples))
    return 2.0 * np.dot(samples, np.exp(-2j * math.pi * frequency_hz / rate_hz * index)) / len(samples)


def in_band_rms(samples, rate_hz, tone_hz, band_hz=measure.BAND_HZ):
    """RMS over the band's bins, the tone's bin left out, of a whole-period record."""
    spectrum = np.fft.rfft(samples - samples.mean())
    resolution = rate_hz / len(samples)
    bins = np.arange(len(spectrum)) * resolution
    inside = (bins >= band_hz[0]) & (bins <= band_hz[1]) & (np.abs(bins - tone_hz) > resolution / 2)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / len(samples)


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def analyse(levels_in, means, tone_hz, cycles, charges):
    """Figures of the raw output and the residual over the last whole tone periods."""
    window = window_of(means, tone_hz, cycles)
    parameters, residual = fit(levels_in, means, window)
    raw = means[window]
    carrier = abs(phasor(raw, CLOCK_HZ, tone_hz))
    figures = {
        "fit_f0_khz": parameters["f0_hz"] / 1e3,
        "fit_delay_ns": parameters["delay_s"] * 1e9,
        "fit_gain": parameters["gain"],
        "fit_offset_mv": parameters["offset"] * 1e3,
        "raw_fundamental_v": carrier,
        "residual_fundamental_dbc": db(abs(phasor(residual, CLOCK_HZ, tone_hz)) / carrier),
    }
    for order in (2, 3):
        figures[f"raw_hd{order}_dbc"] = db(abs(phasor(raw, CLOCK_HZ, order * tone_hz)) / carrier)
        figures[f"hd{order}_dbc"] = db(abs(phasor(residual, CLOCK_HZ, order * tone_hz)) / carrier)
    figures["raw_inband_uvrms"] = in_band_rms(raw, CLOCK_HZ, tone_hz) * 1e6
    figures["residual_inband_uvrms"] = in_band_rms(residual, CLOCK_HZ, tone_hz) * 1e6

    # a transition between unlike bits carries half of E more than the linear pair would
    transitions = np.concatenate([[0.0], (np.diff(levels_in) != 0).astype(float)])
    shape = parameters["gain"] * ideal(transitions, parameters["f0_hz"], parameters["delay_s"])[window]
    swing = charges["11"] - charges["00"]
    unit = phasor(shape, CLOCK_HZ, 2 * tone_hz) / swing
    second = phasor(residual, CLOCK_HZ, 2 * tone_hz)
    error = (np.conj(unit) * second).real / abs(unit) ** 2
    figures["charge_error_fc"] = error * 1e15
    # the share of the residual's second harmonic that such a charge explains
    figures["charge_error_share"] = abs(error * unit) / abs(second) if abs(second) > 0 else 0.0
    return figures


# the two sources

def switch_deck_charges(folder):
    """Charges per pair of bits as the model bench's charge deck measured them, in C.

    The deck prints the charges to six digits and its charge error from the
    unrounded charges, so the error is set from the latter.
    """
    log = pathlib.Path(folder) / "charge.log"
    if not log.exists():
        raise ToneError(f"{log} missing")
    names = [f"charge_{pair}_pc" for pair in CHARGE_PAIRS] + ["charge_error_fc"]
    try:
        found = bench.figures_of(log.read_text(), names, "charge")
    except bench.BenchError as error:
        raise ToneError(str(error)) from None
    measured = {pair: found[f"charge_{pair}_pc"] * 1e-12 for pair in CHARGE_PAIRS}
    return bench.switch_charges(measured, found["charge_error_fc"] * 1e-15)


def channel(arguments):
    charges = switch_deck_charges(arguments.parameters.parent)
    levels_in, means = channel_record(arguments.folder / "tone_out.txt", arguments.folder / "tone_bits.txt")
    return analyse(levels_in, means, arguments.tone_hz, arguments.cycles, charges)


def model(arguments):
    """The model's tone run with its noise off and the switch charges as the switch deck measured them."""
    folder = arguments.folder
    parameters_path = folder / "parameters.json"
    if not parameters_path.exists():
        raise ToneError(f"{parameters_path} missing")
    parameters = json.loads(parameters_path.read_text())
    charges = switch_deck_charges(folder)
    for pair, charge in charges.items():
        parameters[f"charge_{pair}"] = charge
    parameters.update({"noise_white": 0.0, "noise_flicker": 0.0, "tone_hz": arguments.tone_hz,
                       "tone_dbfs": TONE_DBFS, "record_start": MODEL_SETTLE})
    length = int(round(arguments.cycles * CLOCK_HZ / arguments.tone_hz)) + MODEL_HISTORY
    parameters["record_periods"] = length
    work = arguments.work
    work.mkdir(parents=True, exist_ok=True)
    bench.build_model(work)
    command = ["vvp", "-n", "model.vvp", "+mode_tone", "+output=model_tone.txt", "+bits=model_bits.txt"]
    command += [f"+{key}={value:.12e}" for key, value in parameters.items()]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "model_tone.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ToneError(f"model tone run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    levels_in, means = model_record(work / "model_tone.txt", work / "model_bits.txt")
    if len(means) != length:
        raise ToneError(f"model_tone.txt holds {len(means)} periods, not {length}")
    figures = analyse(levels_in, means, arguments.tone_hz, arguments.cycles, charges)
    error = charges["01"] + charges["10"] - charges["00"] - charges["11"]
    figures["switch_deck_charge_error_fc"] = error * 1e15
    return figures


def cpu_seconds(log):
    """The run's own CPU time as ngspice printed it, or None where it printed none."""
    if not log.exists():
        raise ToneError(f"{log} missing")
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log.read_text(), re.MULTILINE)
    return number(found[-1], f"{log} analysis time") if found else None


def table(arguments):
    """The runs' figures side by side with the model's, as a reStructuredText table."""
    import tone_config
    folder = arguments.folder
    rows = []
    for corner in tone_config.CORNERS:
        for setting in arguments.settings:
            path = folder / f"tone_{setting}_{corner}.json"
            if not path.exists():
                raise ToneError(f"{path} missing")
            figures = json.loads(path.read_text())
            seconds = cpu_seconds(folder / "run" / "spec" / f"tone_{setting}" / corner / "run.log")
            options = tone_config.SETTINGS[setting].replace(" rshunt=1e12", "")
            rows.append((corner, f"transistors, {options}", figures,
                         "not printed" if seconds is None else f"{seconds:.0f}"))
        path = folder / f"model_{corner}.json"
        if not path.exists():
            raise ToneError(f"{path} missing")
        rows.append((corner, "model, switch charges as measured, noise off", json.loads(path.read_text()), ""))
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Run", "HD2 (dBc)", "HD3 (dBc)", "Raw HD2 (dBc)", "Raw HD3 (dBc)",
              "E (fC)", "Residual (uVrms)", "CPU (s)"]
    lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
    for corner, run, figures, seconds in rows:
        cells = [run, f"{figures['hd2_dbc']:.1f}", f"{figures['hd3_dbc']:.1f}",
                 f"{figures['raw_hd2_dbc']:.1f}", f"{figures['raw_hd3_dbc']:.1f}",
                 f"{figures['charge_error_fc']:+.3f}", f"{figures['residual_inband_uvrms']:.2f}", seconds]
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="harmonics of a tone run")
    parser.add_argument("source", choices=("channel", "model", "table"))
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--parameters", type=pathlib.Path)
    parser.add_argument("--work", type=pathlib.Path)
    parser.add_argument("--settings", nargs="+")
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--json", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    if arguments.source == "table":
        if not arguments.settings:
            parser.error("table needs --settings")
        table(arguments)
        return
    if arguments.source == "channel" and arguments.parameters is None:
        parser.error("channel needs --parameters, the model bench's parameters.json at the corner")
    if arguments.source == "model" and arguments.work is None:
        parser.error("model needs --work")
    figures = channel(arguments) if arguments.source == "channel" else model(arguments)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.json:
        arguments.json.write_text(json.dumps({name: float(value) for name, value in figures.items()},
                                             indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ToneError, bench.BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
