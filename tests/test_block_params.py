import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import block_params as bp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TS = bp.TS


def write(path, text):
    path.write_text(text)
    return path


# loop constants

def test_constants_follow_the_component_values():
    constants = bp.loop_constants(CASES / "block_params_loop.spice")
    assert constants["rc1"] == pytest.approx(400e-9)
    assert constants["rc2"] == pytest.approx(100e-9)
    assert constants["a1"] == pytest.approx(TS / 400e-9)
    assert constants["a1a2"] == pytest.approx(TS / 400e-9 * TS / 100e-9)
    assert constants["ts_ns"] == pytest.approx(41.6667)


def test_constants_of_the_design_match_its_scalings():
    constants = bp.loop_constants()
    assert constants["a1"] == pytest.approx(0.1096, abs=1e-4)
    assert constants["a1a2"] == pytest.approx(0.06, abs=1e-4)


def test_a_missing_component_fails(tmp_path):
    text = (CASES / "block_params_loop.spice").read_text().replace(".param r12", "* .param r12")
    with pytest.raises(bp.MeasurementError):
        bp.loop_constants(write(tmp_path / "loop.spice", text))


def test_a_garbled_component_fails(tmp_path):
    text = (CASES / "block_params_loop.spice").read_text().replace("1e-11", "1e-11x")
    with pytest.raises(bp.MeasurementError):
        bp.loop_constants(write(tmp_path / "loop.spice", text))


# decks

def test_every_deck_renders_with_the_given_files():
    texts = bp.decks(Path("/runs/header.spice"), Path("/runs/cells.spice"), bp.loop_constants())
    assert set(texts) == {"threshold_after0", "threshold_after1", "dac", "clock_to_q", "ramps", "loop1", "loop2",
                          "noise"}
    for name, text in texts.items():
        assert '.include "/runs/header.spice"' in text, name
        assert '.include "/runs/cells.spice"' in text, name
        assert "@" not in text, name
    assert "prior=-1\n" in texts["threshold_after0"]
    assert "prior=1\n" in texts["threshold_after1"]


def test_a_field_left_unset_fails():
    with pytest.raises(bp.MeasurementError):
        bp.render("dac.sp", {"HEADER": "h", "NETLIST": "n", "SPICE": "s"})


def test_the_x2_pattern_sets_the_sign_of_each_decision():
    pattern = (0, 1, 1, 0)
    lines = bp.pattern_sources(pattern, t0=5e-9, ts=40e-9, swing=0.2).splitlines()
    assert lines[0] == "vx2p x2p_s 0 pwl(0 0.5 1.5e-08 0.5 1.51e-08 0.7 9.5e-08 0.7 9.51e-08 0.5)"
    assert lines[1] == "vx2n x2n_s 0 pwl(0 0.7 1.5e-08 0.7 1.51e-08 0.5 9.5e-08 0.5 9.51e-08 0.7)"


# ngspice output

def test_a_table_reads_real_and_complex_columns():
    table = bp.read_table(CASES / "block_params_ac.txt")
    assert list(table) == ["frequency", "loop", "ota"]
    assert table["frequency"] == pytest.approx([10, 100, 1000])
    assert table["loop"][0] == pytest.approx(300 - 400j)
    assert table["ota"][1] == pytest.approx(-100j)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(bp.MeasurementError):
        bp.read_table(tmp_path / "dac.txt")


@pytest.mark.parametrize("line", [
    " 1.0e+04  1.0e+00  failed  1.0e+00  0.0e+00 ",
    " 1.0e+04  1.0e+00  1.0e+00  1.0e+00 ",
    " 1.0e+04  nan  1.0e+00  1.0e+00  0.0e+00 ",
    " 1.0e+02  1.0e+00  1.0e+00  1.0e+00  0.0e+00 ",
])
def test_a_garbled_table_fails(tmp_path, line):
    text = (CASES / "block_params_ac.txt").read_text() + line + "\n"
    with pytest.raises(bp.MeasurementError):
        bp.read_table(write(tmp_path / "loop1.txt", text))


def test_a_table_cut_after_its_names_fails(tmp_path):
    text = (CASES / "block_params_ac.txt").read_text().splitlines()[0] + "\n"
    with pytest.raises(bp.MeasurementError):
        bp.read_table(write(tmp_path / "loop1.txt", text))


