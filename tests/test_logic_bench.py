import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

RESET_LOG = """unknown ovl = x at 0 ns, rst_n low from time zero
checks = 1708
releases = 7
overloads = 3
trace = fb80402c
unknowns = {unknowns}
../../benches/logic_reset.sv:108: $finish called at 17732734 (1ps)
"""

MODEL_LOG = """run limit 21, release after 8 cycles, overload hold 16 cycles, rc1 1.000, rc2 1.000
reset_failures = 0
tap_failures = 2
release_failures = 0
sweep_failures = 1
failures = 3
- logic_model.sv:420: Verilog $finish
"""

STAT = """
   Number of cells:                 64
       64  1224.72 cells
        5    45.36   sg13g2_a21oi_1
       16  783.821   sg13g2_dfrbpq_1
"""


def test_reset_log():
    values = logic_bench.parse_reset(RESET_LOG.format(unknowns=2))
    assert values == {"checks": 1708, "unknowns": 2, "releases": 7, "overloads": 3, "trace": "fb80402c"}


@pytest.mark.parametrize("text", [
    RESET_LOG.format(unknowns="x"),
    RESET_LOG.format(unknowns=-1),
    RESET_LOG.format(unknowns=0).replace("checks = 1708", "checks = 0"),
    RESET_LOG.format(unknowns=0).replace("overloads = 3", "overloads = 0"),
    RESET_LOG.format(unknowns=0).replace("trace = fb80402c", "trace = xxxxxxxx"),
    RESET_LOG.format(unknowns=0).split("unknowns")[0],
    RESET_LOG.format(unknowns=0) + "unknowns = 0\n",
    "",
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset(text)


def test_unknowns_of_rtl_and_netlist_add_up():
    rtl = logic_bench.parse_reset(RESET_LOG.format(unknowns=1))
    netlist = logic_bench.parse_reset(RESET_LOG.format(unknowns=4).replace("fb80402c", "0000002c"))
    assert logic_bench.reset_unknowns(rtl, netlist) == 5
    assert logic_bench.reset_unknowns(netlist, rtl) == 5


def test_netlist_that_takes_another_course_fails():
    rtl = logic_bench.parse_reset(RESET_LOG.format(unknowns=0))
    for change in (("fb80402c", "fb80402d"), ("releases = 7", "releases = 6"), ("checks = 1708", "checks = 1706")):
        netlist = logic_bench.parse_reset(RESET_LOG.format(unknowns=0).replace(*change))
        with pytest.raises(BenchError):
            logic_bench.reset_unknowns(rtl, netlist)


def test_failures_of_the_model_bench():
    assert logic_bench.parse_failures(MODEL_LOG) == 3


@pytest.mark.parametrize("text", [
    MODEL_LOG.replace("failures = 3\n", ""),
    MODEL_LOG.replace("failures = 3", "failures = three"),
    MODEL_LOG.replace("failures = 3", "failures = -3"),
    MODEL_LOG + "failures = 0\n",
    "",
])
def test_failures_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_failures(text)


def test_cell_count():
    assert logic_bench.parse_cells(STAT) == 64
    assert logic_bench.parse_cells("       70 cells\n" + STAT.replace("1224.72", "1.21E+03")) == 64
    with pytest.raises(BenchError):
        logic_bench.parse_cells("Number of wires: 60\n")


RUNS = """run 0.80 FS seed 1 with the logic: longest 21 after release, 16 later
runs +0.80 FS seed 1: 21 after release, 16 later
runs -0.80 FS seed 1: 13 after release, 17 later
runs +0.90 FS seed 1: 36 after release, 24 later
runs -0.90 FS seed 1: 20 after release, 26 later
runs -1 dBFS sine seed 1: 24 after release, 22 later
runs -1 dBFS sine seed 2: 9 after release, 23 later
"""


def test_run_records_and_summary():
    records = logic_bench.parse_runs(RUNS)
    assert records[0] == ("+0.80 FS", 1, 21, 16)
    assert len(records) == 6
    assert logic_bench.run_summary(records) == {
        "longest_run_0p8_fs": 21, "least_longest_run_0p9_fs": 26, "least_longest_run_sine": 23}


def test_run_summary_in_either_order():
    records = logic_bench.parse_runs(RUNS)
    assert logic_bench.run_summary(records[::-1]) == logic_bench.run_summary(records)
    later_first = [(label, seed, later, release) for label, seed, release, later in records]
    assert logic_bench.run_summary(later_first) == logic_bench.run_summary(records)


@pytest.mark.parametrize("text", [
    "",
    RUNS.replace("runs -0.90 FS seed 1: 20 after release, 26 later", "runs -0.90 FS seed 1: 20 after release"),
    RUNS.replace("24 after release", "many after release"),
])
def test_run_records_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_runs(text)


def test_run_summary_needs_every_group():
    records = [record for record in logic_bench.parse_runs(RUNS) if "sine" not in record[0]]
    with pytest.raises(BenchError):
        logic_bench.run_summary(records)
