import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import oplog  # noqa: E402

SOLVED = "\nInitial Transient Solution\n--------------------------\nvdd   1.2\n"
GMIN_FAILED = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
TRUE_FAILED = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
SOURCE_FAILED = "Note: Starting source stepping\nWarning: source stepping failed\n"


def test_plain_newton():
    assert oplog.operating_point_method("Using SPARSE 1.3\n" + SOLVED) == 0


def test_gmin_stepping():
    text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + SOLVED
    assert oplog.operating_point_method(text) == 1


def test_source_stepping_after_failed_gmin():
    text = GMIN_FAILED + TRUE_FAILED + "Note: Starting source stepping\nNote: Source stepping completed\n" + SOLVED
    assert oplog.operating_point_method(text) == 2


def test_transient_fallback_is_the_worst():
    text = GMIN_FAILED + TRUE_FAILED + SOURCE_FAILED
    text += "Note: Transient op started\nNote: Transient op finished successfully\n" + SOLVED
    assert oplog.operating_point_method(text) == 3


def test_failure_without_a_solution_is_refused():
    with pytest.raises(oplog.LogError):
        oplog.operating_point_method(GMIN_FAILED + TRUE_FAILED + SOURCE_FAILED + SOLVED.replace("Initial", "Final"))


def test_stepping_failed_with_nothing_completed_is_refused():
    with pytest.raises(oplog.LogError):
        oplog.operating_point_method(GMIN_FAILED + TRUE_FAILED + SOURCE_FAILED + "Note: Transient op started\n" + SOLVED)


def test_missing_log_fails(tmp_path):
    assert oplog.main(["oplog.py", str(tmp_path)]) == 1


def test_printed_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(GMIN_FAILED + TRUE_FAILED + "Note: Source stepping completed\n" + SOLVED)
    assert oplog.main(["oplog.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "op_method = 2\n"