def test_a_vector_missing_from_a_table_fails():
    with pytest.raises(bp.MeasurementError):
        bp.column(bp.read_table(CASES / "block_params_ac.txt"), "v(x1p)")


@pytest.mark.parametrize("log", ["trim1_code = 4\n", "trim1_code = 4\ntrim1_code = 4\n", "trim1_code = four\n",
                                 "trim2_code = 4\n"])
def test_an_echo_must_appear_once_as_a_number(log):
    if log == "trim1_code = 4\n":
        assert bp.echoed(log, "trim1_code") == 4
    else:
        with pytest.raises(bp.MeasurementError):
            bp.echoed(log, "trim1_code")


CLEAN_LOG = "Circuit: deck\n\nNo. of Data Rows : 401\nNote: Simulation executed from .control section\n"


@pytest.mark.parametrize("trouble", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node \"vrefp\"\n",
    "Error: no such vector loop\n",
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    "Note: Starting source stepping\nNote: Source stepping completed\n",
])
def test_a_troubled_log_fails(trouble):
    bp.check_log(CLEAN_LOG, "loop1")
    with pytest.raises(bp.MeasurementError):
        bp.check_log(CLEAN_LOG + trouble, "loop1")


def test_a_log_without_an_operating_point_fails():
    with pytest.raises(bp.MeasurementError):
        bp.check_log("Circuit: deck\n", "loop1")


