"""Real-number model of the channel at the corner that signoff gives.

Block runs of the op-amp, the passive units, the drawn switch and the held
channel set the model's parameters; the model then runs on the landed logic's
bit stream. The held channel's attenuation at 20 kHz is the figure that the
model is compared with and never takes a parameter from.
"""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import cpu_time  # noqa: E402
import filter_response  # noqa: E402
import measure  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
MODEL_SOURCES = ["audiodac_model_pkg.sv", "audiodac_switch_model.sv", "audiodac_noise_model.sv",
                 "audiodac_filter_model.sv", "audiodac_model_tb.sv"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the kit's cell models, for the cells that the clock gate instantiates
STDCELL_MODELS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
                  "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]

CLOCK_HZ = 5.6448e6
PERIOD = 1.0 / CLOCK_HZ
TONE_HZ = 1000.0
TONE_DBFS = -3.0
TONE_SETTLE = 11290            # 2 ms
TONE_RECORD = 112896           # 20 ms, 20 cycles of 1 kHz
SINE_HZ = 20000.0
SINE_VOLTS = 0.1
SINE_SETTLE = 2000
SINE_RECORD = 7056             # 25 cycles of 20 kHz

# bound of the project's charge-error row, which every mismatch seed stays within
CHARGE_ERROR_BOUND_FC = 0.35

# seeds by name, as the ASCII of the name
SEEDS = {"tone": int.from_bytes(b"tone", "big")}

UNITS_IN_R = {"r1": 4, "r2": 4, "r3": 4, "r4": 2, "r5": 4, "r6": 4}
UNITS_IN_C = 25

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def figures_of(log_text, names, deck):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{deck} {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no figure for {', '.join(missing)}")
    return found


def run_deck(folder, block, includes, names, source=None):
    """Run one block deck with the corner's header and netlist, and read its figures."""
    source = source or BLOCKS / f"{block}.sp"
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = [lines[0]] + [f".include {path}" for path in includes] + lines[1:]
    path = folder / f"{block}.sp"
    path.write_text("\n".join(deck) + "\n")
    # the project's benches include their parts from $ROOT, as signoff runs them
    environment = {**os.environ, "ROOT": str(ROOT)}
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{block}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{block}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        # stepping warnings are expected, a failed measure or any error is not
        if re.match(r"\s*error", line, re.IGNORECASE) or re.search(r"meas.*fail", line, re.IGNORECASE):
            raise BenchError(f"{block}: {line.strip()}")
    return figures_of(log, names, block)


def read_rows(path, skip_blank):
    """Rows of two numbers; any other line fails."""
    rows = []
    for number_line, line in enumerate(path.read_text().splitlines(), 1):
        if skip_blank and not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name} line {number_line}: {line!r}")
        rows.append([number(field, f"{path.name} line {number_line}") for field in fields])
    return np.array(rows).reshape(-1, 2)


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    if not path.exists():
        raise BenchError(f"noise spectrum {path.name} missing")
    spectrum = read_rows(path, skip_blank=True)
    if len(spectrum) < 10:
        raise BenchError(f"{path.name} holds {len(spectrum)} points")
    return spectrum[:, 0], spectrum[:, 1]


def second_pole(ugf_hz, pole1_hz, lag_deg, name):
    """Second pole that, with the first, gives the phase lag measured at unity gain."""
    rest = math.radians(lag_deg) - math.atan(ugf_hz / pole1_hz)
    if not 0.0 < rest < math.pi / 2:
        raise BenchError(f"{name}: lag {lag_deg:.1f} deg at unity gain leaves no second pole")
    return ugf_hz / math.tan(rest)


def measured_charges(switch):
    charges = {pair: switch[f"charge_{pair}_pc"] * 1e-12 for pair in ("00", "01", "10", "11")}
    if not charges["11"] > 0 > charges["00"]:
        raise BenchError(f"switch charges {charges} do not have the two signs of the two sides")
    return charges


def charge_error(charges):
    return charges["01"] + charges["10"] - charges["00"] - charges["11"]


def error_used(error):
    """The corner's charge error, or where it lies within the row's bound, the bound on its side.

    Every mismatch seed of the charge-error row stays within the bound, so a
    model that takes the bound holds for each of them.
    """
    bound = CHARGE_ERROR_BOUND_FC * 1e-15
    if abs(error) >= bound:
        return error
    return bound if error > 0 else -bound


def switch_charges(charges, error):
    """Charge per pair of bits with the charge error moved to the one given.

    The change is shared equally by the two transitions, 01 and 10, so the
    odd part Q01 - Q10, which a pure delay sets, stays as measured.
    """
    moved = dict(charges)
    extra = (error - charge_error(charges)) / 2
    moved["01"] += extra
    moved["10"] += extra
    return moved


def fit_noise(frequencies, density, parameters):
    """White and flicker densities at the switch node that give the held channel's output noise.

    Each point's output density is referred to the switch level through the
    model's own response, and S = white + flicker / f is fitted in relative error.
    """
    gain = np.array([abs(filter_response.response(parameters, f)) for f in frequencies])
    referred = (density / gain) ** 2
    if np.any(referred <= 0):
        raise BenchError("noise density is zero at some frequency")
    design = np.column_stack([1 / referred, 1 / (frequencies * referred)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(len(frequencies)), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = np.sum(1 / referred) / np.sum(1 / referred ** 2)
    if white < 0:
        white = 0.0
        flicker = np.sum(1 / (frequencies * referred)) / np.sum(1 / (frequencies * referred) ** 2)
    if white <= 0 and flicker <= 0:
        raise BenchError("noise fit gives no density")
    return float(white), float(flicker)


def model_noise_uvrms(parameters, white, flicker):
    frequencies = np.geomspace(*measure.BAND_HZ, 400)
    gain = np.array([abs(filter_response.response(parameters, f)) for f in frequencies])
    density = np.sqrt((white + flicker / frequencies)) * gain
    return measure.integrate_noise(frequencies, density) * 1e6


def build_model(folder):
    """Icarus build of the model around the landed logic, as model.vvp in folder."""
    sources = [ROOT / "model" / name for name in MODEL_SOURCES] + sorted((ROOT / "rtl").glob("*.sv"))
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    libraries = []
    for name in STDCELL_MODELS:
        if not (pdk / name).is_file():
            raise BenchError(f"missing kit cell model {pdk / name}")
        libraries += ["-l", str(pdk / name)]
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(s) for s in sources] + libraries,
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"model build failed: {build.stdout}{build.stderr}")


def run_model(folder, parameters, mode, extra, record, name=None):
    """Run the Icarus build of the model and return its two output columns and its log."""
    name = name or f"model_{mode}"
    output = folder / f"{name}.txt"
    arguments = [f"+{key}={value:.12e}" for key, value in {**parameters, **extra}.items()]
    command = ["vvp", "-n", "model.vvp", f"+mode_{mode}", f"+output={output.name}"] + arguments
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run {mode} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    values = read_rows(output, skip_blank=False)
    if len(values) != record:
        raise BenchError(f"{output.name} holds {len(values)} periods, not {record}")
    return values, result.stdout


def signoff_run():
    """The run folder and the corner's header and netlist that signoff gives a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    return folder, [header, netlist]


def block_runs(folder, cells):
    """Figures of the passive units, the op-amps, the drawn switch and the held channel."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    units = run_deck(folder, "units", cells, ["r_unit_ohm", "c_unit_pf", "c_lead_pf"])
    opamp = run_deck(folder, "opamp_open_loop", cells + [ROOT / "circuits/opamp.sp"],
                     [f"oa{k}_{name}" for k in (1, 2)
                      for name in ("gain", "pole1_hz", "ugf_hz", "lag_deg")])
    # the charge bench's own deck, so that the model takes what the row bounds
    switch = run_deck(folder, "charge", cells + [pdk / STDCELLS],
                      ["charge_00_pc", "charge_01_pc", "charge_10_pc", "charge_11_pc",
                       "charge_error_fc", "t_rise_ps", "t_fall_ps", "skew_ps", "measured_period_ns"],
                      source=ROOT / "benches" / "charge.sp")
    held = run_deck(folder, "held_filter", cells + [ROOT / "benches/held_channel.sp"],
                    ["out_v", "atten20k_db", "inband_uvrms"])
    if abs(switch["measured_period_ns"] * 1e-9 / PERIOD - 1) > 1e-3:
        raise BenchError(f"switch deck clock period {switch['measured_period_ns']} ns")
    return {"units": units, "opamp": opamp, "switch": switch, "held": held}


def corner_charges(switch):
    """Charges per pair of bits with the charge error that the model takes at the corner.

    The deck prints the charges to six digits, 0.01 fC, and its charge error
    from the unrounded charges, so the model sets the error from the latter.
    """
    return switch_charges(measured_charges(switch), error_used(switch["charge_error_fc"] * 1e-15))


def model_parameters(blocks, charges, clock_hz):
    """Filter, op-amp and switch parameters of the model clocked at clock_hz."""
    units, opamp = blocks["units"], blocks["opamp"]
    parameters = {"period": 1.0 / clock_hz}
    for name, count in UNITS_IN_R.items():
        parameters[name] = count * units["r_unit_ohm"]
    parameters["c1"] = parameters["c2"] = UNITS_IN_C * units["c_unit_pf"] * 1e-12
    parameters["c3"] = units["c_lead_pf"] * 1e-12
    for k in (1, 2):
        name = f"oa{k}"
        parameters[f"{name}_gain"] = opamp[f"{name}_gain"]
        parameters[f"{name}_pole1_hz"] = opamp[f"{name}_pole1_hz"]
        parameters[f"{name}_pole2_hz"] = second_pole(
            opamp[f"{name}_ugf_hz"], opamp[f"{name}_pole1_hz"], opamp[f"{name}_lag_deg"], name)
    for pair, charge in charges.items():
        parameters[f"charge_{pair}"] = charge
    return parameters


def channel_noise(folder, held, parameters):
    """White and flicker densities at the switch level, and the held channel's in-band noise in uVrms."""
    frequencies, density = read_spectrum(folder / "output_noise.txt")
    noise_uvrms = measure.integrate_noise(frequencies, density) * 1e6
    if abs(noise_uvrms / held["inband_uvrms"] - 1) > 0.02:
        raise BenchError(f"noise spectrum integrates to {noise_uvrms:.3f} uVrms, ngspice gives "
                         f"{held['inband_uvrms']:.3f}")
    white, flicker = fit_noise(frequencies, density, parameters)
    return white, flicker, noise_uvrms


def tone_figures(folder, parameters, clock_hz, settle, record, name=None):
    """SNDR, THD and THD's floor of the tone at TONE_DBFS, the model clocked at clock_hz.

    clock_hz must be the clock that the parameters were made for; the
    measurement takes its bins from it.
    """
    tone, _ = run_model(folder, parameters, "tone",
                        {"tone_hz": TONE_HZ, "tone_dbfs": TONE_DBFS,
                         "record_start": settle, "record_periods": record}, record, name=name)
    return measure.sndr_thd(tone[:, 1], clock_hz, TONE_HZ)


def main():
    folder, cells = signoff_run()

    # block runs
    blocks = block_runs(folder, cells)
    switch, held, opamp = blocks["switch"], blocks["held"], blocks["opamp"]
    charges = corner_charges(switch)
    parameters = model_parameters(blocks, charges, CLOCK_HZ)

    # noise of the held channel, referred to the switch level
    white, flicker, noise_uvrms = channel_noise(folder, held, parameters)
    parameters["noise_white"] = white
    parameters["noise_flicker"] = flicker
    parameters["noise_seed"] = float(SEEDS["tone"])
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # model runs
    build_model(folder)
    sndr, thd, thd_floor = tone_figures(folder, parameters, CLOCK_HZ, TONE_SETTLE, TONE_RECORD)
    quiet = {**parameters, "noise_white": 0.0, "noise_flicker": 0.0}
    sine, _ = run_model(folder, quiet, "sine",
                     {"sine_hz": SINE_HZ, "sine_volts": SINE_VOLTS,
                      "record_start": SINE_SETTLE, "record_periods": SINE_RECORD}, SINE_RECORD)
    atten_model = 20 * math.log10(SINE_VOLTS / measure.tone_amplitude(sine[:, 0], CLOCK_HZ, SINE_HZ))

    print(f"sndr_db = {sndr:.2f}")
    # where no harmonic stands clear of the noise, the figure is the floor it lies under
    print(f"thd_db = {thd if thd is not None else thd_floor:.2f}")
    print(f"thd_under_noise_floor = {int(thd is None)}")
    print(f"atten20k_error_db = {abs(atten_model - held['atten20k_db']):.4f}")
    print(f"atten20k_model_db = {atten_model:.4f}")
    print(f"atten20k_transistor_db = {held['atten20k_db']:.4f}")
    print(f"skew_ps = {switch['skew_ps']:.2f}")
    print(f"charge_error_fc = {switch['charge_error_fc']:.3f}")
    print(f"charge_error_used_fc = {charge_error(charges) * 1e15:.3f}")
    print(f"noise_uvrms = {noise_uvrms:.3f}")
    print(f"model_noise_uvrms = {model_noise_uvrms(parameters, white, flicker):.3f}")
    for k in (1, 2):
        print(f"oa{k}_gain_db = {20 * math.log10(opamp[f'oa{k}_gain']):.1f}")
        print(f"oa{k}_ugf_mhz = {opamp[f'oa{k}_ugf_hz'] / 1e6:.3f}")
    print(f"cpu_s = {cpu_time.seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
