import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = """
kind = "models"
[[spec]]
name = "bp_f0"
figure = "ac.f0_khz"
min = 70
max = 140
unit = "kHz"
about = "Band-pass f0"

[[spec]]
name = "idd_active"
figure = "supply.idd_ua"
max = 30
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "Active current"

[[spec]]
name = "model_f0"
figure = "model.f0_err_pct"
max = 5
unit = "%"
about = "Model against transistors"

[[spec]]
name = "seq_bench"
figure = "seq_tb.failures"
max = 0
corners = ["tt"]
reason = "logic"
about = "Sequencer bench failures"
"""

PROJECT = """
include = "{limits}"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[bench]]
name = "supply"
deck = "bench/supply.sp"

[[bench]]
name = "lpgain"
deck = "bench/lpgain.sp"

[[bench]]
name = "model"
command = "make model"
cell = ["ammof_ota1"]

[[bench]]
name = "seq_tb"
command = "make seq-tb"
no_corners = "logic"

[[spec]]
name = "lp_offset"
figure = "lpgain.lp_offset_na"
samples = 30
statistic = "sigma"
max = 150
unit = "nA"
stretch = true
about = "LP offset sigma"
"""

VALUES = """row,where,value,unit,netlist
bp_f0,tt,99.3,kHz,schematic
bp_f0,tt,99.6,kHz,schematic
bp_f0,slow,93.5,kHz,schematic
bp_f0,fast,103.2,kHz,schematic
idd_active,tt,13.8,uA,schematic
model_f0,tt,1.2,%,schematic
model_f0,slow,2.5,%,schematic
model_f0,fast,0.4,%,schematic
lp_offset,"tt, sigma of 30 samples",466.9,nA,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "ammof.limits.toml").write_text(LIMITS)
    (tmp_path / "ammof.toml").write_text(PROJECT.format(limits=tmp_path / "ammof.limits.toml"))
    (tmp_path / "values.csv").write_text(VALUES)
    for bench in ("ac", "supply", "lpgain"):
        for corner in ("tt", "slow", "fast"):
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            header = "* ammof_mocca_core, extracted by Magic\n" if bench == "ac" else ""
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}* ammof_bias\n")
    return tmp_path


def table(project, values="values.csv"):
    rows, benches = results_table.load(project / "ammof.toml")
    corners = ["tt", "slow", "fast"]
    found = results_table.read_values(project / values, rows, corners)
    return results_table.datasheet(rows, benches, found, corners, project, "signoff run at abc1234")


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_datasheet_known_table(project):
    text, missing = table(project)
    assert text.startswith("# Row table\n")
    assert "signoff run at abc1234" in text
    cells = [cell.strip() for cell in line_of(text, "bp_f0").split("|")[1:-1]]
    assert cells[2:] == ["70 to 140", "kHz", "99.3 to 99.6", "93.5", "103.2", "schematic, extracted ammof_mocca_core"]
    cells = [cell.strip() for cell in line_of(text, "idd_active").split("|")[1:-1]]
    assert cells[4:] == ["13.8", "", "", "schematic"]
    assert line_of(text, "model_f0").endswith("| 1.2 | 2.5 | 0.4 | model against transistors |")
    assert line_of(text, "seq_bench").endswith("| no figure |  |  | logic |")
    assert line_of(text, "lp_offset").endswith("(stretch) (sigma of 30 samples) | at most 150 | nA | 466.9 |  |  | schematic |")
    assert missing == ["seq_bench"]
    assert "Rows with no figure in this run: seq_bench." in text


def test_specification_rows_come_first(project):
    text, _ = table(project)
    assert text.index("Rows of the specification") < text.index("| bp_f0 |") < text.index("Rows of the project")
    assert text.index("Rows of the project") < text.index("| lp_offset |")


def test_command_bench_sources(project):
    rows, benches = results_table.load(project / "ammof.toml")
    assert results_table.source_of(rows["model_f0"], benches, None, project) == "model against transistors"
    rows["model_f0"]["figure"] = "seq_tb.failures"
    assert results_table.source_of(rows["model_f0"], benches, None, project) == "logic"
    rows["model_f0"]["figure"] = "flow.setup_slack_ns"
    assert results_table.source_of(rows["model_f0"], benches, None, project) == "not built"


def test_missing_values_fail(project):
    with pytest.raises(SystemExit):
        table(project, "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "this,is,not\na,values,table\n",
    "row,where,value,unit,netlist\nbp_f0,tt,ninety,kHz,schematic\n",
    "row,where,value,unit,netlist\nbp_f0,tt,99.3\n",
    "row,where,value,unit,netlist\nbp_f0,hot,99.3,kHz,schematic\n",
    "row,where,value,unit,netlist\nunknown_row,tt,1,,schematic\n",
])
def test_garbled_values_fail(project, text):
    (project / "garbled.csv").write_text(text)
    with pytest.raises(SystemExit):
        table(project, "garbled.csv")


def test_deck_row_without_run_folder_fails(project):
    for corner in ("tt", "slow", "fast"):
        (project / "supply" / corner / "cells.spice").unlink()
        (project / "supply" / corner).rmdir()
    with pytest.raises(SystemExit):
        table(project)


def test_command_line_fails_without_values(project):
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", str(project / "ammof.toml"),
                             "--values", str(project / "absent.csv"), "--run", "x", "--datasheet"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_results_table_still_written(project):
    rows, _ = results_table.load(project / "ammof.toml")
    found = results_table.read_values(project / "values.csv", rows, ["tt", "slow", "fast"])
    text = results_table.results(rows, found, ["tt", "slow", "fast"], "the run")
    assert "| bp_f0 | Band-pass f0 | 70 to 140 | kHz | 99.3 to 99.6 | 93.5 | 103.2 |" in text
    assert "Rows with no figure in this run: seq_bench." in text


# SPLICE INTO THE DATASHEET
def test_splice_replaces_only_the_marked_text():
    document = f"intro\n{results_table.BEGIN}\nold table\n{results_table.END}\nlimits\n"
    text = results_table.splice(document, "# Row table\n\n| a | b |\n")
    assert text == f"intro\n{results_table.BEGIN}\n| a | b |\n{results_table.END}\nlimits\n"
    assert results_table.splice(text, "# Row table\n\n| a | b |\n") == text


@pytest.mark.parametrize("document", [
    "no markers\n",
    f"{results_table.BEGIN}\nonly the start\n",
    f"{results_table.END}\nreversed\n{results_table.BEGIN}\n",
    f"{results_table.BEGIN}\n{results_table.END}\n{results_table.BEGIN}\n{results_table.END}\n",
])
def test_splice_fails_on_bad_markers(document):
    with pytest.raises(SystemExit):
        results_table.splice(document, "| a |\n")


def test_limit_of_a_printed_stretch_row():
    assert results_table.limit_text({"name": "snr", "stretch": True}) == "printed"
    assert results_table.limit_text({"name": "gain", "min": 0.9, "max": 1.1}) == "0.9 to 1.1"
    with pytest.raises(SystemExit):
        results_table.limit_text({"name": "snr"})
