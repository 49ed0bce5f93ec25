#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at the run's corner."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
DECKS = ROOT / "benches" / "params"
sys.path.insert(0, str(ROOT / "tools"))
from oplog import LogError, operating_point_method  # noqa: E402

TS = 41.6667e-9
BAND = (10.0, 250e3)
CORES = 2
TAPS = 4

NAMES = (
    "ts_ns", "a1", "a1a2", "rc1", "rc2", "gain1_db", "gain2_db", "delay1_ns", "delay2_ns", "g",
    *(f"fir{tap}_pos" for tap in range(TAPS)), *(f"fir{tap}_neg" for tap in range(TAPS)),
    *(f"comp{tap}_pos" for tap in range(TAPS)), *(f"comp{tap}_neg" for tap in range(TAPS)),
    "offset_mv", "hysteresis_mv", "tcq_ns", "noise_nv_rthz", "trim1_code", "trim2_code",
)

# ramp windows, the release being at 20 ns
RAMP_WINDOWS = {1: (60e-9, 160e-9), 2: (40e-9, 80e-9)}
RAMP_NODES = {1: ("in1", "x1"), 2: ("in2", "x2")}

# d0 in each cycle of the dac deck; the taps hold d0 from edge 3 on, each tap is alone at +1 in
# cycles 6 to 9 and alone at -1 in cycles 14 to 17, tap 0 once more at +1 in 10 and tap 3 at -1 in 12
PATTERN = (0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1)
FIRST_FULL = 3
DAC_T0 = 5e-9
X2_SWING = 0.2
PLATEAU_MARGIN = 4e-9
# spread of a tap's charge over the states of the other taps, in full-scale charges
TAP_AGREEMENT = 1e-3

# comparator: both ends of the range, then nine halvings
THRESHOLD_RANGE = 4e-3
THRESHOLD_TRIALS = 11
# q expected after each edge of the clock-to-q deck, and the edges that decide 1 mV
DECISIONS = (None, 1, 0, 1, 0, 1)
SMALL_INPUTS = (1, 2, 4, 5)


class MeasurementError(Exception):
    pass


