import tomllib

from igloo import crossed


def test_configuration_adds_the_crossed_corners(tmp_path):
    path = crossed.configuration(tmp_path, "igloo_drive")
    data = tomllib.loads(path.read_text())
    names = [corner["name"] for corner in data["corner"]]
    assert names == list(crossed.CORNERS)
    assert data["include"] == "signoff/igloo_drive.limits.toml"


def test_document_counts_missed_and_failed_rows():
    records = [("igd_core", "idle", "ss_rc_low", "iq_main", "met on the schematic", "10.1 mA (at least 9) at ss_rc_low"),
               ("igd_bias", "quiescent", "ff_rc_high", "", "failed", "exit 1: SIGNOFF ERROR")]
    text = crossed.document(records)
    assert "1 of 2 judged rows missed or failed." in text
    assert "exit 1: SIGNOFF ERROR" in text


def test_row_lines_are_parsed():
    line = "row zcm_hp, met on the schematic: 5.997737 ohm (at most 6.5) at ss_rc_low"
    assert crossed.ROW.match(line).groups() == ("zcm_hp", "met on the schematic", "5.997737 ohm (at most 6.5) at ss_rc_low")


def test_page_from_saved_logs_and_a_missing_log_fails(tmp_path):
    (tmp_path / "ss_rc_low.idle.log").write_text("row iq_main, met: 10.1 mA (at least 9) at ss_rc_low\nSIGNOFF\n")
    found = crossed.logged(tmp_path, "igd_core", "igd_core", "idle", "ss_rc_low")
    assert found == [("igd_core", "idle", "ss_rc_low", "iq_main", "met", "10.1 mA (at least 9) at ss_rc_low")]
    missing = crossed.logged(tmp_path, "igd_bias", "igloo_drive", "quiescent", "ss_rc_low")
    assert missing[0][4] == "failed"
