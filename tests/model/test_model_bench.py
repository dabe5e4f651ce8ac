import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import filter_response  # noqa: E402
import measure  # noqa: E402

# figures of the kind that the block runs give at tt
PARAMETERS = {
    "period": 1 / 5.6448e6,
    "r1": 72180.0, "r2": 72180.0, "r3": 72180.0, "r4": 36090.0, "r5": 72180.0, "r6": 72180.0,
    "c1": 50.1e-12, "c2": 50.1e-12, "c3": 1.84e-12,
    "oa1_gain": 40750.0, "oa1_pole1_hz": 130.0, "oa1_pole2_hz": 14.1e6,
    "oa2_gain": 37140.0, "oa2_pole1_hz": 141.7, "oa2_pole2_hz": 10.8e6,
    "charge_00": -2.458e-12, "charge_01": 2.469e-12, "charge_10": -2.469e-12, "charge_11": 2.458e-12,
    "noise_white": 0.0, "noise_flicker": 0.0, "noise_seed": float(int.from_bytes(b"test", "big")),
}
SWITCH = {"charge_00_pc": -2.458, "charge_01_pc": 2.469, "charge_10_pc": -2.469, "charge_11_pc": 2.458}


def charges(error_fc=0.0):
    measured = bench.measured_charges(SWITCH)
    measured["01"] += error_fc * 1e-15 - (measured["01"] + measured["10"] - measured["00"] - measured["11"])
    return measured


def test_bound_is_the_rows():
    # the model's figures hold only for the seeds that the charge-error row admits
    with open(ROOT / "signoff" / "audiodac.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    row = rows["charge_error"]
    assert (row["min"], row["max"]) == (-bench.CHARGE_ERROR_BOUND_FC, bench.CHARGE_ERROR_BOUND_FC)


@pytest.mark.parametrize("error_fc", [0.6, -0.6, 0.35, -0.35])
def test_error_outside_the_bound_is_kept(error_fc):
    assert bench.error_used(error_fc * 1e-15) == error_fc * 1e-15


@pytest.mark.parametrize("error_fc, used_fc", [(-0.2, -0.35), (0.2, 0.35), (-0.01, -0.35), (0.01, 0.35)])
def test_bound_taken_on_the_side_of_the_corner_error(error_fc, used_fc):
    assert bench.error_used(error_fc * 1e-15) == pytest.approx(used_fc * 1e-15, rel=1e-12)


def test_charges_moved_to_the_error_used():
    measured = charges(-0.1)
    moved = bench.switch_charges(measured, -0.5e-15)
    assert bench.charge_error(moved) == pytest.approx(-0.5e-15, rel=1e-9)
    # both transitions take half, the odd part and the steady pairs stay
    assert moved["01"] - measured["01"] == pytest.approx(-0.2e-15, rel=1e-6)
    assert moved["10"] - measured["10"] == pytest.approx(-0.2e-15, rel=1e-6)
    assert moved["01"] - moved["10"] == pytest.approx(measured["01"] - measured["10"], rel=1e-12)
    assert moved["00"] == measured["00"] and moved["11"] == measured["11"]
    larger = bench.switch_charges(charges(0.3), 0.5e-15)
    assert bench.charge_error(larger) == pytest.approx(0.5e-15, rel=1e-9)


def test_switch_charges_with_one_sign_fail():
    broken = {**SWITCH, "charge_00_pc": 0.1}
    with pytest.raises(bench.BenchError):
        bench.measured_charges(broken)


def test_second_pole_from_lag_at_unity_gain():
    gain, pole1, pole2 = 4e4, 130.0, 14e6
    frequencies = np.geomspace(1e5, 1e8, 20001)
    magnitude = np.abs(filter_response.opamp_gain(gain, pole1, pole2, 2j * math.pi * frequencies))
    ugf = frequencies[np.argmin(np.abs(magnitude - 1))]
    lag = math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    assert bench.second_pole(ugf, pole1, lag, "oa") == pytest.approx(pole2, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.second_pole(ugf, pole1, 80.0, "oa")


def test_noise_fit_returns_white_and_flicker():
    frequencies = np.geomspace(20, 20000, 91)
    white, flicker = 1.2e-14, 3.3e-12
    gain = np.array([abs(filter_response.response(PARAMETERS, f)) for f in frequencies])
    density = np.sqrt(white + flicker / frequencies) * gain
    fitted = bench.fit_noise(frequencies, density, PARAMETERS)
    assert fitted[0] == pytest.approx(white, rel=1e-3)
    assert fitted[1] == pytest.approx(flicker, rel=1e-3)
    inband = measure.integrate_noise(frequencies, density) * 1e6
    assert bench.model_noise_uvrms(PARAMETERS, *fitted) == pytest.approx(inband, rel=0.01)


def test_figures_missing_or_garbled_fail():
    log = "r_unit_ohm = 18045.1\nc_unit_pf = 2.004\n"
    assert bench.figures_of(log, ["r_unit_ohm", "c_unit_pf"], "units")["c_unit_pf"] == 2.004
    with pytest.raises(bench.BenchError):
        bench.figures_of(log, ["r_unit_ohm", "c_lead_pf"], "units")
    with pytest.raises(bench.BenchError):
        bench.figures_of("r_unit_ohm = nan\n", ["r_unit_ohm"], "units")
    with pytest.raises(bench.BenchError):
        bench.figures_of("r_unit_ohm = 18k0\n", ["r_unit_ohm"], "units")


def test_spectrum_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(tmp_path / "output_noise.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("".join(f" {20 * k} 1e-7\n" for k in range(1, 20)) + " 400 1e-7 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)


@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    bench.build_model(folder)
    return folder


@pytest.mark.parametrize("frequency", [5000.0, 20000.0])
def test_filter_model_follows_its_node_equations(model_build, frequency):
    cycles = 25
    record = int(round(cycles * 5.6448e6 / frequency))
    sine, _ = bench.run_model(model_build, PARAMETERS, "sine",
                           {"sine_hz": frequency, "sine_volts": 0.1, "record_start": 2000,
                            "record_periods": record}, record)
    amplitude = measure.tone_amplitude(sine[:, 0], 5.6448e6, frequency)
    expected = filter_response.attenuation_db(PARAMETERS, frequency)
    assert 20 * math.log10(0.1 / amplitude) == pytest.approx(expected, abs=0.01)


def test_missing_model_parameter_stops_the_run(model_build):
    partial = {name: value for name, value in PARAMETERS.items() if name != "c3"}
    with pytest.raises(bench.BenchError):
        bench.run_model(model_build, partial, "sine",
                        {"sine_hz": 20000.0, "sine_volts": 0.1, "record_start": 10,
                         "record_periods": 100}, 100)