def loop_constants(path=SPICE / "loop.spice"):
    """Nominal scalings and time constants of the loop, from its component values."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError as error:
                raise MeasurementError(f"{Path(path).name}: {match[1]} is not a number") from error
    missing = {"c1", "c2", "rin", "r12"} - values.keys()
    if missing:
        raise MeasurementError(f"{Path(path).name} has no {', '.join(sorted(missing))}")
    rc1 = values["rin"] * values["c1"]
    rc2 = values["r12"] * values["c2"]
    return {"ts_ns": TS * 1e9, "a1": TS / rc1, "a1a2": TS / rc1 * TS / rc2, "rc1": rc1, "rc2": rc2}


# decks

def render(template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    unset = sorted(set(re.findall(r"@[A-Z0-9]+@", text)))
    if unset:
        raise MeasurementError(f"{template} leaves {' '.join(unset)} unset")
    return text


def pattern_sources(pattern, t0=DAC_T0, ts=TS, swing=X2_SWING):
    """x2 sources with the sign of d0(k) at rising edge k, each step 10 ns after the edge before."""
    lines = []
    for node, sign in (("x2p", 1), ("x2n", -1)):
        points = [(0.0, 0.6 + sign * swing * (pattern[0] - 0.5))]
        for cycle in range(1, len(pattern)):
            if pattern[cycle] != pattern[cycle - 1]:
                when = t0 + (cycle - 1) * ts + 10e-9
                points.append((when, points[-1][1]))
                points.append((when + 100e-12, 0.6 + sign * swing * (pattern[cycle] - 0.5)))
        text = " ".join(f"{when:.6g} {level:.6g}" for when, level in points)
        lines.append(f"v{node} {node}_s 0 pwl({text})")
    return "\n".join(lines)


def dac_vectors():
    names = [f"i(vs{stage}{side})" for stage in (1, 2) for side in "pn"]
    for pair in ("in", "x1", "y2"):
        names += [f"i(vmeter_{pair}{side})" for side in "pn"] + [f"v({pair}{side})" for side in "pn"]
    return " ".join(names)


def decks(header, netlist, constants):
    """Deck texts by name, longest run first."""
    common = {"HEADER": header, "NETLIST": netlist, "SPICE": SPICE}
    dac = {"TS": f"{TS:.6g}", "A1": f"{constants['a1']:.6g}", "A1A2": f"{constants['a1a2']:.6g}",
           "PATTERN": pattern_sources(PATTERN), "VECTORS": dac_vectors(),
           "STOP": f"{DAC_T0 + (len(PATTERN) + 0.5) * TS:.6g}"}
    return {
        "threshold_after0": render("threshold.sp", {**common, "PRIOR": -1}),
        "threshold_after1": render("threshold.sp", {**common, "PRIOR": 1}),
        "dac": render("dac.sp", {**common, **dac}),
        "clock_to_q": render("clock_to_q.sp", common),
        "ramps": render("ramps.sp", common),
        "loop1": render("loop1.sp", common),
        "loop2": render("loop2.sp", common),
        "noise": render("noise.sp", common),
    }


# simulation

FAILURES = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"measure.*\bfail")


def check_log(log, name):
    found = FAILURES.search(log)
    if found:
        raise MeasurementError(f"{name}: ngspice reports '{found[0].strip()}'")
    try:
        method = operating_point_method(log)
    except LogError as error:
        raise MeasurementError(f"{name}: {error}") from error
    if method:
        raise MeasurementError(f"{name}: operating point by method {method}, not by plain Newton")


def simulate(folder, name, text):
    """Log, wall seconds and CPU seconds of one deck."""
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    deck.write_text(text)
    start = time.monotonic()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {process.returncode}, see {log_path}")
    check_log(log, name)
    return log, wall, usage.ru_utime + usage.ru_stime


def read_table(path):
    """Columns of a wrdata file with one scale and vector names; a name twice in a row is complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path.name} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path.name}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path.name}:{number} does not parse") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path.name}: {names[0]} runs backwards")
    table = {}
    index = 0
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            table[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[names[index]] = data[:, index]
            index += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no vector {name}")
    return table[name]


def echoed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name} = {found[0]} does not parse") from error


# arithmetic

def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], linear between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossing(x, y, level, index):
    """x where y crosses level between samples index and index + 1."""
    return x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


def ramp_rc(time, drive, output, window, nominal):
    """RC of an inverting integrator over nominal, from the slope of its output ramp.

    drive is the differential voltage at the input pins, so the bench's 50 ohm is left out. The window
    opens many OTA time constants after the release, so the slope holds the static part of the finite
    bandwidth (the factor 1 + 1/(2 pi f_u R C), R being every resistance at the summing node together)
    and rc1 and rc2 carry it. delay1_ns and delay2_ns must then only shift the response in time and
    must not lower the slope again.
    """
    start, stop = window
    level = mean(time, drive, start, stop)
    fall = float(np.interp(start, time, output) - np.interp(stop, time, output))
    if level == 0 or fall == 0:
        raise MeasurementError("the integrator does not integrate")
    if fall * level < 0:
        raise MeasurementError("the integrator does not invert its input")
    return level * (stop - start) / fall / nominal


def loop_figures(frequency, loop, ota):
    """OTA gain at 10 Hz in dB, and the delay 1/(2 pi f_u) in ns at the loop's last unity-gain crossing."""
    if not frequency[0] <= 10.0 <= frequency[-1]:
        raise MeasurementError("the ac run does not reach 10 Hz")
    log_f = np.log10(frequency)
    gain_db = float(np.interp(1.0, log_f, 20 * np.log10(np.abs(ota))))
    loop_db = 20 * np.log10(np.abs(loop))
    falls = np.flatnonzero((loop_db[:-1] >= 0) & (loop_db[1:] < 0))
    if loop_db[0] <= 0 or falls.size == 0:
        raise MeasurementError("the loop gain does not fall through 0 dB")
    f_u = 10 ** crossing(log_f, loop_db, 0.0, falls[-1])
    return gain_db, 1e9 / (2 * math.pi * f_u)


