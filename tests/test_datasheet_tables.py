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


def trim_sample(folder, bp_gain, lp_gain):
    import numpy as np
    folder.mkdir(parents=True)
    time = np.linspace(0, 80e-6, 8001)
    bp = 2e-6 + bp_gain * 4e-6 * np.sin(2 * np.pi * 100e3 * time)
    rows = [" time i(vibp) i(vilp)"] + [f" {t:.9e} {b:.9e} {2.4e-6 + lp_gain * 20e-6:.9e}" for t, b in zip(time, bp)]
    (folder / "func.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("pilot_hz = 1e5\npilot_a = 4e-6\nipd_a = 2e-5\nlp_offset_a = 2.4e-6\nstart_s = 30e-6\n")


@pytest.mark.parametrize("gains", [((0.2, 0.2), (0.1, 0.2)), ((0.1, 0.2), (0.2, 0.2))])
def test_trim_table_finds_the_worst_sample_in_either_order(tmp_path, monkeypatch, gains):
    monkeypatch.setattr(datasheet_tables, "commit", lambda: "abc1234")
    for sample, (bp_gain, lp_gain) in enumerate(gains, start=1):
        trim_sample(tmp_path / f"slow_sample_{sample}", bp_gain, lp_gain)
    table = datasheet_tables.trim_table(tmp_path, ["slow"], 2, "make trim-samples")
    worst = [sample for sample, (bp_gain, _) in enumerate(gains, start=1) if bp_gain == 0.1][0]
    assert f"| slow | 2 | 1 | 0.250 | 0.500 | {worst} | 0.1000 to 0.2000 |" in table


def test_trim_table_with_a_sample_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_tables, "commit", lambda: "abc1234")
    trim_sample(tmp_path / "fast_sample_1", 0.2, 0.2)
    with pytest.raises(SystemExit):
        datasheet_tables.trim_table(tmp_path, ["fast"], 2, "make trim-samples")


@pytest.mark.parametrize("margins", [(1.5, -2.0), (-2.0, 1.5)])
def test_settle_table_takes_the_worse_sign(tmp_path, monkeypatch, margins):
    monkeypatch.setattr(datasheet_tables, "commit", lambda: "abc1234")
    by_sign = dict(zip(("-1.0", "1.0"), margins))
    for sign in by_sign:
        (tmp_path / f"slow_f0_khz_50.0_max_step_10n_q_nominal_3.0_sign_{sign}").mkdir()
    monkeypatch.setattr(datasheet_tables.post, "wake", lambda folder: [
        ("t_ready_us", 123.5), ("ready_margin_us", by_sign[Path(folder).name.rsplit("_", 1)[1]])])
    table = datasheet_tables.settle_table([tmp_path], [("50", "3")], ["slow"], "make settle-offset")
    assert "| 50 kHz | 3 | 123.5 us, -2.00 us |" in table


def test_settle_table_with_a_sign_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_tables, "commit", lambda: "abc1234")
    (tmp_path / "slow_f0_khz_50.0_q_nominal_3.0_sign_1.0").mkdir()
    monkeypatch.setattr(datasheet_tables.post, "wake", lambda folder: [("t_ready_us", 1.0),
                                                                              ("ready_margin_us", 1.0)])
    with pytest.raises(SystemExit):
        datasheet_tables.settle_table([tmp_path], [("50", "3")], ["slow"], "make settle-offset")
