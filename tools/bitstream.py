"""Bitstream measurements of the whole-modulator benches."""

import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """wrdata writes a time column before each vector; returns {name: (time, value)}."""
    text = Path(path).read_text()
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path}: every row must hold {width} numbers")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def read_parameters(log_path, names):
    """Values that the deck printed as name = number, the last of each."""
    text = Path(log_path).read_text(errors="replace")
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not matches:
            raise MeasurementError(f"{log_path} does not give {name}")
        found[name] = float(matches[-1])
    return found


def sample_bits(time, value, first_edge, period, count, threshold):
    """One bit a clock cycle, +1 or -1, taken half a period after each rising edge."""
    instants = first_edge + period * (np.arange(count) + 0.5)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis is not increasing")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the record is shorter than the cycles asked for")
    level = np.interp(instants, time, value)
    return np.where(level > threshold, 1, -1)


def dc_error(bits, vin_fs):
    """Bitstream mean against the dc input, both in units of full scale; (error %, signed %)."""
    if bits.size == 0:
        raise MeasurementError("no bits")
    signed = (float(np.mean(bits)) - vin_fs) * 100
    return abs(signed), signed


def tap_errors(taps):
    """Cycles where tap i+1 is not the previous cycle's tap i."""
    errors = 0
    for earlier, later in zip(taps[:-1], taps[1:]):
        errors += int(np.count_nonzero(later[1:] != earlier[:-1]))
    return errors


def sndr_db(bits, signal_bin, band_bins, spread=3):
    """SNDR of a coherent sine with a Blackman window, from bin 1 to the band edge."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < 64 or not 0 < signal_bin < band_bins < bits.size // 2:
        raise MeasurementError("the record, the signal bin and the band do not fit together")
    window = np.blackman(bits.size)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    signal_range = range(max(1, signal_bin - spread), signal_bin + spread + 1)
    signal = sum(power[k] for k in signal_range)
    noise = sum(power[k] for k in range(spread, band_bins + 1) if k not in signal_range)
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def dctransfer(folder):
    names = ["bs", "x1p", "x1n", "x2p", "x2n", "d0", "d1", "d2", "d3"]
    waves = read_columns(Path(folder) / "dctransfer.txt", names)
    given = read_parameters(Path(folder) / "run.log", ["vin_used", "vdd_used", "first_edge", "period"])
    threshold = given["vdd_used"] / 2
    settle = 32
    start = given["first_edge"] + settle * given["period"]
    bits = sample_bits(*waves["bs"], start, given["period"], 256, threshold)
    error, signed = dc_error(bits, given["vin_used"])
    taps = [sample_bits(*waves[name], given["first_edge"], given["period"], settle + 256, threshold) for name in names[5:]]
    time = waves["x1p"][0]
    after = time >= given["first_edge"]
    x1 = np.abs(waves["x1p"][1] - waves["x1n"][1])[after]
    x2 = np.abs(waves["x2p"][1] - waves["x2n"][1])[after]
    return {"error_pct": error, "offset_pct": signed, "x1_peak_v": float(x1.max()), "x2_peak_v": float(x2.max()),
            "tap_errors": tap_errors(taps)}


def modulator(folder):
    waves = read_columns(Path(folder) / "modulator.txt", ["bs"])
    given = read_parameters(Path(folder) / "run.log", ["vdd_used", "first_edge", "period", "record_used", "signal_bin_used"])
    count = int(given["record_used"])
    bits = sample_bits(*waves["bs"], given["first_edge"], given["period"], count, given["vdd_used"] / 2)
    band = count // 96
    figures = {"sndr_db": sndr_db(bits, int(given["signal_bin_used"]), band)}
    np.savetxt(Path(folder) / "bits.txt", bits, fmt="%d")
    return figures


def last_outside(time, value, target, tolerance):
    """The last time at which value lies further than tolerance from target; the record's start if never."""
    outside = np.nonzero(np.abs(value - target) > tolerance)[0]
    if outside.size and outside[-1] == value.size - 1:
        raise MeasurementError("still unsettled at the end of the record")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def startup(folder, common_mode_tolerance=0.02, tracking_tolerance=0.05, window=64):
    names = ["bs", "x1p", "x1n", "x2p", "x2n"]
    waves = read_columns(Path(folder) / "startup.txt", names)
    given = read_parameters(Path(folder) / "run.log", ["vin_used", "vdd_used", "first_edge", "period", "record_used"])
    settled = []
    for positive, negative in (("x1p", "x1n"), ("x2p", "x2n")):
        time = waves[positive][0]
        common = (waves[positive][1] + np.interp(time, *waves[negative])) / 2
        final = float(np.mean(common[time > time[-1] - 10 * given["period"]]))
        settled.append(last_outside(time, common, final, common_mode_tolerance))
    count = int(given["record_used"]) - 1
    bits = sample_bits(*waves["bs"], given["first_edge"], given["period"], count, given["vdd_used"] / 2)
    if count < 2 * window:
        raise MeasurementError("the record is too short for the tracking window")
    means = np.convolve(bits, np.ones(window) / window, mode="valid")
    starts = given["first_edge"] + given["period"] * np.arange(means.size)
    settled.append(last_outside(starts, means, given["vin_used"], tracking_tolerance))
    return {"settle_us": max(settled) * 1e6}


def main(argv):
    if len(argv) != 3 or argv[1] not in ("dctransfer", "modulator", "startup"):
        print("usage: bitstream.py dctransfer|modulator|startup FOLDER", file=sys.stderr)
        return 2
    try:
        figures = {"dctransfer": dctransfer, "modulator": modulator, "startup": startup}[argv[1]](argv[2])
    except (MeasurementError, OSError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