def fake_ngspice(folder, script):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_a_simulator_that_fails_stops_the_measurement(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'No. of Data Rows : 1'\nexit 1\n"))
    with pytest.raises(bp.MeasurementError):
        bp.simulate(tmp_path, "ramps", "deck\n.end\n")


def test_a_stale_output_is_removed_before_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'No. of Data Rows : 1'\n"))
    write(tmp_path / "noise.txt", (CASES / "block_params_ac.txt").read_text())
    log, wall, cpu = bp.simulate(tmp_path, "noise", "deck\n.end\n")
    assert "Data Rows" in log and wall >= 0 and cpu >= 0
    with pytest.raises(bp.MeasurementError):
        bp.read_table(tmp_path / "noise.txt")


def test_measure_fails_when_the_simulator_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'No. of Data Rows : 1'\n"))
    with pytest.raises(bp.MeasurementError):
        bp.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_the_command_fails_outside_a_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bp.main() == 1


# integrators

def test_the_integral_takes_its_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert bp.integral(time, values, 0.5, 2.5) == pytest.approx(3.5)
    with pytest.raises(bp.MeasurementError):
        bp.integral(time, values, 0.5, 3.5)


def ramp(rc, drive=0.2, nominal=380e-9, sign=-1.0):
    time = np.arange(0, 181e-9, 0.5e-9)
    output = 0.01 + sign * drive * (time - 20e-9) / (rc * nominal)
    return time, np.full(time.size, drive), output


@pytest.mark.parametrize("rc", [0.97, 1.03])
def test_rc_is_drive_over_slope(rc):
    time, drive, output = ramp(rc)
    assert bp.ramp_rc(time, drive, output, (60e-9, 160e-9), 380e-9) == pytest.approx(rc, rel=1e-9)
    assert bp.ramp_rc(time, 2 * drive, output, (60e-9, 160e-9), 380e-9) == pytest.approx(2 * rc, rel=1e-9)


def test_an_integrator_that_does_not_invert_fails():
    time, drive, output = ramp(1.0, sign=1.0)
    with pytest.raises(bp.MeasurementError):
        bp.ramp_rc(time, drive, output, (60e-9, 160e-9), 380e-9)


def test_an_integrator_that_does_not_move_fails():
    time, drive, _ = ramp(1.0)
    with pytest.raises(bp.MeasurementError):
        bp.ramp_rc(time, drive, np.full(time.size, 0.6), (60e-9, 160e-9), 380e-9)


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("unity_hz, gain_db", [(100e6, 75.0), (60e6, 58.0)])
def test_loop_delay_and_gain(unity_hz, gain_db):
    frequency = np.logspace(0, 10, 401)
    gain = 10 ** (gain_db / 20)
    loop = single_pole(frequency, gain, unity_hz / math.sqrt(gain ** 2 - 1))
    ota = single_pole(frequency, gain, 1e3)
    found_db, delay_ns = bp.loop_figures(frequency, loop, ota)
    assert found_db == pytest.approx(gain_db, abs=0.01)
    assert delay_ns == pytest.approx(1e9 / (2 * math.pi * unity_hz), rel=2e-3)


def test_the_last_unity_gain_crossing_counts():
    frequency = np.logspace(0, 10, 401)
    loop = single_pole(frequency, 1000, 1e5) * (1 + 30 * np.exp(-((np.log10(frequency) - 9) / 0.2) ** 2))
    assert 1e9 / (2 * math.pi * bp.loop_figures(frequency, loop, loop)[1]) > 1e9


def test_a_loop_below_unity_gain_fails():
    frequency = np.logspace(0, 10, 401)
    with pytest.raises(bp.MeasurementError):
        bp.loop_figures(frequency, single_pole(frequency, 0.5, 1e3), single_pole(frequency, 100, 1e3))


# dacs

def pair(table, name, volts, ohms, samples):
    table[f"v({name}p)"] = np.full(samples, 0.6 + volts / 2)
    table[f"v({name}n)"] = np.full(samples, 0.6 - volts / 2)
    table[f"i(vmeter_{name}p)"] = np.full(samples, volts / 2 / ohms)
    table[f"i(vmeter_{name}n)"] = np.full(samples, -volts / 2 / ohms)


def dac_table(fir, comp, width=21e-9, rin=16e3, r12=9.5e3, rg=617e3, edge=0.1e-9):
    """Summing node currents of RTZ pulses with straight edges whose charges give the weights fir and
    comp, both {(tap, sign): weight}, for the deck's pattern; every corner of a pulse is a sample."""
    constants = bp.loop_constants()
    starts = [bp.DAC_T0 + (cycle + 0.5) * TS for cycle in range(bp.FIRST_FULL, len(bp.PATTERN))]
    offsets = np.array([-edge / 2, edge / 2, width - edge / 2, width + edge / 2])
    corners = np.concatenate([start + offsets for start in starts])
    time = np.unique(np.concatenate((np.arange(0, bp.DAC_T0 + (len(bp.PATTERN) + 0.5) * TS, 1e-9), corners)))
    table = {"time": time}
    pair(table, "in", 1.0, rin, time.size)
    pair(table, "x1", constants["a1"], r12, time.size)
    pair(table, "y2", constants["a1a2"], rg, time.size)
    into_fir = np.zeros(time.size)
    into_comp = np.zeros(time.size)
    for cycle, start in zip(range(bp.FIRST_FULL, len(bp.PATTERN)), starts):
        shape = np.interp(time, start + offsets, [0, 1, 1, 0]) / width
        for tap in range(4):
            sign = 1 if bp.PATTERN[cycle - tap] else -1
            into_fir -= sign * fir[(tap, sign)] * TS / rin * shape
            into_comp += sign * comp[(tap, sign)] * constants["a1"] * TS / r12 * shape
    table["i(vs1p)"] = table["i(vmeter_inp)"] + into_fir / 2
    table["i(vs1n)"] = table["i(vmeter_inn)"] - into_fir / 2
    table["i(vs2p)"] = into_comp / 2
    table["i(vs2n)"] = -into_comp / 2
    return table


def weights(values, difference):
    return {**{(tap, 1): value * (1 + difference) for tap, value in enumerate(values)},
            **{(tap, -1): value * (1 - difference) for tap, value in enumerate(values)}}


@pytest.mark.parametrize("order", [1, -1])
def test_tap_weights_and_pulse_width(order):
    fir = weights([0.2468, 0.2479, 0.2481, 0.2486][::order], 0.002)
    comp = weights([1.960, 0.657, 0.425, 0.0552][::order], -0.001)
    figures = bp.dac_figures(dac_table(fir, comp), bp.loop_constants())
    for tap in range(4):
        for sign, name in ((1, "pos"), (-1, "neg")):
            assert figures[f"fir{tap}_{name}"] == pytest.approx(fir[(tap, sign)], rel=1e-5)
            assert figures[f"comp{tap}_{name}"] == pytest.approx(comp[(tap, sign)], rel=1e-5)
    assert figures["pulse_ns"] == pytest.approx(21.0, rel=1e-4)
    assert figures["g"] == pytest.approx(bp.loop_constants()["a1a2"] * 16e3 / 617e3, rel=1e-9)


def test_a_longer_pulse_makes_a_stronger_dac():
    fir = weights([0.25] * 4, 0)
    comp = weights([1.986, 0.662, 0.428, 0.0555], 0)
    short = bp.dac_figures(dac_table(fir, comp, width=20.8333e-9), bp.loop_constants())
    long = bp.dac_figures(dac_table(fir, comp, width=21.0833e-9), bp.loop_constants())
    assert long["pulse_ns"] - short["pulse_ns"] == pytest.approx(0.25, rel=1e-3)
    assert short["fir0_pos"] == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("current", ["i(vs1p)", "i(vs2p)"])
def test_a_dac_of_the_wrong_sign_fails(current):
    table = dac_table(weights([0.25] * 4, 0), weights([1.986, 0.662, 0.428, 0.0555], 0))
    other = current.replace("p)", "n)")
    table[current], table[other] = table[other].copy(), table[current].copy()
    if current == "i(vs1p)":
        table["i(vs1p)"] += 2 * table["i(vmeter_inp)"]
        table["i(vs1n)"] += 2 * table["i(vmeter_inn)"]
    with pytest.raises(bp.MeasurementError):
        bp.dac_figures(table, bp.loop_constants())


def test_taps_that_disagree_between_the_two_patterns_fail():
    table = dac_table(weights([0.25] * 4, 0), weights([1.986, 0.662, 0.428, 0.0555], 0))
    alone, _, _ = bp.pattern_cycles(bp.PATTERN)
    start = bp.DAC_T0 + (alone[(2, -1)][0] + 0.5) * TS
    inside = (table["time"] > start) & (table["time"] < start + 22e-9)
    table["i(vs1p)"][inside] += 0.01 * (table["i(vs1p)"] - table["i(vmeter_inp)"])[inside]
    with pytest.raises(bp.MeasurementError):
        bp.dac_figures(table, bp.loop_constants())


def test_the_pattern_puts_each_tap_alone_at_each_sign():
    alone, low, high = bp.pattern_cycles(bp.PATTERN)
    assert alone == {(0, 1): [6, 10], (1, 1): [7], (2, 1): [8], (3, 1): [9],
                     (0, -1): [14], (1, -1): [15], (2, -1): [16], (3, -1): [12, 17]}
    assert (low, high) == (5, 13)


def test_a_pattern_that_leaves_a_tap_untried_fails():
    with pytest.raises(bp.MeasurementError):
        bp.pattern_cycles((0,) * 6 + (1,) + (0,) * 3 + (1,) * 8)


def test_a_pair_without_a_steady_current_fails():
    table = {}
    pair(table, "in", 1.0, 16e3, 10)
    assert bp.conductance(table, "in") == pytest.approx(1 / 16e3)
    table["i(vmeter_inp)"][5] *= 1.01
    with pytest.raises(bp.MeasurementError):
        bp.conductance(table, "in")


# comparator

def bisection(prior, threshold, span=4e-3, count=11, fraction=None):
    """Trial lines as the threshold deck prints them, for a comparator of the given threshold."""
    low, high = -span, span
    lines = []
    for trial in range(count):
        level = low if trial == 0 else high if trial == 1 else (low + high) / 2
        decided = fraction if fraction is not None else (1.0 if level > threshold else 2.3e-7)
        lines.append(f"trial = {prior} {level:.10g} {decided:g}")
        if trial > 1:
            if decided > 0.5:
                high = level
            else:
                low = level
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("after0, after1", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)])
def test_offset_and_hysteresis(after0, after1):
    found = bp.trials(bisection(-1, after0)) + bp.trials(bisection(1, after1))
    figures = bp.comparator_figures(found)
    assert figures["offset_mv"] == pytest.approx(-0.1, abs=0.016)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (after0 - after1), abs=0.016)


