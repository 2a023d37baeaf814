import json

import pytest

from igloo import report
from igloo.measure import MeasureError
from tests.conftest import CASES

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
               "vpeak,ff temp=-40 vdd=1.65,1.9,V,schematic", "vpeak,tt temp=-40 vdd=1.65,1.8,V,schematic"][::order]
    config, values, _ = write(tmp_path, records)
    text = report.readme_table(config, values)
    assert "| pout | at least 14 dBm | 12.800 dBm | ss temp=85 vdd=1.35 | extracted | missed |" in text
    assert "| vpeak | at most 1.95 V | 1.900 V | ff temp=-40 vdd=1.65 | extracted | met |" in text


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
    config, values, _ = write(tmp_path, records, limits=limits)
    assert "| change | from -10 to 10 % | -8.500 % | ss | extracted | met |" in report.readme_table(config, values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        report.readme_table(*write(tmp_path, ["pout,tt,16.x,dBm,schematic"])[:2])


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
    text = report.datasheet_table(config, values)
    assert '   "pout", "at least 14 dBm", "12.800 dBm", "ss temp=85 vdd=1.35", "extracted", "missed"' in text
    assert '   "vpeak", "at most 1.95 V", "1.800 V", "tt temp=-40 vdd=1.65", "extracted", "met"' in text


def test_datasheet_gives_the_span_of_a_row_without_limit(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "imbalance"\nfigure = "quiescent.imbalance_pct"\nunit = "%"\nstretch = true\nsamples = 30\nstatistic = "3sigma"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\nimbalance,"tt, 3sigma of 30 samples",3.04,%,schematic\n'
                                         'imbalance,"tt, 3sigma of 30 samples",-2.97,%,schematic\n')
    text = report.datasheet_table(tmp_path / "config.toml", tmp_path / "values.csv")
    assert '"imbalance", "none, stretch, 3sigma of 30 samples", "-2.970 to 3.040 %", "tt, 3sigma of 30 samples"' in text


def test_a_document_without_its_block_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# title\n<!-- results: written by python3 -m igloo.report, not edited by hand -->\nold\n"
                        "<!-- end of results -->\n")
    report.replace_block(document, "results", "new", report.markdown_comment)
    assert "\nnew\n" in document.read_text() and "old" not in document.read_text()
    with pytest.raises(MeasureError):
        report.replace_block(document, "model", "new", report.markdown_comment)


def test_model_tables_read_each_corner_and_fail_without_one(tmp_path):
    parameters = {"gain": 10.0, "saturation": 0.3, "smoothness": 1.0, "expansion": 1.0, "alpha": 0.0, "beta": 0.0,
                  "offset": 0.0, "idle": 0.02, "linear": 0.0, "square": 1.0, "amam_rms_db": 0.05, "ampm_rms_deg": 2.0}
    found = {"parameters": parameters, "transistors": {"pout_dbm": 18.0, "pae_pct": 30.0}, "pout_dbm": 17.5,
             "pae_pct": 31.0, "op1db_dbm": 17.0, "imd3_dbc": -26.0, "error_db": 0.5}
    for corner in report.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        record = {"vdd": 1.5, "efficiency": 0.789, "modes": {"hp": found, "lp": found}}
        (folder / "model.json").write_text(json.dumps(record))
    text = report.model_tables(tmp_path)
    assert "ss, low-power   17.50" in text
    (tmp_path / "spec" / "model" / "ff" / "model.json").unlink()
    with pytest.raises(MeasureError):
        report.model_tables(tmp_path)


def test_lef_pins_from_the_lower_left_corner():
    width, height, pins = report.lef_pins(CASES / "two_pins_abstract.txt")
    assert (width, height) == (20.0, 30.0)
    assert pins == [("a", "met2", 1.0, 1.0), ("b", "met3", 19.0, 29.0)]


def test_lef_without_size_or_with_a_garbled_number_fails(tmp_path):
    text = (CASES / "two_pins_abstract.txt").read_text()
    (tmp_path / "no_size.lef").write_text(text.replace("  SIZE 20.000 BY 30.000 ;\n", ""))
    (tmp_path / "garbled.lef").write_text(text.replace("RECT 8.000", "RECT 8.0x0"))
    for name in ("no_size.lef", "garbled.lef"):
        with pytest.raises(MeasureError):
            report.lef_pins(tmp_path / name)


def test_fill_takes_spans_worsts_and_point_figures(tmp_path):
    point = tmp_path / "spec" / "quiescent" / "tt"
    point.mkdir(parents=True)
    (point / "post.log").write_text("iq_ma = 19.31\npq_mw = 28.97\n")
    measured = {"vpeak": [("ff", 1.8), ("tt", 1.7)], "pout": [("ss", 15.0), ("tt", 17.0)]}
    specs = {"vpeak": {"name": "vpeak", "max": 1.95, "unit": "V"}, "pout": {"name": "pout", "min": 14, "unit": "dBm"}}
    text = report.fill("{span:vpeak}; {worst:pout}; {figure:quiescent/tt/pq_mw} mW", tmp_path, measured, specs)
    assert text == "1.700 to 1.800 V; 15.000 dBm (ss); 28.970 mW"
    with pytest.raises(MeasureError):
        report.fill("{figure:quiescent/tt/nothing}", tmp_path, measured, specs)
    with pytest.raises(MeasureError):
        report.fill("{figure:quiescent/ss/iq_ma}", tmp_path, measured, specs)


def test_verdicts_of_every_configuration_and_none_fails(tmp_path):
    for name, verdict in (("igloo_drive", "PASS"), ("igd_core", "OPEN")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "report.json").write_text(json.dumps({"name": name, "verdict": verdict}))
    assert report.verdicts(tmp_path / "igloo_drive") == ["igd_core SIGNOFF OPEN", "igloo_drive SIGNOFF PASS"]
    with pytest.raises(MeasureError):
        report.verdicts(tmp_path / "nothing" / "here")


def test_place_of_a_run_folder():
    assert report.place("ss_lgnd_0.3n_temp_-40_vdd_1.35") == "ss lgnd=0.3n temp=-40 vdd=1.35"
    assert report.place("tt") == "tt"
