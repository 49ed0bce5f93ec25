import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bitstream  # noqa: E402

PERIOD = 41.6667e-9
EDGE = 2.1e-9


def square_record(bits, step=1e-9, vdd=1.2):
    """A bitstream as ngspice would save it: each bit held from a rising edge to the next."""
    time = np.arange(0, EDGE + PERIOD * (len(bits) + 1), step)
    index = np.clip(np.floor((time - EDGE - 0.5e-9) / PERIOD).astype(int), -1, len(bits) - 1)
    level = np.where(index >= 0, np.asarray(bits)[np.maximum(index, 0)] > 0, 0) * vdd
    return time, level.astype(float)


def write_waves(folder, name, waves):
    columns = []
    for time, value in waves:
        columns += [time, value]
    np.savetxt(folder / name, np.column_stack(columns))


def write_log(folder, values):
    (folder / "run.log").write_text("".join(f"{key} = {value:.9e}\n" for key, value in values.items()))


def test_sampling_takes_each_bit_once():
    bits = np.array([1, -1, -1, 1, 1, 1, -1, 1])
    time, level = square_record(bits)
    assert list(bitstream.sample_bits(time, level, EDGE, PERIOD, 8, 0.6)) == list(bits)


def test_sampling_refuses_a_short_record():
    time, level = square_record([1, -1, 1])
    with pytest.raises(bitstream.MeasurementError):
        bitstream.sample_bits(time, level, EDGE, PERIOD, 10, 0.6)


def test_dc_error_keeps_its_sign():
    bits = np.array([1] * 5 + [-1] * 3)
    assert bitstream.dc_error(bits, 0.5) == pytest.approx((25.0, -25.0))
    assert bitstream.dc_error(-bits, -0.5) == pytest.approx((25.0, 25.0))
    assert bitstream.dc_error(bits, 0.25)[0] == pytest.approx(0.0)


def test_taps_that_follow_count_no_error():
    rng = np.random.default_rng(1)
    d0 = rng.choice([-1, 1], 300)
    taps = [np.concatenate([[-1] * shift, d0[:300 - shift]]) for shift in range(4)]
    assert bitstream.tap_errors(taps) == 0


def test_a_tap_that_races_ahead_is_counted():
    rng = np.random.default_rng(2)
    d0 = rng.choice([-1, 1], 300)
    raced = [d0, d0, np.concatenate([[-1], d0[:-1]]), np.concatenate([[-1, -1], d0[:-2]])]
    assert bitstream.tap_errors(raced) > 100


def test_sndr_of_a_sine_in_known_noise():
    count, signal_bin, band = 8192, 17, 85
    rng = np.random.default_rng(3)
    amplitude, sigma = 0.5, 0.01
    record = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count) + rng.normal(0, sigma, count)
    noise_bins = band - 3 + 1 - 7
    expected = 10 * np.log10(amplitude ** 2 * count / (4 * sigma ** 2 * noise_bins))
    assert bitstream.sndr_db(record, signal_bin, band) == pytest.approx(expected, abs=1.0)


def test_sndr_refuses_a_band_beyond_the_record():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.sndr_db(np.ones(128), 5, 100)


def test_garbled_data_fails(tmp_path):
    (tmp_path / "dctransfer.txt").write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_columns(tmp_path / "dctransfer.txt", ["bs"])
    (tmp_path / "short.txt").write_text("0 1 2\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_columns(tmp_path / "short.txt", ["bs"])


def test_missing_files_fail(tmp_path):
    assert bitstream.main(["bitstream.py", "dctransfer", str(tmp_path)]) == 1
    assert bitstream.main(["bitstream.py", "nonsense", str(tmp_path)]) == 2


def test_dctransfer_of_a_known_record(tmp_path):
    rng = np.random.default_rng(4)
    bits = np.where(rng.random(290) < 0.7, 1, -1)
    taps = [np.concatenate([[-1] * shift, bits[:290 - shift]]) for shift in range(4)]
    time, level = square_record(bits)
    states = [(time, 0.6 + 0.1 * np.sin(time / 1e-7)), (time, 0.6 - 0.1 * np.sin(time / 1e-7)),
              (time, 0.6 + 0.2 * np.cos(time / 1e-7)), (time, 0.6 - 0.2 * np.cos(time / 1e-7))]
    write_waves(tmp_path, "dctransfer.txt", [(time, level), *states, *(square_record(tap) for tap in taps)])
    write_log(tmp_path, {"vin_used": 0.4, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD})
    figures = bitstream.dctransfer(tmp_path)
    expected = (np.mean(bits[32:288]) - 0.4) * 100
    assert figures["offset_pct"] == pytest.approx(expected)
    assert figures["error_pct"] == pytest.approx(abs(expected))
    assert figures["x1_peak_v"] == pytest.approx(0.2, abs=0.002)
    assert figures["x2_peak_v"] == pytest.approx(0.4, abs=0.002)
    assert figures["tap_errors"] == 0


@pytest.mark.parametrize("late", ["x1", "x2"])
def test_startup_takes_the_later_common_mode(tmp_path, late):
    time = np.arange(0, 6e-6, 1e-9)
    bits = np.ones(140)
    bs_time, bs_level = square_record(bits)
    bs_level = np.interp(time, bs_time, bs_level)
    settle = {"x1": 2e-6, "x2": 1e-6} if late == "x1" else {"x1": 1e-6, "x2": 2e-6}
    states = []
    for name in ("x1", "x2"):
        common = np.where(time < settle[name], 0.0, 0.6)
        states += [(time, common + 0.05), (time, common - 0.05)]
    write_waves(tmp_path, "startup.txt", [(time, bs_level), *states])
    write_log(tmp_path, {"vin_used": 1.0, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": 140})
    assert bitstream.startup(tmp_path)["settle_us"] == pytest.approx(2.0, abs=0.01)


def test_startup_that_never_settles_fails(tmp_path):
    time = np.arange(0, 6e-6, 1e-9)
    bs_time, bs_level = square_record(np.ones(140))
    drifting = 0.6 + time * 1e5
    waves = [(time, np.interp(time, bs_time, bs_level)), (time, drifting), (time, drifting), (time, drifting), (time, drifting)]
    write_waves(tmp_path, "startup.txt", waves)
    write_log(tmp_path, {"vin_used": 1.0, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": 140})
    with pytest.raises(bitstream.MeasurementError):
        bitstream.startup(tmp_path)
