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
    assert "first_edge param='t_analog_release+ts+50p'" in deck
    assert ".tran 2n {t_analog_release+290*ts}" in deck
    assert "set xtrtol=7" in deck.splitlines()[deck.splitlines().index(".control") + 1]
    saved = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert saved.split()[-2:] == ["v(ovl)", "v(xdut.xmodulator.rst)"]
    assert len(saved.split()) == 2 + 11


def test_fixture_release_follows_the_logic():
    text = (agreement_bench.ROOT / "benches" / "fixture.spice").read_text()
    assert ".param t_release={4*ts+3n}" in text
    # rising edges at 4.5 ts and 5.5 ts synchronise rst_n, eight more release the analog reset
    assert ".param t_analog_release={13.5*ts}" in text


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement_bench, "COSIM_IMAGE", tmp_path / "absent.vvp")
    with pytest.raises(MeasurementError):
        agreement_bench.run_circuit(tmp_path, "header.spice", "cells.spice")
