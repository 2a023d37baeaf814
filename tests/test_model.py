import math

import numpy as np
import pytest

from igloo import model
from tests.conftest import CASES

RAPP = {"gain": 9.0, "saturation": 0.25, "smoothness": 1.5}


def sweep(gain, saturation, smoothness, expansion=math.inf, drives=model.DRIVES_DBM):
    rows = []
    for drive_dbm in drives:
        drive = model.amplitude(drive_dbm)
        output = float(model.am_am(drive, gain, saturation, smoothness, expansion))
        rows.append({"drive_dbm": drive_dbm, "primary_w": output ** 2,
                     "phase_deg": float(model.saleh_phase(drive, 2e4, 1e3, -60.0)),
                     "supply_a": float(model.supply_current(output, 0.02, 0.3, 0.5))})
    return rows


def test_rapp_curve_is_recovered_from_five_noiseless_points():
    fitted = model.fit(sweep(**RAPP))
    for name, value in RAPP.items():
        assert fitted[name] == pytest.approx(value, rel=2e-3)
    assert fitted["expansion"] > 1
    assert fitted["amam_rms_db"] < 1e-3


def test_expanding_curve_is_recovered():
    fitted = model.fit(sweep(6.0, 0.3, 0.8, expansion=0.005))
    assert fitted["expansion"] == pytest.approx(0.005, rel=1e-2)
    assert fitted["gain"] == pytest.approx(6.0, rel=1e-2)


def test_saleh_and_supply_fits_are_recovered():
    fitted = model.fit(sweep(**RAPP))
    assert fitted["alpha"] == pytest.approx(2e4, rel=1e-2)
    assert fitted["beta"] == pytest.approx(1e3, rel=5e-2)
    assert fitted["offset"] == pytest.approx(-60.0, abs=0.01)
    assert (fitted["idle"], fitted["linear"], fitted["square"]) == pytest.approx((0.02, 0.3, 0.5), rel=1e-6)


def test_optimum_efficiency_is_0_789_in_both_orders():
    assert model.optimum_efficiency(0.7, 12, 12) == pytest.approx(0.789, abs=5e-4)
    assert 10 * math.log10(model.optimum_efficiency(0.7, 12, 12)) == pytest.approx(-1.03, abs=0.005)
    assert model.optimum_efficiency(0.7, 10, 15) == pytest.approx(0.7924, abs=5e-4)
    assert model.optimum_efficiency(0.7, 15, 10) == model.optimum_efficiency(0.7, 10, 15)


def test_fit_to_four_points_fails():
    with pytest.raises(model.ModelError):
        model.fit(sweep(**RAPP)[:4])


def test_fit_to_repeated_point_fails():
    rows = sweep(**RAPP)
    rows[1] = dict(rows[0])
    with pytest.raises(model.ModelError):
        model.fit(rows)


def test_garbled_sweep_file_fails():
    with pytest.raises(model.ModelError):
        model.read_sweep(CASES / "model_sweep_garbled.csv")


def test_truncated_sweep_file_fails(tmp_path):
    text = (CASES / "model_sweep_ss_hp.csv").read_text()
    path = tmp_path / "sweep.csv"
    path.write_text(text[: text.rindex(",")])
    with pytest.raises(model.ModelError):
        model.read_sweep(path)


def test_sweep_without_header_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join((CASES / "model_sweep_ss_hp.csv").read_text().splitlines()[1:]))
    with pytest.raises(model.ModelError):
        model.read_sweep(path)


def test_sweep_round_trip(tmp_path):
    rows = sweep(**RAPP)
    model.write_sweep(tmp_path / "sweep.csv", rows)
    back = model.read_sweep(tmp_path / "sweep.csv")
    for first, second in zip(rows, back):
        assert second == pytest.approx(first, rel=1e-8)


def test_simulated_sweep_fits_within_a_tenth_of_a_db():
    fitted = model.fit(model.read_sweep(CASES / "model_sweep_ss_hp.csv"))
    assert fitted["amam_rms_db"] < 0.1


def test_compression_matches_the_closed_form_of_rapp():
    parameters = dict(RAPP, expansion=1e9)
    ratio = 10 ** 0.05
    closed = RAPP["saturation"] / RAPP["gain"] * (ratio ** (2 * RAPP["smoothness"]) - 1) ** (1 / (2 * RAPP["smoothness"]))
    assert model.compression_input(parameters) == pytest.approx(closed, rel=1e-6)


def test_expanding_curve_compresses_past_its_gain_peak():
    parameters = {"gain": 6.0, "saturation": 0.3, "smoothness": 0.8, "expansion": 0.005}
    drive = model.compression_input(parameters)
    peak = np.logspace(-4, 0, 4001)[np.argmax(model.am_am(np.logspace(-4, 0, 4001), **parameters) / np.logspace(-4, 0, 4001))]
    assert drive > peak
    assert float(model.am_am(drive, **parameters)) / drive == pytest.approx(6.0 / 10 ** 0.05, rel=1e-6)


def linear(gain=4.0):
    return {"gain": gain, "saturation": 1e6, "smoothness": 2.0, "expansion": 1e9, "alpha": 0.0, "beta": 0.0, "offset": 0.0}


def test_two_tone_of_a_linear_stage_has_each_tone_at_its_gain():
    tones, third = model.two_tone(linear(), 1e-3, 0.5)
    assert tones == pytest.approx(2 * 1e-3 * 16 * 0.5, rel=1e-9)
    assert third < 1e-12 * tones


def test_imd3_of_a_cubic_stage_falls_two_db_per_db():
    parameters = dict(RAPP, smoothness=1.0, expansion=1e9, alpha=0.0, beta=0.0, offset=0.0)
    high = model.imd3_dbc(parameters, 0.789, reference_dbm=-20)
    low = model.imd3_dbc(parameters, 0.789, reference_dbm=-25)
    assert low - high == pytest.approx(-10, abs=0.2)


def test_pae_counts_input_power_against_output():
    parameters = dict(linear(10.0), idle=0.1, linear=0.0, square=0.0)
    pae = model.pae_pct(parameters, 0.0, 1.0, 1.5)
    assert pae == pytest.approx(100 * (0.1 - 0.001) / 0.15, rel=1e-9)
