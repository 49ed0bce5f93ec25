import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import model_bench  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

LEVELS = (-9.0, -6.0, -3.0)
JITTERS = (0.0, 20.0, 30.0)


def test_sweep_covers_the_amplitudes_jitters_and_seeds():
    records = model_bench.sweep_records()
    assert len(records) == 3 * 16 * 8
    assert records[0] == model.Record(amplitude=10 ** (-12 / 20), seed=1, jitter_ps=0.0)
    assert records[-1] == model.Record(amplitude=10 ** (-1 / 20), seed=8, jitter_ps=30.0)
    steps = np.diff(model_bench.AMPLITUDES_DB)
    middle = (np.array(model_bench.AMPLITUDES_DB[:-1]) >= -7) & (np.array(model_bench.AMPLITUDES_DB[1:]) <= -3)
    assert np.all(steps[middle] == 0.5) and np.all(steps[~middle] == 1.0)
    assert len(set(record.seed for record in records)) >= 8


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_each_peak_and_its_amplitude(order):
    table = np.array([[60.0, 67.0, 64.0], [59.0, 66.0, 65.5], [58.0, 62.0, 64.5]])[:, ::order]
    levels = LEVELS[::order]
    result = model_bench.figures(table, JITTERS, levels)
    assert result["sndr_db"] == 66.0
    assert result["sndr_0ps_db"] == 67.0
    assert result["sndr_30ps_db"] == 64.5
    assert result["jitter_penalty_db"] == pytest.approx(1.0)
    assert result["jitter_penalty_30ps_db"] == pytest.approx(2.5)
    assert (result["peak_dbfs_0ps"], result["peak_dbfs_20ps"], result["peak_dbfs_30ps"]) == (-6.0, -6.0, -3.0)


def test_figures_follow_the_jitter_order():
    table = np.array([[59.0, 66.0, 65.5], [60.0, 67.0, 64.0], [58.0, 62.0, 64.5]])
    result = model_bench.figures(table, (20.0, 0.0, 30.0), LEVELS)
    assert result["sndr_db"] == 66.0
    assert result["jitter_penalty_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("table, jitters", [
    (np.full((3, 3), 60.0), (0.0, 10.0, 30.0)),
    (np.full((2, 3), 60.0), JITTERS),
    (np.array([[60.0, math.nan, 61.0]] * 3), JITTERS),
    (np.full((3, 2), 60.0), JITTERS),
])
def test_incomplete_table_fails(table, jitters):
    with pytest.raises(MeasurementError):
        model_bench.figures(table, jitters, LEVELS)


def test_table_is_read_in_record_order():
    """Rows ordered jitter, amplitude, seed; each block gets its own noise level."""
    cycles, signal_bin, seeds = 4096, 11, (1, 2)
    n = np.arange(cycles)
    noise = np.random.Generator(np.random.PCG64(2)).standard_normal((2 * 3 * 2, cycles))
    levels = 10.0 ** -np.arange(6).reshape(2, 3)
    rows = [0.5 * np.sin(2 * np.pi * signal_bin * n / cycles + seed) + levels[j, a] * noise[(j * 3 + a) * 2 + s]
            for j in range(2) for a in range(3) for s, seed in enumerate(seeds)]
    table = model_bench.sndr_table(np.array(rows), (0.0, 20.0), LEVELS, seeds, signal_bin)
    assert table.shape == (2, 3)
    assert np.all(np.diff(table.ravel()) == pytest.approx(20.0, abs=4.0))


def test_table_file(tmp_path):
    table = np.array([[60.0, 67.0, 64.0], [59.0, 66.0, 65.5], [58.0, 62.0, 64.5]])
    model_bench.write_table(tmp_path / "sndr_table.txt", table, JITTERS, LEVELS)
    lines = (tmp_path / "sndr_table.txt").read_text().splitlines()
    assert lines[1] == "amplitude_dbfs sndr_0ps_db sndr_20ps_db sndr_30ps_db"
    assert lines[3] == "-6.0 67.000 66.000 62.000"


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
