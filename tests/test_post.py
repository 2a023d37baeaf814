import numpy as np
import pytest

from igloo import measure, post
from tests.conftest import CASES


def test_missing_raw_file_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--folder", str(tmp_path)]) == 1


def test_change_between_supply_ends():
    assert post.change_pct(10.0, 11.0) == pytest.approx(10.0)
    assert post.change_pct(11.0, 10.0) == pytest.approx(-100 / 11)
    with pytest.raises(measure.MeasureError):
        post.change_pct(0.0, 1.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 300e-9, 30001)
    wave = 0.8 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 10e-9))
    assert post.settle_time(time, wave, 1e-9) == pytest.approx(10e-9 * np.log(100), abs=0.1e-9)


def test_unsettled_wave_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError):
        post.settle_time(time, 0.5 + time / 300e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        post.settle_time(time, np.full_like(time, np.nan), 1e-9)


def test_envelope_settle_of_a_rising_carrier():
    time = np.arange(0, 200e-9, 10e-12)
    tau = 8e-9
    amplitude = 0.9 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / tau))
    wave = amplitude * np.sin(2 * np.pi * measure.F0 * time)
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    found = post.envelope_settle(time, wave, 20e-9, 150e-9, 160e-9, 1.0)
    assert found == pytest.approx(expected, abs=1.5 / measure.F0)


def test_envelope_settle_of_a_falling_carrier_and_an_unsettled_one():
    time = np.arange(0, 200e-9, 10e-12)
    amplitude = 0.3 + 0.6 * np.exp(-np.clip(time - 20e-9, 0, None) / 5e-9)
    wave = amplitude * np.sin(2 * np.pi * measure.F0 * time)
    expected = 5e-9 * np.log(0.6 / (0.3 * (10 ** (1 / 20) - 1)))
    assert post.envelope_settle(time, wave, 20e-9, 150e-9, 160e-9, 1.0) == pytest.approx(expected, abs=1.5 / measure.F0)
    late_step = np.where(time < 149.8e-9, 0.9, 0.3) * np.sin(2 * np.pi * measure.F0 * time)
    with pytest.raises(measure.MeasureError):
        post.envelope_settle(time, late_step, 20e-9, 150e-9, 160e-9, 1.0)


def injected_runs(a11, a12, a21, a22):
    """Node voltage and probe current of both Tian runs for a break with admittance matrix a."""
    total = a11 + a12 + a21 + a22
    far = a12 + a22
    voltage_node = far / total
    voltage_probe = (a21 * far - a22 * (a11 + a21)) / total
    return voltage_node, voltage_probe, 1 / total, (a21 + a22) / total


def test_return_ratio_of_a_known_break():
    frequency = np.logspace(3, 10, 200)
    s = 2j * np.pi * frequency
    load = 1e-4 + s * 1e-12
    ratio = post.return_ratio(*injected_runs(load, 0.0, 1e-3 / (1 + s / 2e8), 1e-5))
    assert np.allclose(ratio, 1e-3 / (1 + s / 2e8) / (load + 1e-5))


def two_pole_margin(gain, first, second):
    frequency = np.logspace(0, 12, 2000001)
    ratio = gain / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)
    k = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + np.degrees(np.angle(ratio[k])), frequency[k]


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 281)
    ratio = 1000 / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 2e7)
    margin, crossing = post.phase_margin(frequency, ratio)
    expected, at = two_pole_margin(1000, 1e5, 2e7)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(at, rel=0.02)


def test_positive_feedback_and_no_crossing_fail():
    frequency = np.logspace(3, 10, 281)
    ratio = 1000 / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 2e7)
    with pytest.raises(measure.MeasureError):
        post.phase_margin(frequency, -ratio)
    with pytest.raises(measure.MeasureError):
        post.phase_margin(frequency, 0.5 * ratio / 1000)
    with pytest.raises(measure.MeasureError):
        post.phase_margin(frequency, np.full_like(ratio, np.nan))


