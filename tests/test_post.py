import numpy as np
import pytest

from igloo import post
from tests.conftest import CASES


def test_missing_raw_file_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--folder", str(tmp_path)]) == 1


def test_rollett_factor_of_a_matched_attenuator():
    s21 = np.array([0.5 + 0j])
    k, delta = post.stability(np.array([0j]), s21, s21, np.array([0j]))
    assert k[0] == 2.125
    assert delta[0] == 0.25


def figures(capsys, folder, bench):
    assert post.main([bench, "--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_disabled_currents_and_reference_pin(ngspice, capsys):
    folder = ngspice((CASES / "disabled.sp").read_text())
    values = figures(capsys, folder, "disabled")
    reference_ua = 20 + (1.5 - 0.02) / 10e6 * 1e6
    assert values["ioff_ua"] == pytest.approx(1.5, rel=1e-3)
    assert values["iref_off_ua"] == pytest.approx(reference_ua, rel=1e-3)
    assert values["iref_off_v"] == pytest.approx(reference_ua * 1e-6 * 1e3, rel=1e-3)


def test_disabled_run_too_short_fails(ngspice):
    folder = ngspice((CASES / "disabled.sp").read_text().replace("tran 1n 300n", "tran 1n 150n"))
    assert post.main(["disabled", "--folder", str(folder)]) == 1


def test_disabled_without_reference_current_fails(ngspice):
    folder = ngspice((CASES / "disabled.sp").read_text().replace(" i(vref_supply)", ""))
    assert post.main(["disabled", "--folder", str(folder)]) == 1
