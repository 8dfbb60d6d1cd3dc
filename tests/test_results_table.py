import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results_run"
LABEL = "the case run of the table's tests"


def marked(path, mark):
    path.write_text(f"# Title\n\nabove\n\n<!-- begin {mark} -->\nold table\n<!-- end {mark} -->\n\nbelow\n")
    return path


def run(tmp_path, folder=CASE):
    readme = marked(tmp_path / "README.md", results_table.README_MARK)
    datasheet = marked(tmp_path / "datasheet.md", results_table.DATASHEET_MARK)
    status = results_table.main([str(folder), "--label", LABEL, "--readme", str(readme), "--datasheet", str(datasheet)])
    return status, readme.read_text(), datasheet.read_text()


def datasheet_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            cells = [cell.strip() for cell in line[1:-1].split("|")]
            rows[cells[0]] = cells
    return rows


# README TABLE

def test_readme_table_is_the_run_table_with_its_source(tmp_path):
    status, readme, _ = run(tmp_path)
    assert status == 0
    table = (CASE / "spec" / "table.md").read_text().strip()
    assert table in readme
    assert "old table" not in readme
    assert "tools/results_table.py" in readme and LABEL in readme
    assert readme.startswith("# Title\n\nabove\n") and readme.endswith("\n\nbelow\n")


# TABLE BY CORNER

def test_worst_at_each_corner(tmp_path):
    status, _, datasheet = run(tmp_path)
    assert status == 0
    rows = datasheet_rows(datasheet)
    gain = rows["conversion gain, RF port to differential I output, IF 10 MHz, after trim (transistors)"]
    assert gain[1:6] == ["at least 18", "27.15", "28.47", "25.84", "dB"]
    # least of two samples, the lower one second at tt and first at ss_cold
    mismatch = rows["image rejection at a 10 MHz IF, after trim, with mismatch (transistors)"]
    assert mismatch[2:5] == ["17.75", "18.8", "17.29"]
    s11 = rows["S11 at LO + IF, IF 10 MHz (transistors)"]
    assert s11[2:5] == ["-13.2", "-9.148", "-16.18"]


def test_stretch_rows_and_rows_not_run(tmp_path):
    _, _, datasheet = run(tmp_path)
    rows = datasheet_rows(datasheet)
    untrimmed = rows["replica time constant error before calibration, at the reset code (transistors)"]
    assert untrimmed[2:5] == ["0.367", "23.84", "-21.32"]
    noise = rows["noise figure, an estimate from .noise on the linear equivalent"]
    assert noise[2:5] == ["24.54", "not run", "not run"]
    assert noise[6] == "missed on the schematic (stretch)"
    model = rows["calibrated IF against its setting, worst of the 16 codes (model)"]
    assert model[2:5] == ["not measured"] * 3
    low_supply = rows["closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15, at 1.71 V (transistors, in place)"]
    assert low_supply[2:5] == ["not run", "not run", "2.073 (vdd=1.71)"]
    assert LABEL in datasheet and "tools/results_table.py" in datasheet


@pytest.mark.parametrize("values", [[(3.0, ()), (1.0, ()), (2.0, ())], [(1.0, ()), (2.0, ()), (3.0, ())]])
def test_corner_cell_in_both_orders(values):
    assert results_table.corner_cell("at least 0", values) == "1"
    assert results_table.corner_cell("at most 5", values) == "3"
    assert results_table.corner_cell("no limit", values) == "1 to 3"


def test_unknown_limit_fails():
    with pytest.raises(results_table.TableError):
        results_table.corner_cell("between 1 and 2", [(1.5, ())])


# BROKEN INPUTS

def broken_copy(tmp_path, name, edit):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    path = folder / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    return folder


@pytest.mark.parametrize("name, edit", [
    ("spec/table.md", None),
    ("spec/table.md", lambda text: text.replace("| met on the schematic |\n", "| met on the schematic\n", 1)),
    ("spec/table.md", lambda text: text.replace("| 25.84 | dB |", "| 25,84 | dB |", 1)),
    ("spec/table.md", lambda text: text.replace("| Where |", "| Corner |", 1)),
    ("spec/table.md", lambda text: "\n".join(text.splitlines()[:2]) + "\n"),
    ("report.json", None),
    ("report.json", lambda text: text[:-20]),
    ("report.json", lambda text: text.replace('"25.84 dB', '"24.84 dB', 1)),
    ("report.json", lambda text: text.replace(" at ss_cold;", " at ff_hot;", 1)),
    ("spec/values.csv", None),
    ("spec/values.csv", lambda text: text.replace("27.153", "n/a", 1)),
    ("spec/values.csv", lambda text: text.replace("s11,tt,", "s11,ss_hot,", 1)),
    ("spec/values.csv", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("power,")) + "\n"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, name, edit):
    folder = broken_copy(tmp_path, name, edit)
    status, readme, datasheet = run(tmp_path, folder)
    assert status == 1
    assert "results_table:" in capsys.readouterr().err
    # neither file is written when either table can't be made
    assert "old table" in readme and "old table" in datasheet


def test_missing_markers_fail(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\nno markers\n")
    status = results_table.main([str(CASE), "--label", LABEL, "--readme", str(readme)])
    assert status == 1
    assert "begin results table" in capsys.readouterr().err
    assert readme.read_text() == "# Title\n\nno markers\n"
