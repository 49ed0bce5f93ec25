import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROWS = {
    "dc_transfer": ("at most 2 % FS", 2, True, False),
    "ota1_phase_margin": ("at least 55 deg", 55, False, False),
    "sndr_model": ("at least 66 dB", 66, False, False),
}


def cells(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 6]]


def test_worst_of_each_corner_by_the_row_sense():
    text = results_table.table(results_table.read_values(CASES / "results_values.csv"), ROWS, "run X")
    assert cells(text, "dc_transfer") == ["at most 2 % FS", "0.4688", "1.875", "", "extracted"]
    assert cells(text, "ota1_phase_margin") == ["at least 55 deg", "61.2", "59", "56.9", "extracted"]
    assert cells(text, "sndr_model")[1] == "67.1"
    assert "run X" in text.splitlines()[0]


def test_worst_in_both_orders():
    low, high = ("a", "", 1.0), ("b", "", 3.0)
    assert results_table.worst([low, high], True) == high
    assert results_table.worst([high, low], True) == high
    assert results_table.worst([low, high], False) == low
    assert results_table.worst([high, low], False) == low


def test_garbled_or_unknown_input_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ndc_transfer,tt,abc,% FS,extracted\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    bad.write_text("nothing here\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    values = results_table.read_values(CASES / "results_values.csv")
    with pytest.raises(results_table.TableError):
        results_table.table(values, {"dc_transfer": ROWS["dc_transfer"]}, "run X")


def test_markdown_table_holds_the_same_worst_values():
    text = results_table.markdown(results_table.read_values(CASES / "results_values.csv"), ROWS, "run X")
    assert "| dc_transfer | at most 2 % FS | 0.4688 | 1.875 |  | extracted |" in text
    assert "| ota1_phase_margin | at least 55 deg | 61.2 | 59 | 56.9 | extracted |" in text
