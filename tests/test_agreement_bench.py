import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import agreement_bench  # noqa: E402
from spectrum import MeasurementError  # noqa: E402


def test_deck_runs_the_logic_and_counts_from_the_analog_release(tmp_path):
    image = tmp_path / "logic.vvp"
    deck = agreement_bench.circuit_deck("header.spice", "cells.spice", 0.4, image=image)
    assert f'sim_args=["{image}"]' in deck
    assert "first_edge param='t_analog_release+ts/2+50p'" in deck
    assert ".tran 2n {t_analog_release+290*ts}" in deck
    assert "set xtrtol=7" in deck.splitlines()[deck.splitlines().index(".control") + 1]
    saved = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert saved.split()[-2:] == ["v(ovl)", "v(xdut.xmodulator.rst)"]
    assert len(saved.split()) == 2 + 11


def test_fixture_release_follows_the_logic():
    text = (agreement_bench.ROOT / "benches" / "fixture.spice").read_text()
    assert ".param t_release={4*ts+3n}" in text
    # rising edges at 4.5 ts and 5.5 ts synchronise rst_n, eight more release int_rst at 13.5 ts, and the
    # reset latch passes it on the falling edge after
    assert ".param t_analog_release={14*ts}" in text


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement_bench, "COSIM_IMAGE", tmp_path / "absent.vvp")
    with pytest.raises(MeasurementError):
        agreement_bench.run_circuit(tmp_path, "header.spice", "cells.spice")


@pytest.mark.parametrize("line", ["x.vvp: Unable to open input file.",
                                  "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."])
def test_a_run_without_the_logic_fails(tmp_path, monkeypatch, line):
    image = tmp_path / "logic.vvp"
    image.write_text("")
    monkeypatch.setattr(agreement_bench, "COSIM_IMAGE", image)
    done = subprocess.CompletedProcess([], 0, stdout=f"{line}\nNo. of Data Rows : 100\n", stderr="")
    monkeypatch.setattr(agreement_bench.subprocess, "run", lambda *arguments, **keywords: done)
    with pytest.raises(MeasurementError):
        agreement_bench.run_circuit(tmp_path, "header.spice", "cells.spice")
