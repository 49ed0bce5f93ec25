import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bitstream  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 41.6667e-9
EDGE = 2.1e-9


def square_record(bits, step=1e-9, vdd=1.2, delay=0.5e-9, time=None):
    """A bitstream as ngspice would save it: each bit held from shortly after a rising edge to the next."""
    if time is None:
        time = np.arange(0, EDGE + PERIOD * (len(bits) + 1), step)
    index = np.clip(np.floor((time - EDGE - delay) / PERIOD).astype(int), -1, len(bits) - 1)
    level = np.where(index >= 0, np.asarray(bits)[np.maximum(index, 0)] > 0, 0) * vdd
    return time, level.astype(float)


def delayed(bits, shift):
    return np.concatenate([[-1] * shift, bits[:len(bits) - shift]])


def loop_state(time, bits, vin_fs, time_constant=380e-9):
    """x1 = x1p - x1n of an inverting first integrator fed by the input and the 4-tap RTZ feedback of bits.

    time must hold every clock edge, so that x1 is exact between samples.
    """
    middle = (time[1:] + time[:-1]) / 2
    cycle = np.floor((middle - EDGE) / PERIOD).astype(int)
    driving = (middle - EDGE - cycle * PERIOD >= PERIOD / 2) & (cycle >= 0)
    feedback = np.convolve(bits, np.full(4, 0.25))[:len(bits)]
    pulse = np.where(driving, 2 * feedback[np.clip(cycle, 0, len(bits) - 1)], 0.0)
    rate = -(vin_fs - pulse) / time_constant
    return np.concatenate([[0.0], np.cumsum(rate * np.diff(time))])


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


def test_sampling_at_a_quarter_and_three_quarters():
    time = np.linspace(0, 3 * PERIOD, 3001)
    phase = (time - EDGE) / PERIOD % 1
    level = np.where((phase > 0.5) & (time > EDGE), 1.2, 0.0)
    assert list(bitstream.sample_bits(time, level, EDGE, PERIOD, 2, 0.6, phase=0.25)) == [-1, -1]
    assert list(bitstream.sample_bits(time, level, EDGE, PERIOD, 2, 0.6, phase=0.75)) == [1, 1]


def test_taps_that_follow_count_no_error():
    rng = np.random.default_rng(1)
    d0 = rng.choice([-1, 1], 300)
    taps = [delayed(d0, shift) for shift in range(4)]
    assert bitstream.tap_errors(taps) == 0


def test_a_tap_that_races_ahead_is_counted():
    rng = np.random.default_rng(2)
    d0 = rng.choice([-1, 1], 300)
    raced = [d0, d0, np.concatenate([[-1], d0[:-1]]), np.concatenate([[-1, -1], d0[:-2]])]
    assert bitstream.tap_errors(raced) > 100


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


def dctransfer_record(folder, bits, vin_fs, offset_pct, taps=None, ovl=None, release=EDGE / 2):
    """A dc transfer record whose first integrator integrates vin_fs plus offset_pct against the feedback.

    The analog reset falls at release and ovl is low unless given.
    """
    edges = EDGE + PERIOD * np.arange(len(bits) + 1) / 2
    time = np.union1d(np.arange(0, EDGE + PERIOD * (len(bits) + 1), 1e-9), EDGE + PERIOD * np.arange(2 * len(bits) + 2) / 2)
    time = time[time <= edges[-1] + PERIOD * len(bits) / 2]
    x1 = loop_state(time, bits, vin_fs + offset_pct / 100)
    x2 = 0.2 * np.cos(time / 1e-7)
    if taps is None:
        taps = [square_record(delayed(bits, shift), time=time) for shift in range(4)]
    if ovl is None:
        ovl = np.zeros_like(time)
    reset = np.where(time < release, 1.2, 0.0)
    waves = [square_record(bits, time=time), (time, 0.6 + x1 / 2), (time, 0.6 - x1 / 2),
             (time, 0.6 + x2 / 2), (time, 0.6 - x2 / 2), *taps, (time, ovl), (time, reset)]
    write_waves(folder, "dctransfer.txt", waves)
    write_log(folder, {"vin_used": vin_fs, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD})
    return time