def test_a_threshold_beyond_the_range_fails():
    found = bp.trials(bisection(-1, 5e-3)) + bp.trials(bisection(1, 0))
    with pytest.raises(bp.MeasurementError):
        bp.comparator_figures(found)


def test_an_undecided_comparator_fails():
    with pytest.raises(bp.MeasurementError):
        bp.trials(bisection(-1, 0, fraction=0.5))


def test_missing_or_garbled_trials_fail():
    lines = bisection(-1, 0).splitlines()
    with pytest.raises(bp.MeasurementError):
        bp.comparator_figures(bp.trials("\n".join(lines[:-1])) + bp.trials(bisection(1, 0)))
    with pytest.raises(bp.MeasurementError):
        bp.trials(lines[0].replace("-0.004", "-0.004x"))


def test_trials_that_do_not_close_fail():
    lines = bisection(1, 0.1e-3).splitlines()
    level = lines[5].split()[3]
    lines[5] = lines[5].replace(f"{level} 1", f"{level} 2.3e-07") if lines[5].endswith(" 1") else \
        lines[5].replace(f"{level} 2.3e-07", f"{level} 1")
    with pytest.raises(bp.MeasurementError):
        bp.comparator_figures(bp.trials(bisection(-1, 0)) + bp.trials("\n".join(lines)))