def conductance(table, pair):
    """(i_p - i_n) / (v_p - v_n) of a resistor pair driven from DC sources."""
    current = column(table, f"i(vmeter_{pair}p)") - column(table, f"i(vmeter_{pair}n)")
    voltage = column(table, f"v({pair}p)") - column(table, f"v({pair}n)")
    if np.any(voltage == 0):
        raise MeasurementError(f"no voltage across the {pair} pair")
    ratio = current / voltage
    if ratio.mean() <= 0 or np.ptp(ratio) > 1e-4 * ratio.mean():
        raise MeasurementError(f"the {pair} pair does not carry a steady current")
    return float(ratio.mean())


def pattern_cycles(pattern, first=FIRST_FULL, taps=TAPS):
    """The cycles in which each tap is alone at each sign, the last cycle before them with every tap
    at -1, and the first after with every tap at +1."""
    alone = {(tap, sign): [] for tap in range(taps) for sign in (1, -1)}
    full = {1: [], -1: []}
    for cycle in range(first, len(pattern)):
        states = [1 if pattern[cycle - tap] else -1 for tap in range(taps)]
        for tap, sign in enumerate(states):
            if states.count(sign) == 1:
                alone[(tap, sign)].append(cycle)
        if len(set(states)) == 1:
            full[states[0]].append(cycle)
    if not all(alone.values()):
        raise MeasurementError("the d0 pattern leaves a tap alone at one sign untried")
    start = min(min(cycles) for cycles in alone.values())
    low = [cycle for cycle in full[-1] if cycle < start]
    high = [cycle for cycle in full[1] if cycle > start]
    if not low or not high:
        raise MeasurementError("the d0 pattern has no cycle with every tap at one sign")
    return alone, low[-1], high[0]


def tap_weights(charges, alone, low, high, unit):
    """Weights by polarity from the signed charge of each cycle, which is negative for d = +1.

    Each cycle with a tap alone at +1 among taps at -1, or alone at -1 among taps at +1, gives the sum
    of the tap's two magnitudes, and all of them must agree. The summing nodes show the difference
    between the polarities only as a sum over the taps, so each tap is given the same relative
    difference.
    """
    total_neg = charges[low]
    total_pos = -charges[high]
    if total_neg <= 0 or total_pos <= 0:
        raise MeasurementError("the taps feed back with the wrong sign")
    weights = {}
    for tap in range(TAPS):
        sums = [charges[low] - charges[cycle] for cycle in alone[(tap, 1)]]
        sums += [charges[cycle] - charges[high] for cycle in alone[(tap, -1)]]
        if min(sums) <= 0:
            raise MeasurementError(f"tap {tap} feeds back with the wrong sign")
        both = float(np.mean(sums))
        if max(sums) - min(sums) > TAP_AGREEMENT * unit:
            raise MeasurementError(f"tap {tap} moves by {(max(sums) - min(sums)) / unit:.2g} of full scale "
                                   f"with the other taps")
        weights[(tap, 1)] = both * total_pos / (total_pos + total_neg) / unit
        weights[(tap, -1)] = both * total_neg / (total_pos + total_neg) / unit
    return weights


