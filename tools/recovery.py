"""Overload and recovery of the modulator with its control logic in the loop, from the recovery bench's waves."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bitstream import read_columns, read_parameters, sample_bits  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

NAMES = ["bs", "int_rst", "ovl", "x1p", "x1n", "x2p", "x2n"]
SETTLE = 32
WINDOW = 256
# the specification's limit on the dc transfer, 256 cycles within 2% FS
RECOVERY_LIMIT_PCT = 2.0
COMMON_MODE_BAND_MV = 1.0
# the comparator kicks both common modes by millivolts at every clock edge; this point of the high
# phase is quiet
QUIET_PHASE = 0.45
COST = {
    "analysis_s": r"Total analysis time \(seconds\)",
    "iterations": r"Transient iterations",
    "timepoints": r"Transient timepoints",
    "rejected": r"Rejected timepoints",
}


def crossings(time, value, threshold):
    """Times at which value rises and falls through threshold, interpolated between samples."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[above[index + 1]], times[~above[index + 1]]


def common_mode(waves, positive, negative, instant):
    return (np.interp(instant, *waves[positive]) + np.interp(instant, *waves[negative])) / 2


def excursion(common, band=COMMON_MODE_BAND_MV * 1e-3):
    """Peak distance of one sample a cycle from the last, and the cycles until the common mode stays
    inside the band around the last sample."""
    if common.size < 2:
        raise MeasurementError("the overload reset holds fewer than two cycles")
    distance = np.abs(common - common[-1])
    outside = np.nonzero(distance > band)[0]
    return float(distance.max()), int(outside[-1] + 1) if outside.size else 0


def cycle_of(instant, first_edge, period):
    """The clock cycle in which instant falls, counted from the first rising edge after rst_n rises."""
    return int(np.floor((instant - first_edge) / period))


def reset_sequence(time, int_rst, ovl, threshold, period):
    """Release from rst_n, ovl, the overload reset and its release, and the overload resets after it."""
    if int_rst[0] <= threshold:
        raise MeasurementError("int_rst is not asserted at the start of the record")
    if ovl[0] > threshold:
        raise MeasurementError("ovl is asserted at the start of the record")
    reset_rises, reset_falls = crossings(time, int_rst, threshold)
    ovl_rises, ovl_falls = crossings(time, ovl, threshold)
    if reset_falls.size == 0:
        raise MeasurementError("int_rst is never released")
    if ovl_rises.size == 0:
        raise MeasurementError("ovl never asserts")
    if ovl_rises.size > 1 or ovl_falls.size:
        raise MeasurementError("ovl falls again although it is sticky")

    release, overload = reset_falls[0], ovl_rises[0]
    if overload < release:
        raise MeasurementError("ovl asserts before int_rst is first released")

    # int_rst rises on the clock edge that sets ovl
    held = reset_rises[reset_rises > release]
    if held.size == 0 or abs(held[0] - overload) > period / 4:
        raise MeasurementError("int_rst does not rise with ovl")
    ends = reset_falls[reset_falls > held[0]]
    if ends.size == 0:
        raise MeasurementError("int_rst is never released after the overload")
    return {"release": release, "overload": overload, "held": held[0], "recovery": ends[0],
            "overloads_after": int(np.count_nonzero(held > ends[0]))}


def measure(folder):
    waves = read_columns(Path(folder) / "recovery.txt", NAMES)
    given = read_parameters(Path(folder) / "run.log", ["vin_used", "vdd_used", "first_edge", "period"])
    threshold, period, first_edge = given["vdd_used"] / 2, given["period"], given["first_edge"]

    time, int_rst = waves["int_rst"]
    events = reset_sequence(time, int_rst, np.interp(time, *waves["ovl"]), threshold, period)

    # common modes at the release after the overload against the settled reset state before the first
    # release, which follows a rising edge alike; the reset state moves with the input through the reset
    # switches, so the excursion and its settling are taken once a cycle against the end of the reset
    release_cycle = cycle_of(events["release"], first_edge, period)
    held_cycle = cycle_of(events["held"], first_edge, period)
    recovery_cycle = cycle_of(events["recovery"], first_edge, period)
    quiet = first_edge + (np.arange(held_cycle, recovery_cycle) + QUIET_PHASE) * period
    drift = {}
    for stage, (positive, negative) in (("cm1", ("x1p", "x1n")), ("cm2", ("x2p", "x2n"))):
        settled = common_mode(waves, positive, negative, events["release"])
        drift[f"{stage}_release_mv"] = (common_mode(waves, positive, negative, events["recovery"]) - settled) * 1e3
        peak, settle = excursion(common_mode(waves, positive, negative, quiet))
        drift[f"{stage}_excursion_mv"] = peak * 1e3
        drift[f"{stage}_settle_cycles"] = settle

    start = first_edge + (recovery_cycle + 1 + SETTLE) * period
    bits = sample_bits(*waves["bs"], start, period, WINDOW, threshold)
    error = (float(np.mean(bits)) - given["vin_used"]) * 100
    recovered = events["overloads_after"] == 0 and abs(error) <= RECOVERY_LIMIT_PCT

    return {
        "release_cycle": release_cycle,
        "ovl_cycle": cycle_of(events["overload"], first_edge, period),
        "overload_reset_cycles": (events["recovery"] - events["held"]) / period,
        **drift,
        "overloads_after": events["overloads_after"],
        "mean_error_pct": error,
        "recovered": int(recovered),
        "record_cycles": time[-1] / period,
    }


def cost(text, cycles):
    """Analysis time, Newton iterations and time points a clock cycle, from the log's rusage lines."""
    if not cycles > 0:
        raise MeasurementError("no cycles to share the cost over")
    figures = {}
    for name, label in COST.items():
        found = re.findall(rf"(?m)^{label} = ([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"the log gives '{label}' {len(found)} times")
        figures[f"{name}_per_cycle"] = float(found[0]) / cycles
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: recovery.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        figures = measure(folder)
        figures.update(cost((folder / "run.log").read_text(errors="replace"), figures["record_cycles"]))
    except (MeasurementError, OSError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
