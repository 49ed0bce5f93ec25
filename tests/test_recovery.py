import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import recovery  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4.16667e-08
FIRST_EDGE = 1.875502e-07
VDD = 1.2
LOGIC_DELAY = 0.4e-9


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def steps(changes, initial):
    """Knots of a wave that starts at initial and moves to each value at each time, in edges of 0.1 ns."""
    knots = [(0.0, initial)]
    for instant, value in sorted(changes):
        knots += [(instant - 0.05e-9, knots[-1][1]), (instant + 0.05e-9, value)]
    return knots


def record(window_bits=None, release=9, overload=33, hold=16, common_modes=(0.0, 0.0), excursions=(0.3, -0.2),
           settles=(6, 10), kick=0.0, second_overload=None, cycles=360):
    """Waves of one recovery run: cycle c's bit is held from 1 ns after edge c, and int_rst and ovl move
    LOGIC_DELAY after their edges. Each common mode leaves 0.6 V by its excursion at the overload, moves to
    0.6 V plus its offset after its settle cycles and holds that until 2 ns after the release, with a kick
    of 1 ns after every clock edge."""
    recovery_at = edge(overload + hold) + LOGIC_DELAY
    start = overload + hold + 1 + recovery.SETTLE
    if window_bits is None:
        window_bits = np.tile([1, 1, 1, -1], recovery.WINDOW // 4)
    bits = np.ones(cycles, dtype=int)
    bits[overload + hold + 1:] = np.resize([1, -1], cycles - overload - hold - 1)
    bits[start:start + recovery.WINDOW] = window_bits[:max(0, cycles - start)]

    resets = [(edge(release) + LOGIC_DELAY, 0.0), (edge(overload) + LOGIC_DELAY, VDD), (recovery_at, 0.0)]
    if second_overload is not None:
        resets += [(edge(second_overload) + LOGIC_DELAY, VDD), (edge(second_overload + hold) + LOGIC_DELAY, 0.0)]
    knots = {
        "bs": steps([(edge(cycle) + 1e-9, VDD * (bit > 0)) for cycle, bit in enumerate(bits)], 0.0),
        "int_rst": steps(resets, VDD),
        "ovl": steps([(edge(overload) + LOGIC_DELAY, VDD)], 0.0),
    }
    for name, excursion, settle, offset in zip(("cm1", "cm2"), excursions, settles, common_modes):
        knots[name] = steps([(edge(overload), 0.6 + excursion), (edge(overload + settle), 0.6 + offset),
                             (recovery_at + 2e-9, 0.6)], 0.6)

    end = edge(cycles)
    time = np.unique(np.concatenate([np.arange(0, end, 5e-9)]
                                    + [[instant for instant, _ in wave if instant < end] for wave in knots.values()]))
    waves = {name: np.interp(time, *zip(*wave)) for name, wave in knots.items()}
    swing = 0.1 * np.sin(2 * np.pi * time / (7 * PERIOD))
    phase = np.mod(time - FIRST_EDGE, PERIOD / 2)
    waves["cm1"] += np.where(phase < 1e-9, kick, 0.0)
    waves["cm2"] -= np.where(phase < 1e-9, kick, 0.0)
    for positive, negative, common in (("x1p", "x1n", "cm1"), ("x2p", "x2n", "cm2")):
        waves[positive], waves[negative] = waves[common] + swing, waves[common] - swing
    return time, waves


def write_run(folder, time, waves, log="recovery_run.log"):
    columns = []
    for name in recovery.NAMES:
        columns += [time, waves[name]]
    np.savetxt(folder / "recovery.txt", np.column_stack(columns))
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def test_known_run(tmp_path):
    figures = recovery.measure(write_run(tmp_path, *record(common_modes=(0.012, -0.007))))
    assert figures["release_cycle"] == 9
    assert figures["ovl_cycle"] == 33
    assert figures["overload_reset_cycles"] == pytest.approx(16, abs=1e-6)
    assert figures["cm1_release_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["cm2_release_mv"] == pytest.approx(-7, abs=1e-6)
    assert figures["cm1_excursion_mv"] == pytest.approx(288, abs=1e-6)
    assert figures["cm2_excursion_mv"] == pytest.approx(193, abs=1e-6)
    assert figures["cm1_settle_cycles"] == 6
    assert figures["cm2_settle_cycles"] == 10
    assert figures["overloads_after"] == 0
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["recovered"] == 1


def test_common_modes_keep_their_stage(tmp_path):
    figures = recovery.measure(write_run(tmp_path, *record(common_modes=(-0.007, 0.012))))
    assert figures["cm1_release_mv"] == pytest.approx(-7, abs=1e-6)
    assert figures["cm2_release_mv"] == pytest.approx(12, abs=1e-6)


@pytest.mark.parametrize("settles", [(6, 10), (10, 6), (15, 3)])
def test_common_modes_settle_inside_the_reset(tmp_path, settles):
    figures = recovery.measure(write_run(tmp_path, *record(common_modes=(0.0005, -0.0005), settles=settles,
                                                           excursions=(-0.15, 0.25))))
    assert figures["cm1_settle_cycles"] == settles[0]
    assert figures["cm2_settle_cycles"] == settles[1]
    assert figures["cm1_excursion_mv"] == pytest.approx(150.5, abs=1e-6)
    assert figures["cm2_excursion_mv"] == pytest.approx(250.5, abs=1e-6)
    assert figures["cm1_release_mv"] == pytest.approx(0.5, abs=1e-6)


def test_kicks_at_the_clock_edges_do_not_count(tmp_path):
    figures = recovery.measure(write_run(tmp_path, *record(kick=0.005)))
    assert figures["cm1_settle_cycles"] == 6
    assert figures["cm2_settle_cycles"] == 10
    assert figures["cm1_release_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("hold", [4, 8, 32])
def test_overload_reset_length(tmp_path, hold):
    figures = recovery.measure(write_run(tmp_path, *record(hold=hold)))
    assert figures["overload_reset_cycles"] == pytest.approx(hold, abs=1e-6)


@pytest.mark.parametrize("overload", [20, 41])
def test_overload_cycle(tmp_path, overload):
    assert recovery.measure(write_run(tmp_path, *record(overload=overload)))["ovl_cycle"] == overload


@pytest.mark.parametrize("ones, error, recovered", [
    (224, 25.0, 0),       # mean 0.75
    (128, -50.0, 0),      # mean 0
    (190, -1.5625, 1),    # mean 0.484375, inside 2% FS
    (197, 3.90625, 0),    # mean 0.5390625
])
def test_mean_against_the_input(tmp_path, ones, error, recovered):
    bits = np.where(np.arange(recovery.WINDOW) < ones, 1, -1)
    figures = recovery.measure(write_run(tmp_path, *record(window_bits=bits)))
    assert figures["mean_error_pct"] == pytest.approx(error, abs=1e-9)
    assert figures["recovered"] == recovered


def test_second_overload_is_no_recovery(tmp_path):
    figures = recovery.measure(write_run(tmp_path, *record(second_overload=120)))
    assert figures["overloads_after"] == 1
    assert figures["recovered"] == 0


def test_ovl_that_never_asserts_fails(tmp_path):
    time, waves = record()
    waves["ovl"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="never asserts"):
        recovery.measure(write_run(tmp_path, time, waves))


def test_reset_that_does_not_follow_ovl_fails(tmp_path):
    time, waves = record()
    waves["int_rst"] = np.interp(time, *zip(*steps([(edge(9) + LOGIC_DELAY, 0.0)], VDD)))
    with pytest.raises(MeasurementError, match="does not rise with ovl"):
        recovery.measure(write_run(tmp_path, time, waves))


def test_reset_low_at_the_start_fails(tmp_path):
    time, waves = record()
    waves["int_rst"][:4] = 0.0
    with pytest.raises(MeasurementError, match="not asserted at the start"):
        recovery.measure(write_run(tmp_path, time, waves))


def test_record_too_short_for_the_window_fails(tmp_path):
    with pytest.raises(MeasurementError, match="shorter"):
        recovery.measure(write_run(tmp_path, *record(cycles=330)))


def test_missing_waves_fail(tmp_path):
    write_run(tmp_path, *record())
    (tmp_path / "recovery.txt").unlink()
    with pytest.raises(OSError):
        recovery.measure(tmp_path)
    assert recovery.main(["recovery.py", str(tmp_path)]) == 1


def test_garbled_waves_fail(tmp_path):
    write_run(tmp_path, *record())
    lines = (tmp_path / "recovery.txt").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "0.6x")
    (tmp_path / "recovery.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        recovery.measure(tmp_path)
    assert recovery.main(["recovery.py", str(tmp_path)]) == 1


def test_cut_row_fails(tmp_path):
    write_run(tmp_path, *record())
    lines = (tmp_path / "recovery.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:9])
    (tmp_path / "recovery.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        recovery.measure(tmp_path)


def test_missing_parameter_fails(tmp_path):
    write_run(tmp_path, *record())
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("vin_used", "vin_unused"))
    with pytest.raises(MeasurementError, match="vin_used"):
        recovery.measure(tmp_path)


def test_cost_a_cycle():
    figures = recovery.cost((CASES / "recovery_run.log").read_text(), 100.0)
    assert figures == pytest.approx({"analysis_s_per_cycle": 12.345, "iterations_per_cycle": 2000,
                                     "timepoints_per_cycle": 600, "rejected_per_cycle": 120})


def test_cost_needs_every_count():
    text = (CASES / "recovery_run.log").read_text()
    with pytest.raises(MeasurementError, match="Rejected timepoints"):
        recovery.cost(text.replace("Rejected timepoints", "Refused timepoints"), 100.0)
    with pytest.raises(MeasurementError, match="2 times"):
        recovery.cost(text + "Transient iterations = 5\n", 100.0)
    with pytest.raises(MeasurementError):
        recovery.cost(text, 0.0)


def test_whole_run_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, *record(common_modes=(0.012, -0.007)))
    assert recovery.main(["recovery.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["ovl_cycle"] == "33"
    assert printed["recovered"] == "1"
    assert float(printed["iterations_per_cycle"]) == pytest.approx(200000 / (edge(360) / PERIOD), rel=1e-3)


def logic_edges(tmp_path, rtl):
    """Rising clock edges at which the co-simulated logic moves its outputs in the case deck, and the
    delay after the edge, from ngspice through d_cosim."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
    import cosim_build

    image = cosim_build.build(tmp_path / "image", rtl=rtl)
    shutil.copy(image, tmp_path / "ctrl.vvp")
    shutil.copy(CASES / "recovery_cosim.cir", tmp_path)
    done = subprocess.run(["ngspice", "-b", "recovery_cosim.cir"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout))
    start = float(found.pop("level_at_start"))
    edges = {}
    for name in ("release", "overload", "hold", "recovery"):
        since = float(found[name]) - PERIOD / 2
        edges[name] = (round(since / PERIOD), since - round(since / PERIOD) * PERIOD)
    return start, edges


@pytest.mark.parametrize("rtl", [False, True])
def test_logic_through_d_cosim(tmp_path, rtl):
    start, edges = logic_edges(tmp_path, rtl)
    # int_rst leaves the logic inverted, low through the operating point
    assert start == pytest.approx(0, abs=1e-6)
    # released 8 cycles after the two-flop synchronised rise of rst_n (edges 4 and 5)
    assert edges["release"][0] == 13
    # 5 zeros and then 23 ones from the edge of cycle 20, counted from the second edge after release
    assert edges["overload"][0] == 42
    assert edges["hold"][0] == 42
    assert edges["recovery"][0] == 58
    for _, delay in edges.values():
        assert 0.1e-9 < delay < 1e-9
