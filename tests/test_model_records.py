import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_records  # noqa: E402
from spectrum import MeasurementError  # noqa: E402


def test_longest_run_counts_equal_neighbours():
    assert model_records.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert model_records.longest_run([-1, 1, 1, 1, 1]) == 4
    assert model_records.longest_run([1]) == 1
    with pytest.raises(MeasurementError):
        model_records.longest_run([])


def rows(levels, means, overloads):
    return [(level, mean, (mean - level) * 100, 0, ovl) for level, mean, ovl in zip(levels, means, overloads)]


def test_overload_edges_on_both_sides():
    table = rows([-0.9, -0.85, 0.0, 0.85, 0.9], [0, 0, 0, 0, 0], [1, 0, 0, 1, 1])
    assert model_records.first_overload(table) == (0.85, -0.9)
    table = rows([-0.85, 0.0, 0.85, 0.9], [0, 0, 0, 0], [0, 0, 0, 0])
    assert model_records.first_overload(table) == (None, None)


def test_monotonic_only_up_to_the_overload():
    levels = [-0.9, -0.5, 0.0, 0.5, 0.9]
    assert model_records.monotonic_until_overload(rows(levels, [0.3, -0.5, 0.0, 0.5, 0.2], [1, 0, 0, 0, 1]))
    assert not model_records.monotonic_until_overload(rows(levels, [-0.9, -0.5, 0.1, 0.05, 0.9], [0, 0, 0, 0, 0]))


def test_run_limit_of_the_logic(tmp_path):
    assert model_records.run_limit() > 12
    bad = tmp_path / "ctrl.sv"
    bad.write_text("module sibstream_ctrl; endmodule\n")
    with pytest.raises(MeasurementError):
        model_records.run_limit(bad)


def test_transistor_points_from_run_logs(tmp_path):
    for name, offset, log in (("tt_vin_fs_-0.8", "-0.46875", "run.log"), ("slow_cold_vin_fs_0.4", "1.2", "post.log")):
        (tmp_path / name).mkdir()
        (tmp_path / name / log).write_text(f"error_pct = 1\noffset_pct = {offset}\n")
    points = model_records.transistor_points(tmp_path)
    assert sorted(points) == [("slow_cold", 0.4, 1.2), ("tt", -0.8, -0.46875)]
    with pytest.raises(MeasurementError):
        model_records.transistor_points(tmp_path / "slow_cold_vin_fs_0.4" / "none")