LOOP_DECK = """two loops of known return ratio, broken as the loop bench breaks them
.param loop_v_main = 0 loop_i_main = 0 loop_v_drv = 0 loop_i_drv = 0
.subckt known stack top gm=1m
r0 top 0 10k
c0 top 0 1p
e1 buffer 0 stack 0 1
r1 buffer pole 1k
c1 pole 0 1p
g1 top 0 pole 0 {gm}
.ends known
vloop_main ib_main stack_main dc 0 ac {loop_v_main}
iloop_main 0 ib_main dc 0 ac {loop_i_main}
xmain stack_main ib_main known gm=1m
vloop_drv ib_drv stack_drv dc 0 ac {loop_v_drv}
iloop_drv 0 ib_drv dc 0 ac {loop_i_drv}
xdrv stack_drv ib_drv known gm=4m
.control
foreach loop main drv
  alterparam loop_v_$loop = 1
  reset
  ac dec 40 1k 10g
  write loop_{$loop}_voltage.raw v(ib_$loop) i(vloop_$loop)
  alterparam loop_v_$loop = 0
  alterparam loop_i_$loop = 1
  reset
  ac dec 40 1k 10g
  write loop_{$loop}_current.raw v(ib_$loop) i(vloop_$loop)
  alterparam loop_i_$loop = 0
end
.endc
.end
"""


def test_loop_figures_of_known_loops(ngspice, capsys):
    printed = figures(capsys, ngspice(LOOP_DECK), "bias_loop")
    for name, gm in (("main", 1e-3), ("drv", 4e-3)):
        expected, at = two_pole_margin(gm * 1e4, 1 / (2 * np.pi * 1e-8), 1 / (2 * np.pi * 1e-9))
        assert printed[f"pm_{name}_deg"] == pytest.approx(expected, abs=0.5)
        assert printed[f"fc_{name}_mhz"] == pytest.approx(at / 1e6, rel=0.02)


