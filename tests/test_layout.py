import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from extblock import add_extblock  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac_core_taps.sp"


# EXTBlock over Magic's rppd

def write_resistor(path, with_marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    top = layout.create_cell("top")
    unit.shapes(layout.layer(5, 0)).insert(db.Box(-500, 6090, 500, 6520))
    unit.shapes(layout.layer(5, 0)).insert(db.Box(-500, -6520, 500, -6090))
    if with_marker:
        unit.shapes(layout.layer(128, 0)).insert(db.Box(-500, -6090, 500, 6090))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(10000, 0))))
    layout.write(str(path))


def extblock_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    if layer is None:
        return []
    return [shape.box for cell in layout.each_cell() for shape in cell.shapes(layer).each()]


def test_extblock_encloses_poly(tmp_path):
    gds = tmp_path / "unit.gds"
    write_resistor(gds)
    add_extblock(str(gds))
    assert extblock_boxes(gds) == [db.Box(-680, -6700, 680, 6700)]


def test_extblock_rerun_adds_nothing(tmp_path):
    gds = tmp_path / "unit.gds"
    write_resistor(gds)
    add_extblock(str(gds))
    add_extblock(str(gds))
    assert len(extblock_boxes(gds)) == 1


def test_extblock_without_resistor_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    write_resistor(gds, with_marker=False)
    with pytest.raises(SystemExit):
        add_extblock(str(gds))


def test_extblock_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        add_extblock(str(gds))


# tap spread of the bench

def run_bench(tmp_path, resistors):
    """Runs the bench on a core of ideal resistors; None leaves a resistor out."""
    lines = [".subckt dac_core vss inp inn sp sn t0p t0n t1p t1n t2p t2n t3p t3n"]
    for name, value in resistors.items():
        if value is not None:
            summing = "sp" if name.endswith("p") else "sn"
            lines.append(f"r{name} {name} {summing} {value}")
    lines.append(".ends")
    deck = BENCH.read_text().splitlines()
    deck[1:1] = lines
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return run, figures


def core(**changes):
    values = {name: 25600.0 for name in "t0p t1p t2p t3p t0n t1n t2n t3n".split()}
    values.update(inp=16000.0, inn=16000.0)
    values.update(changes)
    return values


def test_spread_known_answer(tmp_path):
    _, figures = run_bench(tmp_path, core(t1p=25600 * 1.004, t3p=25600 * 0.998))
    mean = 25600 * (1 + 1.004 + 1 + 0.998) / 4
    assert figures["tap_spread_pct"] == pytest.approx(100 * 25600 * 0.006 / mean, rel=1e-4)
    assert figures["tap_kohm"] == pytest.approx((mean + 25600) / 2000, rel=1e-4)
    assert figures["rin_ratio_error_pct"] == pytest.approx(100 * abs(25600 / mean - 1), rel=1e-3)


def test_spread_takes_worse_side_in_either_order(tmp_path):
    _, first = run_bench(tmp_path, core(t0p=25600 * 1.003, t2n=25600 * 1.001))
    _, second = run_bench(tmp_path, core(t0n=25600 * 1.003, t2p=25600 * 1.001))
    expected = 100 * 0.003 / 1.00075
    assert first["tap_spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert second["tap_spread_pct"] == pytest.approx(expected, rel=1e-4)


def test_missing_tap_gives_no_figure(tmp_path):
    run, figures = run_bench(tmp_path, core(t2n=None))
    assert "tap_spread_pct" not in figures or run.returncode != 0
