import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import charge_48k  # noqa: E402
import filter_response  # noqa: E402
import measure  # noqa: E402
import modes  # noqa: E402
from test_model_bench import PARAMETERS  # noqa: E402

# charges of the kind that the switch deck gives at tt, in C, with a charge error of -0.05 fC
CHARGES = {"00": -2.45809e-12, "01": 2.46920e-12, "10": -2.46885e-12, "11": 2.45848e-12}
RATIO = 5.6448 / 6.144


def switch_figures(charges, error_fc, period_ns):
    figures = {f"charge_{pair}_pc": charge * 1e12 for pair, charge in charges.items()}
    return {**figures, "charge_error_fc": error_fc, "measured_period_ns": period_ns}


def test_derived_charges_keep_the_error():
    derived = modes.derived_charges(CHARGES, RATIO)
    assert bench.charge_error(derived) == pytest.approx(bench.charge_error(CHARGES), abs=1e-21)


def test_held_pairs_scale_with_the_period():
    derived = modes.derived_charges(CHARGES, RATIO)
    assert derived["00"] == pytest.approx(RATIO * CHARGES["00"], rel=1e-12)
    assert derived["11"] == pytest.approx(RATIO * CHARGES["11"], rel=1e-12)


def test_edge_parts_stay():
    # a transition's edge part is its held pair's charge less its own, which the period does not set
    derived = modes.derived_charges(CHARGES, RATIO)
    assert derived["11"] - derived["01"] == pytest.approx(CHARGES["11"] - CHARGES["01"], abs=1e-21)
    assert derived["00"] - derived["10"] == pytest.approx(CHARGES["00"] - CHARGES["10"], abs=1e-21)


def test_same_period_leaves_the_charges():
    assert modes.derived_charges(CHARGES, 1.0) == CHARGES


def test_derivation_from_a_switch_of_held_currents_and_edge_parts():
    # a switch of held currents with fixed edge parts, measured at two periods
    current_high, current_low = 13.85e-6, -13.84e-6
    edge_rise, edge_fall = -10.72e-15, 10.76e-15

    def charges_at(period):
        return {"00": current_low * period, "11": current_high * period,
                "01": current_high * period - edge_rise, "10": current_low * period - edge_fall}

    at_44k, at_48k = charges_at(1 / 5.6448e6), charges_at(1 / 6.144e6)
    derived = modes.derived_charges(at_44k, RATIO)
    for pair in CHARGES:
        assert derived[pair] == pytest.approx(at_48k[pair], abs=1e-22)


def test_48k_charges_take_the_error_at_the_bound():
    switch = switch_figures(CHARGES, -0.046, 177.154)
    charges = modes.charges_48k(switch)
    assert bench.charge_error(charges) == pytest.approx(-0.35e-15, rel=1e-6)
    derived = modes.derived_charges(bench.measured_charges(switch), RATIO)
    assert charges["00"] == derived["00"] and charges["11"] == derived["11"]
    assert charges["01"] - charges["10"] == pytest.approx(derived["01"] - derived["10"], abs=1e-21)


def test_level_error():
    assert modes.level_error_db({0: -6.0, 40: -26.0}) == pytest.approx(0.0, abs=1e-12)
    assert modes.level_error_db({0: -6.0, 40: -25.9}) == pytest.approx(0.1, abs=1e-9)
    assert modes.level_error_db({0: -6.0, 40: -26.25}) == pytest.approx(0.25, abs=1e-9)


def test_fundamental_amplitude_of_whole_periods():
    length = 5632
    index = np.arange(3 * length)
    record = (0.3 + 0.5 * np.sin(2 * math.pi * index / length + 0.7)
              + 0.01 * np.sin(2 * math.pi * 2 * index / length) + 0.002 * np.cos(2 * math.pi * 5 * index / length))
    assert measure.fundamental_amplitude(record, length) == pytest.approx(0.5, rel=1e-12)


def test_fundamental_amplitude_rejects_part_periods():
    with pytest.raises(measure.MeasurementError):
        measure.fundamental_amplitude(np.ones(1000), 300)
    with pytest.raises(measure.MeasurementError):
        measure.fundamental_amplitude(np.array([]), 44)
    with pytest.raises(measure.MeasurementError):
        measure.fundamental_amplitude(np.array([0.0, np.nan, 1.0, 0.5]), 2)