def figures(capsys, folder, bench):
    assert post.main([bench, "--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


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


def write_sparameters(path, frequency, s11, s21):
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    columns = [frequency + 0j, s11, 0.01 * s21 / abs(s21), s21, 0.2 * np.ones_like(s11)]
    lines = ["Title: t", "Date: x", "Plotname: SP Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(frequency)):
        values = [f"{column[row].real:.12g},{column[row].imag:.12g}" for column in columns]
        lines.append(f" {row}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, band):
    wide = np.geomspace(0.1e9, 10e9, 201)
    for mode in ("hp", "lp"):
        write_sparameters(folder / f"sparam_{mode}.raw", wide, 0.1 * np.ones(201, complex), 5 * np.ones(201, complex))
        s11 = np.where(abs(band - 2.45e9) < 1e3, 0.3j, 0.2 + 0j)
        s11 = np.where(band < 2.39e9, -0.9, s11)
        s21 = np.where(band > 2.65e9, 2.5, 5.0) + 0j
        write_sparameters(folder / f"sparam_band_{mode}.raw", band, s11, s21)


def test_match_takes_the_worst_reflection_inside_the_band(tmp_path, capsys):
    write_bench(tmp_path, np.linspace(2.2e9, 2.7e9, 51))
    found = figures(capsys, tmp_path, "sparam")
    assert found["s11_hp_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert found["s11_lp_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert found["flat_hp_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert found["gain_hp_db"] == pytest.approx(20 * np.log10(5), abs=1e-4)
    assert found["s22_lp_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)


def test_match_band_with_too_few_points_fails(tmp_path):
    band = np.concatenate([np.linspace(2.2e9, 2.39e9, 26), np.linspace(2.51e9, 2.7e9, 25)])
    write_bench(tmp_path, band)
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 1


def test_sparameters_without_reflection_fail(tmp_path):
    write_bench(tmp_path, np.linspace(2.2e9, 2.7e9, 51))
    raw = tmp_path / "sparam_band_lp.raw"
    raw.write_text(raw.read_text().replace("\ts_1_1\t", "\ts_9_9\t"))
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 1


def write_levels(path, en_on, en_off, mode_on, mode_off, vdd=1.5):
    time = np.arange(0, 9.1e-6, 1e-9)
    en = np.interp(time, [0, 0.1e-6, 2.1e-6, 2.3e-6, 4.3e-6, 4.4e-6, 4.5e-6], [0, 0, vdd, vdd, 0, 0, vdd])
    mode = np.interp(time, [0, 4.5e-6, 4.6e-6, 4.8e-6, 6.8e-6, 7e-6, 9e-6], [vdd, vdd, 0, 0, vdd, vdd, 0])
    rising = np.gradient(en) >= 0
    main = 0.7 * np.where(rising, en > en_on * vdd, en > en_off * vdd)
    rising = np.gradient(mode) >= 0
    aux = 0.3 * np.where(rising, mode > mode_on * vdd, mode > mode_off * vdd) * (en > 0.5 * vdd)
    names = ["time", "v(en)", "v(mode)", "v(vdd)", "v(xdut.vb_main)", "v(xdut.vb_aux)"]
    columns = [time, en, mode, np.full_like(time, vdd), main, aux]
    lines = ["Title: t", "Date: x", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(time)):
        lines.append(f" {row}\t" + "\n\t".join(f"{column[row]:.12g}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def test_levels_of_known_thresholds(tmp_path, capsys):
    write_levels(tmp_path / "levels.raw", 0.62, 0.48, 0.55, 0.41)
    found = figures(capsys, tmp_path, "levels")
    assert found["en_rise_frac"] == pytest.approx(0.62, abs=0.002)
    assert found["en_fall_frac"] == pytest.approx(0.48, abs=0.002)
    assert found["mode_rise_frac"] == pytest.approx(0.55, abs=0.002)
    assert found["mode_fall_frac"] == pytest.approx(0.41, abs=0.002)


def test_levels_without_a_bias_fail(tmp_path):
    write_levels(tmp_path / "levels.raw", 1.2, 1.1, 0.55, 0.41)
    assert post.main(["levels", "--folder", str(tmp_path)]) == 1



PEAK_DECK = """peak case with the driver pair named as an extraction names it
.subckt igloo_drive rf_out vss
x0 dp gp_drv vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=34 m=34
x4 dn gn_drv vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=34 m=34
x9 rf_out dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends
xdut rf_out vss igloo_drive
.end
"""


def test_peak_finds_the_driver_pair_by_its_nets(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(PEAK_DECK)
    time = np.arange(0, 320e-9, 10e-12)
    carrier = np.sin(2 * np.pi * measure.F0 * time)
    columns = {"time": time, "v(rf_out)": 2.0 * carrier, "v(vss)": 0 * time, "v(xdut.dp)": 1.2 + 0.6 * carrier,
               "v(xdut.dn)": 1.2 - 0.6 * carrier, "v(xdut.gp_drv)": 0.7 - 0.5 * carrier,
               "v(xdut.gn_drv)": 0.7 + 0.5 * carrier}
    lines = ["Title: t", "Date: x", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(columns)]
    lines.append("Values:")
    for row in range(len(time)):
        lines.append(f" {row}\t" + "\n\t".join(f"{column[row]:.12g}" for column in columns.values()))
    (tmp_path / "peak.raw").write_text("\n".join(lines) + "\n")
    found = figures(capsys, tmp_path, "peak")
    assert found["vgd_driver"] == pytest.approx(1.2 + 0.6 - (0.7 - 0.5), abs=2e-3)
    assert found["vgs_driver"] == pytest.approx(1.2, abs=2e-3)
    assert found["vgate_driver_v"] == pytest.approx(0.5, abs=2e-3)
    assert found["vmax_5v0"] == pytest.approx(2.6, abs=2e-3)
    assert found["mode_up_ns"] == 0
    (tmp_path / "run.sp").write_text(PEAK_DECK.replace("x4 dn gn_drv", "x4 dn gp_drv"))
    assert post.main(["peak", "--folder", str(tmp_path)]) == 1
