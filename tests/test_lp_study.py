import shutil

import numpy as np
import pytest

from igloo import lp_study
from igloo.measure import MeasureError
from igloo.report import values
from tests.conftest import CASES, ROOT, winding_impedances


def test_supply_at_the_target_output():
    points = [(-8.0, 14.0, 100.0), (-12.0, 10.0, 60.0), (-10.0, 12.0, 80.0)]
    drive, supply = lp_study.at_output(points, 11.5)
    assert drive == pytest.approx(-10.5)
    assert supply == pytest.approx(75.0)


def test_supply_uses_the_two_points_around_the_target():
    points = [(-16.0, 6.0, 40.0), (-12.0, 10.0, 60.0), (-11.0, 11.0, 64.0), (-8.0, 14.0, 100.0)]
    assert lp_study.at_output(points, 10.5)[1] == pytest.approx(62.0)
    assert lp_study.at_output(points, 12.5)[1] == pytest.approx(82.0)


def test_target_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        lp_study.at_output([(-12.0, 10.0, 60.0), (-8.0, 14.0, 100.0)], 14.5)


def test_output_that_does_not_rise_with_drive_fails():
    with pytest.raises(MeasureError):
        lp_study.at_output([(-12.0, 12.0, 60.0), (-10.0, 11.0, 80.0), (-8.0, 14.0, 100.0)], 11.5)


def test_figures_are_picked_by_their_drive():
    measured = values(CASES / "lp_study_values.csv")
    assert lp_study.single(measured, "pout_hp", -12.0) == pytest.approx(10.4841)
    assert lp_study.single(measured, "pout_hp", -1.2) == pytest.approx(15.2)
    assert lp_study.sweep_points(measured, "hp", [3.0]) == [(3.0, pytest.approx(18.1552), pytest.approx(189.56))]


def test_a_missing_figure_or_values_file_fails(tmp_path):
    measured = values(CASES / "lp_study_values.csv")
    with pytest.raises(MeasureError):
        lp_study.single(measured, "pout_lp", -5.0)
    with pytest.raises(MeasureError):
        lp_study.single(measured, "pout_hp", -8.0)
    with pytest.raises(OSError):
        values(tmp_path / "values.csv")


def test_a_garbled_values_file_fails():
    with pytest.raises(MeasureError):
        values(CASES / "lp_study_values_garbled.csv")


def figures(saving=16.0, **changes):
    base = dict(saving=saving, pout_lp=12.0, pae_lp=25.0, gain_lp=18.0, flat_lp=2.5, vpeak_1v8=1.8, vpeak_5v0=3.5,
                pout_hp=17.0, pae_hp=30.0, gain_hp=18.0, flat_hp=2.5)
    base.update(changes)
    return base


def test_budget_needs_the_saving_and_every_low_power_row():
    assert lp_study.outcome(figures()) == "meets the budget"
    text = lp_study.outcome(figures(saving=9.0, flat_lp=3.08))
    assert "saving 6.0 points short" in text and "flat_lp 3.08 dB above 3" in text
    assert "vpeak_1v8 1.96 V above 1.95" in lp_study.outcome(figures(vpeak_1v8=1.96))


def test_best_takes_the_largest_saving_among_options_that_meet_their_rows():
    results = {"b": {"figures": figures(saving=9.0)}, "c": {"figures": figures(saving=12.0, flat_lp=3.2)},
               "d": {"figures": None}}
    assert lp_study.best(results, ["b", "c", "d"]) == "b"
    results["b"]["figures"]["saving"], results["c"]["figures"]["flat_lp"] = 13.0, 2.9
    assert lp_study.best(results, ["b", "c", "d"]) == "b"
    results["c"]["figures"]["saving"] = 14.0
    assert lp_study.best(results, ["b", "c", "d"]) == "c"


def test_driver_cut_spends_the_gain_gained():
    assert lp_study.driver_units_cut({"gain_lp": 18.97}, {"gain_lp": 18.07}) == 13
    assert lp_study.driver_units_cut({"gain_lp": 17.5}, {"gain_lp": 18.07}) == 0
    assert lp_study.driver_units_cut({"gain_lp": 23.0}, {"gain_lp": 18.07}) == 35


@pytest.mark.parametrize("edits", [[lp_study.load_switch], [lp_study.tap_switch], [lp_study.segment],
                                   [lp_study.load_switch, lp_study.driver_cut(10)]])
def test_each_option_finds_what_it_changes(tmp_path, edits):
    for part in ("spice", "xschem", "layout"):
        shutil.copytree(ROOT / part, tmp_path / part)
    for edit in edits:
        edit(tmp_path)
    assert "hp_gate" in (tmp_path / "spice" / "igloo_drive.spice").read_text()


def test_an_edit_that_finds_nothing_fails(tmp_path):
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    lp_study.load_switch(tmp_path)
    with pytest.raises(MeasureError):
        lp_study.load_switch(tmp_path)


def test_tapped_transformer_keeps_its_whole_windings(ngspice):
    z11, z21, z22 = winding_impedances(
        ngspice, "tapped T3 end to end at 2.4 GHz",
        f"{lp_study.TAPPED}\nx1 p1 ct1 n1 p2 tap n2 igd_xfmr_ct_tap l1=1.36n l2=1.56n lower=0.15",
        "p1 ct1 n1 p2 tap n2")
    assert abs(z21.imag) / np.sqrt(z11.imag * z22.imag) == pytest.approx(0.7, abs=0.002)
    assert z11.imag / z11.real == pytest.approx(12, abs=0.02)
    assert z22.imag / z22.real == pytest.approx(12, abs=0.02)
    assert z22.imag / (2 * np.pi * 2.4e9) == pytest.approx(1.56e-9, rel=1e-3)
