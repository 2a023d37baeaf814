import numpy as np
import pytest

from igloo import post


def test_missing_raw_file_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--folder", str(tmp_path)]) == 1


def test_rollett_factor_of_a_matched_attenuator():
    s21 = np.array([0.5 + 0j])
    k, delta = post.stability(np.array([0j]), s21, s21, np.array([0j]))
    assert k[0] == 2.125
    assert delta[0] == 0.25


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


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines())


def test_match_takes_the_worst_reflection_inside_the_band(tmp_path, capsys):
    write_bench(tmp_path, np.linspace(2.2e9, 2.7e9, 51))
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["s11_hp_db"]) == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert float(found["s11_lp_db"]) == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert float(found["flat_hp_db"]) == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert float(found["gain_hp_db"]) == pytest.approx(20 * np.log10(5), abs=1e-4)


def test_match_band_with_too_few_points_fails(tmp_path):
    band = np.concatenate([np.linspace(2.2e9, 2.39e9, 26), np.linspace(2.51e9, 2.7e9, 25)])
    write_bench(tmp_path, band)
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 1


def test_sparameters_without_reflection_fail(tmp_path):
    write_bench(tmp_path, np.linspace(2.2e9, 2.7e9, 51))
    raw = tmp_path / "sparam_band_lp.raw"
    raw.write_text(raw.read_text().replace("\ts_1_1\t", "\ts_9_9\t"))
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 1
