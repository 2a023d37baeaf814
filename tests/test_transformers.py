import re

import numpy as np
import pytest

from igloo.raw import vectors
from tests.conftest import ROOT, winding_impedances

PORTS = {
    "igd_xfmr_se_ct": "p1 n1 p2 ct2 n2",
    "igd_xfmr_ct_ct": "p1 ct1 n1 p2 ct2 n2",
    "igd_xfmr_ct_se": "p1 ct1 n1 p2 n2",
}


def instances():
    text = (ROOT / "spice" / "igloo_drive.spice").read_text()
    found = re.findall(r"^(xt\d)\s.*?\s(igd_xfmr_\w+)\s+l1=(\S+)\s+l2=(\S+)", text, re.MULTILINE)
    assert {name for name, *_ in found} == {"xt1", "xt2", "xt3"}
    return found


@pytest.mark.parametrize("name, model, first, second", instances())
def test_end_to_end_coupling_and_q(ngspice, name, model, first, second):
    nodes = PORTS[model]
    z11, z21, z22 = winding_impedances(ngspice, f"{name} end to end at 2.4 GHz",
                                       f"x1 {nodes} {model} l1={first} l2={second}", nodes)
    coupling = abs(z21.imag) / np.sqrt(z11.imag * z22.imag)
    assert coupling == pytest.approx(0.7, abs=0.002)
    assert z11.imag / z11.real == pytest.approx(12, abs=0.02)
    assert z22.imag / z22.real == pytest.approx(12, abs=0.02)
    assert z11.imag / (2 * np.pi * 2.4e9) == pytest.approx(henries(first), rel=1e-3)


def henries(text):
    return float(text[:-1]) * {"n": 1e-9, "p": 1e-12}[text[-1]]


def feeds():
    text = (ROOT / "spice" / "igloo_drive.spice").read_text()
    found = re.findall(r"^(x\w+)\s.*?\sigd_inductor\s+l=(\S+)", text, re.MULTILINE)
    assert found
    return found


@pytest.mark.parametrize("name, inductance", feeds())
def test_feed_inductance_and_q(ngspice, name, inductance):
    deck = f"""{name} at 2.4 GHz
.include {ROOT / 'spice' / 'transformers.spice'}
x1 p 0 igd_inductor l={inductance}
i1 0 p dc 0 ac 1
.control
ac lin 1 2.4g 2.4g
write feed.raw
.endc
.end
"""
    impedance = vectors(ngspice(deck) / "feed.raw")["v(p)"][0]
    assert impedance.imag / impedance.real == pytest.approx(12, abs=0.02)
    assert impedance.imag / (2 * np.pi * 2.4e9) == pytest.approx(henries(inductance), rel=1e-3)