def test_dctransfer_of_a_known_record(tmp_path):
    rng = np.random.default_rng(4)
    bits = np.where(rng.random(290) < 0.8, 1, -1)
    dctransfer_record(tmp_path, bits, 0.4, 0.37)
    figures = bitstream.dctransfer(tmp_path)
    expected = (np.mean(bits[32:288]) - 0.4) * 100
    assert figures["offset_pct"] == pytest.approx(expected)
    assert figures["error_pct"] == pytest.approx(abs(expected))
    assert abs(expected) > 10
    assert figures["offset_corrected_pct"] == pytest.approx(0.37, abs=1e-6)
    assert figures["x2_peak_v"] == pytest.approx(0.2, abs=0.002)
    assert figures["tap_errors"] == 0
    assert figures["ovl_events"] == 0


def test_ovl_rises_are_counted(tmp_path):
    bits = np.where(np.random.default_rng(8).random(290) < 0.5, 1, -1)
    time = dctransfer_record(tmp_path, bits, 0.0, 0.0)
    ovl = np.where((time > 100 * PERIOD) & (time < 101 * PERIOD) | (time > 200 * PERIOD), 1.2, 0.0)
    dctransfer_record(tmp_path, bits, 0.0, 0.0, ovl=ovl)
    assert bitstream.dctransfer(tmp_path)["ovl_events"] == 2
    dctransfer_record(tmp_path, bits, 0.0, 0.0, ovl=np.full_like(time, 1.2))
    assert bitstream.dctransfer(tmp_path)["ovl_events"] == 1
    # just below half the supply is still low
    dctransfer_record(tmp_path, bits, 0.0, 0.0, ovl=np.full_like(time, 0.59))
    assert bitstream.dctransfer(tmp_path)["ovl_events"] == 0


@pytest.mark.parametrize("release", [EDGE + 0.1 * PERIOD, -1.0, 1.0])
def test_a_release_away_from_the_first_edge_fails(tmp_path, release):
    bits = np.where(np.random.default_rng(9).random(290) < 0.5, 1, -1)
    dctransfer_record(tmp_path, bits, 0.0, 0.0, release=release)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.dctransfer(tmp_path)


def test_release_in_the_low_phase_before_the_first_edge():
    time = np.linspace(0, 20 * PERIOD, 20001)
    edge = 10.5 * PERIOD
    for release, good in ((10.2 * PERIOD, True), (9.9 * PERIOD, False), (9.4 * PERIOD, False), (10.6 * PERIOD, False)):
        reset = np.where(time < release, 1.2, 0.0)
        if good:
            assert bitstream.check_release(time, reset, edge, PERIOD, 0.6) == pytest.approx(release, abs=PERIOD / 1000)
        else:
            with pytest.raises(bitstream.MeasurementError):
                bitstream.check_release(time, reset, edge, PERIOD, 0.6)
    # a reset that comes back is no release
    reset = np.where((time < 10.2 * PERIOD) | (time > 15 * PERIOD), 1.2, 0.0)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.check_release(time, reset, edge, PERIOD, 0.6)


def test_a_record_without_ovl_fails(tmp_path):
    bits = np.where(np.random.default_rng(10).random(290) < 0.5, 1, -1)
    dctransfer_record(tmp_path, bits, 0.0, 0.0)
    data = np.loadtxt(tmp_path / "dctransfer.txt")
    np.savetxt(tmp_path / "dctransfer.txt", data[:, :-4])
    with pytest.raises(bitstream.MeasurementError):
        bitstream.dctransfer(tmp_path)
    data[5, -3] = np.nan
    np.savetxt(tmp_path / "dctransfer.txt", data)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.dctransfer(tmp_path)


@pytest.mark.parametrize("offset_pct", [-0.8, 0.0, 1.5])
def test_corrected_offset_keeps_its_sign(tmp_path, offset_pct):
    bits = np.where(np.random.default_rng(5).random(290) < 0.3, 1, -1)
    dctransfer_record(tmp_path, bits, -0.4, offset_pct)
    assert bitstream.dctransfer(tmp_path)["offset_corrected_pct"] == pytest.approx(offset_pct, abs=1e-6)


def test_corrected_mean_of_an_idle_loop():
    bits = np.tile([1, -1], 130)
    assert bitstream.corrected_mean(bits[:259], 0.0, 0.0, PERIOD, 380e-9) == pytest.approx(0.0, abs=0.01)
    # x1 falls by 0.1 V over 256 cycles: the input sat 0.1 V / (256 a1) above the feedback
    shift = bitstream.corrected_mean(bits[:259], 0.05, -0.05, PERIOD, 380e-9)
    assert shift == pytest.approx(0.1 * 380e-9 / (256 * PERIOD), rel=0.05)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.corrected_mean(bits[:3], 0.0, 0.0, PERIOD, 380e-9)