def dac_figures(table, constants, pattern=PATTERN, t0=DAC_T0, ts=TS):
    """Tap weights by polarity, g, and the effective RTZ pulse width in ns.

    The FIR charge is that into s1p less that into s1n, less what the input brings through rin, and the
    compensation charge that into s2n less that into s2p. Both must then be negative for d = +1, so
    that every tap moves x2 against the decision.
    """
    time = column(table, "time")
    fir = column(table, "i(vs1p)") - column(table, "i(vs1n)")
    fir = fir - (column(table, "i(vmeter_inp)") - column(table, "i(vmeter_inn)"))
    comp = column(table, "i(vs2n)") - column(table, "i(vs2p)")

    def window(cycle):
        return t0 + (cycle + 0.25) * ts, t0 + (cycle + 1.25) * ts

    g_in = conductance(table, "in")
    figures = {"g": constants["a1a2"] * conductance(table, "y2") / g_in}
    alone, low, high = pattern_cycles(pattern)
    units = {"fir": g_in * ts, "comp": conductance(table, "x1") * constants["a1"] * ts}
    charges = {}
    for name, current in (("fir", fir), ("comp", comp)):
        charges[name] = {cycle: integral(time, current, *window(cycle)) for cycle in range(len(pattern))}
        for (tap, sign), weight in tap_weights(charges[name], alone, low, high, units[name]).items():
            figures[f"{name}{tap}_{'pos' if sign > 0 else 'neg'}"] = weight

    # charge swing over plateau swing between every tap at -1 and every tap at +1
    plateaus = [mean(time, fir, t0 + (cycle + 0.5) * ts + PLATEAU_MARGIN, t0 + (cycle + 1) * ts - PLATEAU_MARGIN)
                for cycle in (low, high)]
    if plateaus[0] <= plateaus[1]:
        raise MeasurementError("the plateau currents do not follow the taps")
    figures["pulse_ns"] = 1e9 * (charges["fir"][low] - charges["fir"][high]) / (plateaus[0] - plateaus[1])
    return figures


def trials(log):
    """(prior, level, decision) of every printed comparator trial, the decision read from q over vdd."""
    found = []
    for line in re.findall(r"(?m)^trial = (.*)$", log):
        try:
            prior, level, fraction = (float(field) for field in line.split())
        except ValueError as error:
            raise MeasurementError(f"trial '{line}' does not parse") from error
        if fraction > 0.8:
            decision = 1
        elif fraction < 0.2:
            decision = 0
        else:
            raise MeasurementError(f"q stays at {fraction:.2f} of vdd after a trial at {level:.4g} V")
        found.append((int(prior), level, decision))
    return found


def threshold(found, prior, count=THRESHOLD_TRIALS, span=THRESHOLD_RANGE):
    """Input in volts at which the decision turns from 0 to 1 after a decision of sign prior."""
    levels = [(level, decision) for sign, level, decision in found if sign == prior]
    if len(levels) != count:
        raise MeasurementError(f"{len(levels)} comparator trials after {prior:+d}, not {count}")
    ends = [(math.isclose(level, end * span), decision) for (level, decision), end in zip(levels, (-1, 1))]
    if ends != [(True, 0), (True, 1)]:
        raise MeasurementError(f"the threshold after {prior:+d} lies beyond {span * 1e3:g} mV")
    below = max(level for level, decision in levels if decision == 0)
    above = min(level for level, decision in levels if decision == 1)
    if not below < above <= below + 1.001 * 2 * span / 2 ** (count - 2):
        raise MeasurementError(f"the trials after {prior:+d} do not close on one threshold")
    return (below + above) / 2


def comparator_figures(found):
    """Offset and hysteresis at x2 in mV. Hysteresis is the threshold after a 0 less the threshold
    after a 1, so it is positive where the comparator holds its last decision and negative where it
    favours a change."""
    after0 = threshold(found, -1)
    after1 = threshold(found, 1)
    return {"offset_mv": 1e3 * (after0 + after1) / 2, "hysteresis_mv": 1e3 * (after0 - after1)}


