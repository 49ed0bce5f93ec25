"""Bitstream measurements of the whole-modulator benches."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import MeasurementError, sndr_db  # noqa: E402

LOOP_VALUES = Path(__file__).resolve().parents[1] / "spice" / "loop.spice"
FULL_SCALE = 1.0
FIR = np.full(4, 0.25)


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


def sample(time, value, first_edge, period, count, phase=0.5):
    """The value at a fraction phase of each of count clock periods after first_edge."""
    instants = first_edge + period * (np.arange(count) + phase)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis is not increasing")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the record is shorter than the cycles asked for")
    return np.interp(instants, time, value)


def sample_bits(time, value, first_edge, period, count, threshold, phase=0.5):
    """One bit a clock cycle, +1 or -1, by default half a period after each rising edge."""
    return np.where(sample(time, value, first_edge, period, count, phase) > threshold, 1, -1)


def dc_error(bits, vin_fs):
    """Bitstream mean against the dc input, both in units of full scale; (error %, signed %)."""
    if bits.size == 0:
        raise MeasurementError("no bits")
    signed = (float(np.mean(bits)) - vin_fs) * 100
    return abs(signed), signed


def integrator_time_constant(path=LOOP_VALUES):
    """rin C1 of the first integrator from the loop values, in seconds."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    try:
        product = float(values["rin"]) * float(values["c1"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} does not give rin and c1") from None
    if not math.isfinite(product) or product <= 0:
        raise MeasurementError(f"{path} gives rin c1 = {product}")
    return product


def corrected_mean(bits, x1_start, x1_end, period, time_constant, fir=FIR):
    """Feedback mean over the window, corrected by the charge left on C1, in units of full scale.

    bits holds the len(fir) - 1 decisions before the window, then one a cycle of the window;
    x1 = x1p - x1n is taken a quarter period after the rising edges that open and close the window,
    while every DAC is idle. The integrator inverts, so x1 falls by (vin - feedback) N Ts / (rin C1).
    """
    taps = len(fir)
    cycles = bits.size - (taps - 1)
    if cycles < 1:
        raise MeasurementError("no cycles in the window")
    feedback = np.convolve(bits, fir, mode="valid")
    state = time_constant / (cycles * period) * (x1_end - x1_start) / FULL_SCALE
    return float(np.mean(feedback)) - state


def tap_errors(taps):
    """Cycles where tap i+1 is not the previous cycle's tap i."""
    errors = 0
    for earlier, later in zip(taps[:-1], taps[1:]):
        errors += int(np.count_nonzero(later[1:] != earlier[:-1]))
    return errors


def rises(time, value, threshold):
    """Rising crossings of threshold, a record that starts above it counting as one."""
    above = value > threshold
    return int(above[0]) + int(np.count_nonzero(above[1:] & ~above[:-1]))


def check_release(time, reset, first_edge, period, threshold):
    """The analog reset must fall once, in the low phase before the first counted edge, and stay low.

    Released in the high phase, the comparator would decide at once from the reset state.
    """
    above = reset > threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or falls.size != 1 or rises(time, reset, threshold) != 1:
        raise MeasurementError("the analog reset is not released exactly once")
    release = time[falls[0] + 1]
    if not first_edge - period / 2 < release < first_edge:
        raise MeasurementError(f"the analog reset falls at {release:.4g} s, not in the low phase before "
                               f"the first counted edge at {first_edge:.4g} s")
    return release


def dctransfer(folder):
    names = ["bs", "x1p", "x1n", "x2p", "x2n", "d0", "d1", "d2", "d3", "ovl", "rst"]
    waves = read_columns(Path(folder) / "dctransfer.txt", names)
    given = read_parameters(Path(folder) / "run.log", ["vin_used", "vdd_used", "first_edge", "period"])
    threshold = given["vdd_used"] / 2
    check_release(*waves["rst"], given["first_edge"], given["period"], threshold)
    settle = 32
    start = given["first_edge"] + settle * given["period"]
    window = 256
    bits = sample_bits(*waves["bs"], start, given["period"], window, threshold)
    error, signed = dc_error(bits, given["vin_used"])

    # the window's feedback holds the fir's tail of the three decisions before it
    history = sample_bits(*waves["bs"], start - (FIR.size - 1) * given["period"], given["period"],
                          window + FIR.size - 1, threshold)
    x1_edges = [sample(time, value, start + given["period"] / 4, given["period"] * window, 2, phase=0)
                for time, value in (waves["x1p"], waves["x1n"])]
    x1_start, x1_end = x1_edges[0] - x1_edges[1]
    corrected = corrected_mean(history, x1_start, x1_end, given["period"], integrator_time_constant())

    # taps before the dac pulse and inside it
    errors = 0
    for phase in (0.25, 0.75):
        taps = [sample_bits(*waves[name], given["first_edge"], given["period"], settle + window, threshold, phase)
                for name in ("d0", "d1", "d2", "d3")]
        errors += tap_errors(taps)

    time = waves["x1p"][0]
    after = time >= given["first_edge"]
    x1 = np.abs(waves["x1p"][1] - waves["x1n"][1])[after]
    x2 = np.abs(waves["x2p"][1] - waves["x2n"][1])[after]
    return {"error_pct": error, "offset_pct": signed, "offset_corrected_pct": (corrected - given["vin_used"]) * 100,
            "x1_peak_v": float(x1.max()), "x2_peak_v": float(x2.max()), "tap_errors": errors,
            "ovl_events": rises(*waves["ovl"], threshold)}


def modulator(folder):
    waves = read_columns(Path(folder) / "modulator.txt", ["bs"])
    given = read_parameters(Path(folder) / "run.log", ["vdd_used", "first_edge", "period", "record_used", "signal_bin_used"])
    count = int(given["record_used"])
    bits = sample_bits(*waves["bs"], given["first_edge"], given["period"], count, given["vdd_used"] / 2)
    figures = {"sndr_db": sndr_db(bits, int(given["signal_bin_used"]))}
    np.savetxt(Path(folder) / "bits.txt", bits, fmt="%d")
    return figures


def last_outside(time, value, target, tolerance):
    """The last time at which value lies further than tolerance from target; the record's start if never."""
    outside = np.nonzero(np.abs(value - target) > tolerance)[0]
    if outside.size and outside[-1] == value.size - 1:
        raise MeasurementError("still unsettled at the end of the record")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def startup(folder, common_mode_tolerance=0.02, tracking_tolerance=0.05, window=64):
    names = ["bs", "x1p", "x1n", "x2p", "x2n", "ovl"]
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
    return {"settle_us": max(settled) * 1e6, "ovl_events": rises(*waves["ovl"], given["vdd_used"] / 2)}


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
