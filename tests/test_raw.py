import pytest

from igloo import measure
from igloo.raw import RawError, read_raw, vectors
from tests.conftest import CASES


@pytest.fixture
def sine_raw(ngspice):
    return ngspice((CASES / "sine.sp").read_text()) / "sine.raw"


def test_sine_raw_gives_ten_dbm(sine_raw):
    data = vectors(sine_raw)
    peak = measure.fundamental(data["time"], data["v(src)"], 2e-9, 15)
    assert measure.dbm(peak) == pytest.approx(10.0, abs=0.01)
    supply = -measure.window_mean(data["time"], data["i(vsource)"] * data["v(src)"], 2e-9, 2e-9 + 15 / measure.F0)
    assert supply == pytest.approx(0.01, rel=1e-3)


def test_truncated_raw_fails(sine_raw):
    data = sine_raw.read_bytes()
    sine_raw.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawError):
        read_raw(sine_raw)


def test_garbled_raw_fails(sine_raw):
    data = sine_raw.read_bytes()
    sine_raw.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(RawError):
        read_raw(sine_raw)


def test_garbled_ascii_value_fails(tmp_path):
    raw = tmp_path / "ascii.raw"
    raw.write_text(
        "Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n\n 1\t1e-9\n\t1.x5\n"
    )
    with pytest.raises(RawError):
        read_raw(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