def clock_to_q(time, clock, q, supply, ts=TS, decisions=DECISIONS, small=SMALL_INPUTS):
    """Longest clock-to-q in ns of the edges in small, every decision checked against its expected q."""
    half = float(np.mean(supply)) / 2
    rises = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    edges = [crossing(time, clock, half, index) for index in rises]
    if len(edges) < len(decisions):
        raise MeasurementError(f"{len(edges)} clock edges, not {len(decisions)}")
    delays = []
    for edge, (when, expected) in enumerate(zip(edges, decisions)):
        if expected is None:
            continue
        after = (time[:-1] >= when) & (time[1:] <= when + ts / 2)
        moving = (q[:-1] < half) & (q[1:] >= half) if expected else (q[:-1] >= half) & (q[1:] < half)
        found = np.flatnonzero(after & moving)
        if found.size != 1:
            raise MeasurementError(f"q does not turn to {expected} once after edge {edge}")
        if edge in small:
            delays.append(crossing(time, q, half, found[0]) - when)
    return 1e9 * max(delays)


def noise_density(frequency, density, band=BAND):
    """rms over the band divided by the root of its upper edge, in nV/rtHz."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high:
        raise MeasurementError("the noise run does not cover the band")
    return 1e9 * math.sqrt(integral(frequency, density ** 2, max(low, frequency[0]), high) / high)


# corner

def measure(folder, header, netlist, extra=None):
    """Every parameter of the model at the corner of header and netlist. extra, if given, receives the
    effective pulse width and each deck's wall and CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    constants = loop_constants()
    texts = decks(Path(header).resolve(), Path(netlist).resolve(), constants)

    with ThreadPoolExecutor(CORES) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
        try:
            runs = {name: future.result() for name, future in futures.items()}
        except MeasurementError:
            for future in futures.values():
                future.cancel()
            raise
    logs = {name: run[0] for name, run in runs.items()}
    values = {name: constants[name] for name in ("ts_ns", "a1", "a1a2")}

    # integrators
    ramps = read_table(folder / "ramps.txt")
    for stage, (source, output) in RAMP_NODES.items():
        drive = column(ramps, f"v({source}p)") - column(ramps, f"v({source}n)")
        swing = column(ramps, f"v({output}p)") - column(ramps, f"v({output}n)")
        values[f"rc{stage}"] = ramp_rc(column(ramps, "time"), drive, swing, RAMP_WINDOWS[stage],
                                       constants[f"rc{stage}"])
        code = echoed(logs["ramps"], f"trim{stage}_code")
        if not (code.is_integer() and 0 <= code < 8):
            raise MeasurementError(f"trim{stage}_code of {code:g} is no 3-bit code")
        values[f"trim{stage}_code"] = int(code)
        loop = read_table(folder / f"loop{stage}.txt")
        values[f"gain{stage}_db"], values[f"delay{stage}_ns"] = loop_figures(
            column(loop, "frequency"), column(loop, "loop"), column(loop, "ota"))

    # dacs and resistor ratios
    dac = dac_figures(read_table(folder / "dac.txt"), constants)
    pulse_ns = dac.pop("pulse_ns")
    values.update(dac)

    # comparator
    values.update(comparator_figures(trials(logs["threshold_after0"]) + trials(logs["threshold_after1"])))
    record = read_table(folder / "clock_to_q.txt")
    values["tcq_ns"] = clock_to_q(column(record, "time"), column(record, "v(clk)"), column(record, "v(q)"),
                                  column(record, "v(vddc)"))

    # noise
    noise = read_table(folder / "noise.txt")
    values["noise_nv_rthz"] = noise_density(column(noise, "frequency"), column(noise, "inoise_spectrum"))

    if set(values) != set(NAMES):
        raise MeasurementError(f"parameters differ from the list: {sorted(set(values) ^ set(NAMES))}")
    if extra is not None:
        extra["pulse_ns"] = pulse_ns
        extra["seconds"] = {name: run[1:] for name, run in runs.items()}
    return {name: values[name] for name in NAMES}


def main():
    try:
        folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"block_params: {error} is not set, as it is in a signoff command bench", file=sys.stderr)
        return 1
    extra = {}
    try:
        values = measure(folder, header, netlist, extra)
    except (MeasurementError, OSError) as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"pulse_ns = {extra['pulse_ns']:.6g}")
    for name, (wall, cpu) in extra["seconds"].items():
        print(f"block_params: {name} took {wall:.1f} s, {cpu:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