def test_charge_check_of_a_derivation_that_holds():
    at_44k = switch_figures(CHARGES, -0.046, 177.154)
    at_48k = switch_figures(modes.derived_charges(CHARGES, 162.76 / 177.154), -0.046, 162.76)
    rows, errors, fixed = charge_48k.comparison(at_44k, at_48k)
    assert [row[0] for row in rows] == ["00", "01", "10", "11"]
    for _, _, derived, measured in rows:
        assert derived == pytest.approx(measured, abs=1e-9)
    assert errors == (-0.046, -0.046)
    assert fixed["11"] == pytest.approx(0.0, abs=1e-6) and fixed["00"] == pytest.approx(0.0, abs=1e-6)
    text = charge_48k.table({"tt": (rows, errors, fixed)})
    assert "     - +0.00" in text and "     - -0.046" in text


def test_charge_check_finds_a_part_that_does_not_scale():
    # 5 fC on each held pair and its transitions, whatever the period
    def charges_at(period_ns):
        scaled = modes.derived_charges(CHARGES, period_ns / 177.154)
        return {pair: charge + (5e-15 if pair in ("01", "11") else -5e-15) for pair, charge in scaled.items()}

    at_44k = switch_figures(charges_at(177.154), -0.046, 177.154)
    at_48k = switch_figures(charges_at(162.76), -0.046, 162.76)
    rows, _, fixed = charge_48k.comparison(at_44k, at_48k)
    assert fixed["11"] == pytest.approx(5.0, rel=1e-6) and fixed["00"] == pytest.approx(-5.0, rel=1e-6)
    shortfall = (1 - 162.76 / 177.154) * 5e-15 * 1e12
    for pair, _, derived, measured in rows:
        assert measured - derived == pytest.approx(shortfall if pair in ("01", "11") else -shortfall, rel=1e-6)


def test_charge_check_without_a_run_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        charge_48k.run_figures(tmp_path, "tt", charge_48k.PERIOD_48K)


@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("modes")
    bench.build_model(folder)
    return folder


def finish_ps(log):
    found = re.findall(r"\$finish called at (\d+) \(1ps\)", log)
    assert len(found) == 1, log
    return int(found[0])


def test_clock_follows_the_period(model_build):
    # the same number of periods takes the period's time
    extra = {"sine_hz": 20000.0, "sine_volts": 0.1, "record_start": 10, "record_periods": 200}
    _, at_44k = bench.run_model(model_build, PARAMETERS, "sine", extra, 200, name="clock_44k")
    faster = {**PARAMETERS, "period": 1 / 6.144e6}
    _, at_48k = bench.run_model(model_build, faster, "sine", extra, 200, name="clock_48k")
    assert finish_ps(at_48k) / finish_ps(at_44k) == pytest.approx(RATIO, rel=1e-4)


def test_filter_model_at_48k(model_build):
    clock = 6.144e6
    record = int(round(25 * clock / 20000.0))
    parameters = {**PARAMETERS, "period": 1 / clock}
    sine, _ = bench.run_model(model_build, parameters, "sine",
                              {"sine_hz": 20000.0, "sine_volts": 0.1, "record_start": 2000,
                               "record_periods": record}, record, name="sine_48k")
    amplitude = measure.tone_amplitude(sine[:, 0], clock, 20000.0)
    expected = filter_response.attenuation_db(parameters, 20000.0)
    assert 20 * math.log10(0.1 / amplitude) == pytest.approx(expected, abs=0.01)


def test_test_tone_follows_the_volume(model_build):
    quiet = {**PARAMETERS, "charge_01": 2.458e-12, "charge_10": -2.458e-12}
    levels = {volume: modes.test_tone_level(model_build, quiet, volume) for volume in (0, 40)}
    # -5.997 dBFS at the switch, and the filter's gain of one at 1 kHz
    assert levels[0] == pytest.approx(-6.0, abs=0.05)
    assert modes.level_error_db(levels) < 0.01


def test_volume_outside_the_settings_stops_the_run(model_build):
    with pytest.raises(bench.BenchError):
        bench.run_model(model_build, PARAMETERS, "test_tone",
                        {"volume": 128, "record_start": 10, "record_periods": 100}, 100)
