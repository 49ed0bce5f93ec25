import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sweep_report  # noqa: E402

SOLVED = "\nInitial Transient Solution\nvdd 1.2\n"


def make_run(root, bench, run, log, post=None):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_completed_run_with_its_figures(tmp_path):
    make_run(tmp_path, "dctransfer", "tt_vin_fs_0.4", SOLVED + "vin_used = 4.0e-01\n", "error_pct = 0.3125\nop_method = 0\n")
    text, stops = sweep_report.table(tmp_path, "Runs", ["error_pct", "vin_used"])
    assert stops == 0
    assert "error_pct 0.3125, vin_used 0.4" in text
    assert "Newton" in text


def test_stop_is_listed_and_counted(tmp_path):
    log = "Note: Starting source stepping\nNote: Source stepping completed\n" + SOLVED
    log += "doAnalyses: TRAN:  Timestep too small; time = 8.1e-07\n"
    make_run(tmp_path, "dctransfer", "slow_cold", log)
    make_run(tmp_path, "dctransfer", "tt", SOLVED, "error_pct = 1.0\n")
    text, stops = sweep_report.table(tmp_path, "Runs", ["error_pct"])
    assert stops == 1
    assert "stopped: doAnalyses" in text
    assert "source stepping" in text


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        sweep_report.table(tmp_path, "Runs", ["error_pct"])
