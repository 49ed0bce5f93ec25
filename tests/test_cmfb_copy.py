import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cmfb_copy  # noqa: E402

CELL = """** sch_path: ota.sch
.subckt ota vdd vss ib vcm inp inn outp outn
*.iopin vdd
XRSP outp sense vss rppd w=1e-6 l=388.98e-6 m=1 b=0
XMC1 cmc sense ctail vss sg13_lv_nmos w=20u l=1u ng=1 m=1
XMC2 cmd vcm ctail vss sg13_lv_nmos w=20u l=1u ng=1 m=1
.ends
"""


@pytest.mark.parametrize("cell", cmfb_copy.CELLS)
def test_copy_in_the_bench_matches_the_netlisted_cell(cell):
    netlist = cmfb_copy.ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing; run make netlist"
    copy = cmfb_copy.block(cmfb_copy.BENCH.read_text(), f"{cell}_cut")
    assert copy == cmfb_copy.cut(netlist.read_text(), cell), "run python3 tools/cmfb_copy.py"


def test_only_the_sense_gate_moves():
    lines = cmfb_copy.cut(CELL, "ota").splitlines()
    assert lines[0] == ".subckt ota_cut vdd vss ib vcm inp inn outp outn sense gate"
    assert lines[1] == "XRSP outp sense vss rppd w=1e-6 l=388.98e-6 m=1 b=0"
    assert lines[2] == "XMC1 cmc gate ctail vss sg13_lv_nmos w=20u l=1u ng=1 m=1"
    assert lines[3].startswith("XMC2 cmd vcm ")
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("broken", [
    CELL.replace("XMC1 cmc sense", "XMC1 cmc vcm"),
    CELL.replace("XMC1", "XMC9"),
    CELL.replace(".subckt ota ", ".subckt other "),
])
def test_a_cell_without_its_sense_gate_is_refused(broken):
    with pytest.raises(cmfb_copy.CopyError):
        cmfb_copy.cut(broken, "ota")


def test_refresh_replaces_the_copy():
    bench = "title\n.subckt ota_cut a b\nXOLD a b\n.ends\nrest\n"
    text = cmfb_copy.refreshed(bench, {"ota": CELL})
    assert "XOLD" not in text
    assert text.startswith("title\n.subckt ota_cut vdd") and text.endswith(".ends\nrest\n")
