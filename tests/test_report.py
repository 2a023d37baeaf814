import pytest

from igloo import report
from igloo.measure import MeasureError

LIMITS = """
[[spec]]
name = "pout"
figure = "drive.pout_dbm"
min = 14
unit = "dBm"

[[spec]]
name = "vpeak"
figure = "peak.vmax"
max = 1.95
unit = "V"
"""


def write(tmp_path, records, schematic=(), limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in records))
    (tmp_path / "schematic.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in schematic))
    return tmp_path / "config.toml", tmp_path / "values.csv", tmp_path / "schematic.csv"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(tmp_path, order):
    records = ["pout,tt temp=27 vdd=1.5,16.2,dBm,schematic", "pout,ss temp=85 vdd=1.35,12.8,dBm,schematic",
               "vpeak,ff temp=-40 vdd=1.65,2.5,V,schematic", "vpeak,tt temp=-40 vdd=1.65,2.4,V,schematic"][::order]
    schematic = ["pout,ss temp=85 vdd=1.35,13.1,dBm,schematic", "pout,tt temp=27 vdd=1.5,16.4,dBm,schematic"][::order]
    text = report.table(*write(tmp_path, records, schematic))
    assert "| pout | at least 14 dBm | 12.800 | ss temp=85 vdd=1.35 | 13.100 | ss temp=85 vdd=1.35 |" in text
    assert "| vpeak | at most 1.95 V | 2.500 | ff temp=-40 vdd=1.65 | not run |  |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_picks_the_least_margin_in_both_orders(tmp_path, order):
    limits = """
[[spec]]
name = "change"
figure = "tracking.change_pct"
min = -10
max = 10
unit = "%"
"""
    records = ["change,tt,6.0,%,schematic", "change,ss,-8.5,%,schematic", "change,ff,8.0,%,schematic"][::order]
    text = report.table(*write(tmp_path, records, limits=limits))
    assert "| change | from -10 to 10 % | -8.500 | ss | not run |  |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        report.table(*write(tmp_path, ["pout,tt,16.x,dBm,schematic"]))


def test_missing_values_file_fails(tmp_path):
    assert report.main(["--values", str(tmp_path / "none.csv")]) == 1


def test_brief_puts_each_figure_beside_its_limit(tmp_path):
    config, values, _ = write(tmp_path, ["vpeak,tt temp=27.0 vdd=1.5,1.7,V,schematic", "pout,tt temp=27.0 vdd=1.5,18.1,dBm,schematic"])
    lines = report.brief(config, values).splitlines()
    assert lines[2].split() == ["pout", "at", "least", "14", "18.100", "dBm", "met"]
    assert lines[3].split() == ["vpeak", "at", "most", "1.95", "1.700", "V", "met"]


@pytest.mark.parametrize("pout, vpeak", [(13.9, 1.7), (14.1, 1.96)])
def test_brief_marks_a_missed_row_on_either_side(tmp_path, pout, vpeak):
    config, values, _ = write(tmp_path, [f"pout,tt,{pout},dBm,schematic", f"vpeak,tt,{vpeak},V,schematic"])
    verdicts = [line.split()[-1] for line in report.brief(config, values).splitlines()[2:]]
    assert verdicts == (["missed", "met"] if pout < 14 else ["met", "missed"])


def test_brief_names_the_point_and_the_drawn_cells(tmp_path):
    config, values, _ = write(tmp_path, ["pout,tt temp=27 vdd=1.5,18.1,dBm,schematic"])
    config.write_text(config.read_text() + '[library]\ncells = ["core", "bias"]\n[[cell]]\nname = "core"\nlayout = "core.gds"\n')
    heading = report.brief(config, values).splitlines()[0]
    assert heading == "at tt temp=27 vdd=1.5: extracted core; from the schematic bias"


def test_brief_names_a_place_that_only_some_rows_have(tmp_path):
    config, values, _ = write(tmp_path, ["pout,tt vdd=1.5,18.1,dBm,schematic", "vpeak,tt lgnd=0.3n vdd=1.5,1.7,V,schematic"])
    lines = report.brief(config, values).splitlines()
    assert lines[0].startswith("at tt vdd=1.5: ")
    assert lines[2].endswith("met") and lines[3].endswith("met, at lgnd=0.3n")


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_names_worst_and_source_in_both_orders(tmp_path, order):
    records = ["pout,tt temp=27 vdd=1.5,16.2,dBm,schematic", "pout,ss temp=85 vdd=1.35,12.8,dBm,schematic",
               "vpeak,ff temp=-40 vdd=1.65,1.7,V,schematic", "vpeak,tt temp=-40 vdd=1.65,1.8,V,schematic"][::order]
    config, values, _ = write(tmp_path, records)
    text = report.datasheet(config, values)
    assert "   * - pout\n     - at least 14 dBm\n     - 12.800 dBm\n     - ss temp=85 vdd=1.35\n     - extracted core" in text
    assert "   * - vpeak\n     - at most 1.95 V\n     - 1.800 V\n     - tt temp=-40 vdd=1.65\n     - extracted core" in text


def test_datasheet_keeps_both_values_of_a_statistic_row(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "imbalance"\nfigure = "quiescent.imbalance_pct"\nunit = "%"\nstretch = true\nsamples = 30\nstatistic = "3sigma"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\nimbalance,"tt, 3sigma of 30 samples",-2.97,%,schematic\n'
                                         'imbalance,"tt, 3sigma of 30 samples",3.04,%,schematic\n')
    text = report.datasheet(tmp_path / "config.toml", tmp_path / "values.csv")
    assert "     - -2.970 % and 3.040 %\n     - tt, 3sigma of 30 samples\n" in text