def test_integrator_time_constant_from_the_loop_values(tmp_path):
    assert bitstream.integrator_time_constant() == pytest.approx(380e-9, rel=0.01)
    (tmp_path / "loop.spice").write_text(".param rin = 16000\n.param c1 = lots\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.integrator_time_constant(tmp_path / "loop.spice")
    (tmp_path / "loop.spice").write_text(".param rin = 16000\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.integrator_time_constant(tmp_path / "loop.spice")


def test_a_tap_late_into_the_pulse_is_counted(tmp_path):
    bits = np.where(np.random.default_rng(6).random(290) < 0.5, 1, -1)
    time = dctransfer_record(tmp_path, bits, 0.0, 0.0)
    taps = [square_record(delayed(bits, shift), time=time, delay=0.6 * PERIOD if shift == 2 else 0.5e-9)
            for shift in range(4)]
    dctransfer_record(tmp_path, bits, 0.0, 0.0, taps=taps)
    # d2 shows last cycle's value before the pulse, against d1 behind it and d3 ahead of it
    changes = np.count_nonzero(np.diff(delayed(bits, 2)[:288]) != 0)
    assert bitstream.dctransfer(tmp_path)["tap_errors"] == pytest.approx(2 * changes, abs=2)


def test_a_tap_that_drops_inside_the_pulse_is_counted(tmp_path):
    bits = np.ones(290, dtype=int)
    time = dctransfer_record(tmp_path, bits, 0.0, 0.0)
    taps = [square_record(delayed(bits, shift), time=time) for shift in range(4)]
    phase = (time - EDGE) / PERIOD
    for cycle in (100, 150, 200):
        inside = (phase > cycle + 0.6) & (phase < cycle + 0.9)
        taps[3][1][inside] = 0.0
    dctransfer_record(tmp_path, bits, 0.0, 0.0, taps=taps)
    assert bitstream.dctransfer(tmp_path)["tap_errors"] == 3


def test_modulator_of_a_known_record(tmp_path):
    count, signal_bin = 2048, 11
    rng = np.random.default_rng(7)
    level = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(count) / count)
    bits = np.where(level + rng.normal(0, 0.3, count) > 0, 1, -1)
    write_waves(tmp_path, "modulator.txt", [square_record(bits)])
    log = {"vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": count, "signal_bin_used": signal_bin}
    write_log(tmp_path, log)
    assert bitstream.modulator(tmp_path)["sndr_db"] == pytest.approx(spectrum.sndr_db(bits, signal_bin))
    assert list(np.loadtxt(tmp_path / "bits.txt")) == list(bits)

    write_log(tmp_path, {**log, "signal_bin_used": 5})
    assert bitstream.main(["bitstream.py", "modulator", str(tmp_path)]) == 1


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
    ovl = np.where(time > 3e-6, 1.2, 0.0)
    write_waves(tmp_path, "startup.txt", [(time, bs_level), *states, (time, ovl)])
    write_log(tmp_path, {"vin_used": 1.0, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": 140})
    figures = bitstream.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["ovl_events"] == 1


def test_startup_without_ovl_fails(tmp_path):
    time = np.arange(0, 6e-6, 1e-9)
    bs_time, bs_level = square_record(np.ones(140))
    steady = np.full_like(time, 0.6)
    write_waves(tmp_path, "startup.txt", [(time, np.interp(time, bs_time, bs_level))] + [(time, steady)] * 4)
    write_log(tmp_path, {"vin_used": 1.0, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": 140})
    with pytest.raises(bitstream.MeasurementError):
        bitstream.startup(tmp_path)


def test_startup_that_never_settles_fails(tmp_path):
    time = np.arange(0, 6e-6, 1e-9)
    bs_time, bs_level = square_record(np.ones(140))
    drifting = 0.6 + time * 1e5
    waves = [(time, np.interp(time, bs_time, bs_level)), (time, drifting), (time, drifting), (time, drifting), (time, drifting),
             (time, np.zeros_like(time))]
    write_waves(tmp_path, "startup.txt", waves)
    write_log(tmp_path, {"vin_used": 1.0, "vdd_used": 1.2, "first_edge": EDGE, "period": PERIOD, "record_used": 140})
    with pytest.raises(bitstream.MeasurementError):
        bitstream.startup(tmp_path)
