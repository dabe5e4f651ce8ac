"""The model at 48 kHz and the volume of the test tone, at the corner that signoff gives.

The block runs are the model bench's. The 1 kHz tone runs at 6.144 MHz with
switch charges derived from the 44.1 kHz charge deck, and the logic's own test
tone runs at 44.1 kHz at volume 0 and at volume 40.
"""
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import bench  # noqa: E402
import cpu_time  # noqa: E402
import measure  # noqa: E402

CLOCK_48K_HZ = 6.144e6
TONE_48K_SETTLE = 12288          # 2 ms
TONE_48K_RECORD = 122880         # 20 ms, 20 cycles of 1 kHz

# test tone period, 44 samples of 128 clocks
TEST_TONE_CLOCKS = 44 * 128
VOLUME_SETTLE = TEST_TONE_CLOCKS
VOLUME_RECORD = 2 * TEST_TONE_CLOCKS
VOLUME_SETTINGS = (0, 40)
VOLUME_STEP_DB = -0.5

# seeds by name, as the ASCII of the name
SEEDS = {"fs48k": int.from_bytes(b"fs48k", "big")}


def derived_charges(charges, ratio):
    """Charges per pair of bits at ratio times the clock period that they were measured at.

    A held period, 00 or 11, delivers a charge in proportion to its length. A
    transition period is a held period of its new bit less an edge part, which
    the make delays set and the period does not, so it changes by as much as
    that held period does. The charge error Q01 + Q10 - Q00 - Q11 stays.
    """
    return {"00": ratio * charges["00"],
            "01": charges["01"] + (ratio - 1) * charges["11"],
            "10": charges["10"] + (ratio - 1) * charges["00"],
            "11": ratio * charges["11"]}


def charges_48k(switch):
    """Charges at 6.144 MHz from the 44.1 kHz deck, with the error that the model takes at the corner."""
    derived = derived_charges(bench.measured_charges(switch), bench.CLOCK_HZ / CLOCK_48K_HZ)
    return bench.switch_charges(derived, bench.error_used(switch["charge_error_fc"] * 1e-15))


def level_error_db(levels):
    """Distance of the level change from volume 0 to the last setting from its 0.5 dB steps."""
    first, last = VOLUME_SETTINGS[0], VOLUME_SETTINGS[-1]
    return abs(levels[last] - levels[first] - VOLUME_STEP_DB * (last - first))


def test_tone_level(folder, parameters, volume):
    """Peak amplitude of the test tone at the output at one volume setting, in dB re 1 V."""
    record, _ = bench.run_model(folder, parameters, "test_tone",
                                {"volume": volume, "record_start": VOLUME_SETTLE,
                                 "record_periods": VOLUME_RECORD},
                                VOLUME_RECORD, name=f"model_volume_{volume}")
    return 20 * math.log10(measure.fundamental_amplitude(record[:, 1], TEST_TONE_CLOCKS))


def main():
    folder, cells = bench.signoff_run()

    # block runs
    blocks = bench.block_runs(folder, cells)
    cpu_blocks = cpu_time.seconds()
    switch = blocks["switch"]
    charges = charges_48k(switch)
    parameters = bench.model_parameters(blocks, charges, CLOCK_48K_HZ)
    white, flicker, _ = bench.channel_noise(folder, blocks["held"], parameters)
    parameters["noise_white"] = white
    parameters["noise_flicker"] = flicker
    parameters["noise_seed"] = float(SEEDS["fs48k"])
    (folder / "parameters_48k.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # 1 kHz at 48 kHz
    bench.build_model(folder)
    sndr, thd, thd_floor = bench.tone_figures(folder, parameters, CLOCK_48K_HZ, TONE_48K_SETTLE,
                                              TONE_48K_RECORD, name="model_tone_48k")
    cpu_tone = cpu_time.seconds()

    # test tone at each volume, 44.1 kHz, noise off
    quiet = {**bench.model_parameters(blocks, bench.corner_charges(switch), bench.CLOCK_HZ),
             "noise_white": 0.0, "noise_flicker": 0.0, "noise_seed": float(bench.SEEDS["tone"])}
    levels = {volume: test_tone_level(folder, quiet, volume) for volume in VOLUME_SETTINGS}
    cpu_volume = cpu_time.seconds()

    print(f"sndr_48k_db = {sndr:.2f}")
    # where no harmonic stands clear of the noise, the figure is the floor it lies under
    print(f"thd_48k_db = {thd if thd is not None else thd_floor:.2f}")
    print(f"thd_48k_under_noise_floor = {int(thd is None)}")
    print(f"charge_error_used_48k_fc = {bench.charge_error(charges) * 1e15:.3f}")
    for pair in ("00", "01", "10", "11"):
        print(f"charge_{pair}_48k_pc = {charges[pair] * 1e12:.6f}")
    # peak amplitude in dB re 1 V
    for volume in VOLUME_SETTINGS:
        print(f"test_tone_{volume}_dbv = {levels[volume]:.4f}")
    print(f"volume_error_db = {level_error_db(levels):.4f}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"cpu_tone_48k_s = {cpu_tone - cpu_blocks:.1f}")
    print(f"cpu_volume_s = {cpu_volume - cpu_tone:.1f}")
    print(f"cpu_s = {cpu_time.seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasurementError, OSError) as error:
        print(f"model modes bench: {error}", file=sys.stderr)
        sys.exit(1)
