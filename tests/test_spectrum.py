import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spectrum  # noqa: E402


def sine(length, signal_bin, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(length) / length + 0.3)


def shaped_noise(rows, length, sigma, seed):
    """White noise through (1 - z^-1)^2."""
    white = np.random.default_rng(seed).normal(0, sigma, (rows, length + 2))
    return white[:, 2:] - 2 * white[:, 1:-1] + white[:, :-2]


def shaped_band_power(length, sigma):
    """Expected windowed power of shaped_noise in bins 1 to the band edge, in units of sum(w^2)."""
    bins = np.arange(1, spectrum.band_edge(length) + 1)
    return sigma ** 2 * np.sum(16 * np.sin(np.pi * bins / length) ** 4)


@pytest.mark.parametrize("length, signal_bin", [(2048, 11), (8192, 17)])
def test_sine_in_white_noise(length, signal_bin):
    amplitude, sigma, rows = 0.5, 0.01, 64
    rng = np.random.default_rng(3)
    records = sine(length, signal_bin, amplitude) + rng.normal(0, sigma, (rows, length))
    expected = 10 * math.log10(amplitude ** 2 * length / (4 * sigma ** 2 * spectrum.band_edge(length)))
    signal, noise = spectrum.band_powers(records, signal_bin)
    assert 10 * math.log10(np.mean(signal) / np.mean(noise)) == pytest.approx(expected, abs=0.3)


def test_one_record_gives_one_figure():
    records = sine(8192, 17) + np.random.default_rng(4).normal(0, 0.01, (2, 8192))
    figure = spectrum.sndr_db(records[1], 17)
    assert isinstance(figure, float)
    assert figure == pytest.approx(spectrum.sndr_db(records, 17)[1])
    assert figure == pytest.approx(10 * math.log10(0.25 * 8192 / (4e-4 * 85)), abs=1.0)


def test_shaped_noise_counts_every_bin():
    """Most of this noise sits near the band edge, where the tone is, so a count that leaves out the
    tone's bins instead of restoring them reads about 1 dB high."""
    length, signal_bin, rows, amplitude = 8192, 71, 256, 0.5
    sigma = math.sqrt(amplitude ** 2 * length / (4 * shaped_band_power(length, 1.0) * 1e7))
    records = sine(length, signal_bin, amplitude) + shaped_noise(rows, length, sigma, seed=5)
    window_power = np.sum(spectrum.window(length) ** 2)

    signal, noise = spectrum.band_powers(records, signal_bin)
    assert np.mean(noise) / window_power == pytest.approx(shaped_band_power(length, sigma), rel=0.08)
    assert np.mean(signal) / window_power == pytest.approx(amplitude ** 2 * length / 4, rel=0.01)
    assert 10 * math.log10(np.mean(signal) / np.mean(noise)) == pytest.approx(70.0, abs=0.4)

    # the tone's bins hold enough of the noise for a dropped count to show
    bins = np.arange(1, spectrum.band_edge(length) + 1)
    shape = np.sin(np.pi * bins / length) ** 4
    dropped = shape[np.abs(bins - signal_bin) <= spectrum.SPREAD].sum() / shape.sum()
    assert -10 * math.log10(1 - dropped) > 0.75


def test_dc_offset_leaves_the_figure():
    record = sine(2048, 11) + np.random.default_rng(6).normal(0, 0.01, 2048)
    assert spectrum.sndr_db(record + 0.3, 11) == pytest.approx(spectrum.sndr_db(record, 11), abs=1e-6)


@pytest.mark.parametrize("signal_bin", [9, 11, 15])
def test_signal_with_noise_bins_on_both_sides(signal_bin):
    # 2048 samples have bins 1 to 21, the tone takes 3 bins a side, and 3 noise bins must stand beside it
    record = sine(2048, signal_bin) + np.random.default_rng(7).normal(0, 0.01, 2048)
    assert 40 < spectrum.sndr_db(record, signal_bin) < 60


@pytest.mark.parametrize("signal_bin", [3, 5, 8, 16, 18, 21, 30])
def test_signal_without_noise_bins_on_both_sides_fails(signal_bin):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr_db(sine(2048, signal_bin), signal_bin)


@pytest.mark.parametrize("record", [
    None,
    [],
    np.ones(64),
    np.ones(300),
    np.full(2048, np.nan),
    np.concatenate([np.ones(2047), [np.inf]]),
    ["1", "x"] * 1024,
    np.ones((2, 2, 2048)),
    "0110",
])
def test_missing_short_or_garbled_record_fails(record):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr_db(record, 11)


def test_silent_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr_db(np.zeros(2048), 11)


@pytest.mark.parametrize("signal_bin", [11.5, "11", None, True])
def test_signal_bin_must_be_whole(signal_bin):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sndr_db(sine(2048, 11), signal_bin)
