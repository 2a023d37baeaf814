import math

import numpy as np
import pytest

from igloo import measure


def sampled(function, stop=20e-9, points=9001):
    time = np.sort(np.concatenate([np.linspace(0, stop, points), np.random.default_rng(7).uniform(0, stop, 500)]))
    return time, function(time)


def test_sine_into_50_ohm_gives_exact_dbm():
    time, value = sampled(lambda t: 1.0 * np.sin(2 * np.pi * measure.F0 * t + 0.3))
    peak = measure.fundamental(time, value, 5e-9, 20)
    assert abs(peak) == pytest.approx(1.0, abs=1e-3)
    assert measure.dbm(peak) == pytest.approx(10.0, abs=0.01)
    assert measure.dbm(0.5) == pytest.approx(10 * math.log10(0.25 / 100 / 1e-3), abs=1e-9)


def test_available_power_of_source_emf():
    assert measure.available_w(2 * math.sqrt(2 * 50 * 2e-3)) == pytest.approx(2e-3, rel=1e-12)
    assert measure.available_w(2 * math.sqrt(2 * 50 * 2e-3), 25) == pytest.approx(4e-3, rel=1e-12)


def test_window_outside_run_fails():
    time, value = sampled(lambda t: np.sin(2 * np.pi * measure.F0 * t))
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, value, 15e-9, 20)


def test_pae_known_answer_and_swapped_powers():
    pae = measure.pae_pct(output_w=0.05, input_w=0.002, supply_w=0.12)
    assert pae == pytest.approx(40.0)
    swapped = measure.pae_pct(output_w=0.002, input_w=0.05, supply_w=0.12)
    assert swapped != pytest.approx(40.0)
    with pytest.raises(TypeError):
        measure.pae_pct(0.05, 0.002, 0.12)


def test_pae_without_supply_fails():
    with pytest.raises(measure.MeasureError):
        measure.pae_pct(output_w=0.05, input_w=0.002, supply_w=0.0)


@pytest.mark.parametrize("values", [{"tt": 16.1, "ss": 14.2, "ff": 17.0}, {"ff": 17.0, "ss": 14.2, "tt": 16.1}])
def test_worst_corner_higher_is_better(values):
    assert measure.worst(values, "higher") == "ss"


@pytest.mark.parametrize("values", [{"tt": 1.7, "ff": 1.9}, {"ff": 1.9, "tt": 1.7}])
def test_worst_corner_lower_is_better(values):
    assert measure.worst(values, "lower") == "ff"


def test_worst_needs_values_and_a_sense():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "higher")
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": 1.0}, "min")


def test_subharmonic_spur_level():
    time, value = sampled(lambda t: np.sin(2 * np.pi * measure.F0 * t) + 0.01 * np.sin(np.pi * measure.F0 * t))
    lines = measure.spectrum(time, value, 5e-9, 20)
    assert measure.spur_db(lines, 20) == pytest.approx(-40.0, abs=0.1)


def test_clean_harmonics_are_no_spur():
    time, value = sampled(lambda t: np.sin(2 * np.pi * measure.F0 * t) + 0.3 * np.sin(4 * np.pi * measure.F0 * t))
    lines = measure.spectrum(time, value, 5e-9, 20)
    assert measure.spur_db(lines, 20) < -80


def test_detrended_swing_ignores_quadratic_settling():
    time = np.linspace(0, 50e-9, 5001)
    ramp = 0.3 + 2e6 * time - 1e13 * time ** 2
    ring = 1e-3 * np.sin(2 * np.pi * 0.5e9 * time)
    assert measure.detrended_peak_to_peak(time, ramp) < 1e-9
    assert measure.detrended_peak_to_peak(time, ramp + ring) == pytest.approx(2e-3, rel=0.05)
    assert measure.dbv(0.0) == pytest.approx(-180.0)


def test_rollett_factor_of_a_matched_attenuator():
    s21 = np.array([0.5 + 0j])
    k, delta = measure.stability(np.array([0j]), s21, s21, np.array([0j]))
    assert k[0] == 2.125
    assert delta[0] == 0.25