def clock_record(delays, vdd=1.2, step=5e-12):
    """Clock with rising edges at ts/2 + k ts and q answering edges 1 to 5 after the given delays."""
    time = np.arange(0, 270e-9, step)
    phase = (time - TS / 2) % TS
    clock = np.clip((phase + 50e-12) / 100e-12, 0, 1) * np.where(phase < TS / 2 - 50e-12, 1, 0)
    clock = np.where(phase >= TS - 50e-12, (phase - (TS - 50e-12)) / 100e-12, clock)
    q = np.zeros(time.size)
    level = 0
    for edge, (delay, expected) in enumerate(zip(delays, bp.DECISIONS[1:]), 1):
        moment = TS / 2 + edge * TS + delay
        q = np.where(time >= moment, expected, q) if expected != level else q
        level = expected
    return time, vdd * clock, vdd * q, np.full(time.size, vdd)


@pytest.mark.parametrize("delays, longest", [
    ((0.3e-9, 0.5e-9, 0.2e-9, 0.7e-9, 0.4e-9), 0.7),
    ((0.7e-9, 0.4e-9, 0.2e-9, 0.3e-9, 0.5e-9), 0.7),
    ((0.3e-9, 0.5e-9, 0.9e-9, 0.2e-9, 0.4e-9), 0.5),
])
def test_clock_to_q_takes_the_slowest_small_decision(delays, longest):
    assert bp.clock_to_q(*clock_record(delays)) == pytest.approx(longest, abs=0.01)


def test_a_wrong_decision_fails():
    time, clock, q, supply = clock_record((0.3e-9, 0.5e-9, 0.2e-9, 0.7e-9, 0.4e-9))
    q[time > TS / 2 + 4 * TS] = 1.2
    with pytest.raises(bp.MeasurementError):
        bp.clock_to_q(time, clock, q, supply)


# noise

def noise_grid(stop=300e3):
    return 10 ** np.arange(1, math.log10(stop) + 1e-9, 0.02)


def test_a_flat_density_reads_as_itself():
    frequency = noise_grid()
    assert bp.noise_density(frequency, np.full(frequency.size, 64e-9)) == pytest.approx(64, rel=1e-4)


def test_flicker_noise_is_integrated_over_the_band():
    frequency = noise_grid()
    density = 1e-6 / np.sqrt(frequency)
    wanted = 1e9 * math.sqrt(1e-12 * math.log(250e3 / 10) / 250e3)
    assert bp.noise_density(frequency, density) == pytest.approx(wanted, rel=1e-3)
    assert bp.noise_density(frequency, 2 * density) == pytest.approx(2 * wanted, rel=1e-3)


def test_a_noise_run_short_of_the_band_fails():
    frequency = noise_grid(240e3)
    with pytest.raises(bp.MeasurementError):
        bp.noise_density(frequency, np.full(frequency.size, 64e-9))
