import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
datasheet_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_tables)

RTL = """
    localparam int BIAS_CLOCKS = 6;
    localparam int SETTLE_50K_Q0707  = 30;
    localparam int SETTLE_50K_Q1     = 31;
    localparam int SETTLE_50K_Q3     = 32;
    localparam int SETTLE_100K_Q0707 = 20;
    localparam int SETTLE_100K_Q1    = 21;
    localparam int SETTLE_100K_Q3    = 22;
    localparam int SETTLE_200K_Q0707 = 10;
    localparam int SETTLE_200K_Q1    = 11;
    localparam int SETTLE_200K_Q3    = 12;
"""


def test_sequencer_table_known_answer(tmp_path):
    (tmp_path / "seq.sv").write_text(RTL)
    bias, settle = datasheet_tables.sequencer_table(tmp_path / "seq.sv")
    assert bias == 6
    assert settle[("50", "3")] == 32
    assert settle[("200", "0707")] == 10
    assert datasheet_tables.ready_us(bias, settle[("100", "1")]) == pytest.approx(30.5)


def test_project_sequencer_matches_its_benches():
    bias, settle = datasheet_tables.sequencer_table()
    assert datasheet_tables.ready_us(bias, settle[("100", "1")]) == pytest.approx(28.5)


def test_sequencer_table_with_a_code_missing_fails(tmp_path):
    (tmp_path / "seq.sv").write_text(RTL.replace("SETTLE_200K_Q3", "SETTLE_OTHER"))
    with pytest.raises(SystemExit):
        datasheet_tables.sequencer_table(tmp_path / "seq.sv")


def test_missing_corner_folder_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(SystemExit):
        datasheet_tables.corner_folders(tmp_path, ["tt", "slow"])


def test_missing_supply_figure_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("idd_ua_f50_q0707 = 12.8\n")
    folders = datasheet_tables.corner_folders(tmp_path, ["tt"])
    with pytest.raises(SystemExit):
        datasheet_tables.logged_of(folders, ["idd_ua_f50_q0707", "idd_ua_f50_q1"])
