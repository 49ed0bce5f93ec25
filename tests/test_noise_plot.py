import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import block_params  # noqa: E402
import noise_plot  # noqa: E402


def test_flat_density_integrates_over_the_band():
    frequency = np.logspace(0, 6, 2000)
    density = np.full(frequency.size, 100e-9)
    assert noise_plot.inband_uv(frequency, density) == pytest.approx(100e-3 * np.sqrt(250e3 - 10), rel=2e-3)
    assert noise_plot.inband_uv(frequency, 2 * density) == pytest.approx(2 * noise_plot.inband_uv(frequency, density))


def test_band_not_covered_fails():
    with pytest.raises(block_params.MeasurementError):
        noise_plot.inband_uv(np.array([1.0, 5.0]), np.array([1e-7, 1e-7]))


def test_missing_table_fails(tmp_path):
    assert noise_plot.main(["noise_plot.py", str(tmp_path / "n.png"), f"tt={tmp_path / 'none.txt'}"]) == 1
