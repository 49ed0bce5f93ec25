import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import scale_caps  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "scale_caps.spice").read_text()


def values(text):
    return [float(line.split()[3]) for line in text.splitlines() if line[:1] in "cC"]


def test_every_capacitor_scaled_and_nothing_else():
    text, count = scale_caps.scale(CASE, 1.002)
    assert count == 2
    assert values(text) == pytest.approx([7.81018e-14 * 1.002, 2e-15 * 1.002], rel=1e-6)
    assert "X0 inp sp vss rppd w=4e-06 l=4.91e-05 b=0 m=1" in text
    assert values(scale_caps.scale(CASE, 0.5)[0]) == pytest.approx([3.90509e-14, 1e-15], rel=1e-6)


def test_bad_factor_or_line_fails():
    with pytest.raises(scale_caps.NetlistError):
        scale_caps.scale(CASE, 0)
    with pytest.raises(scale_caps.NetlistError):
        scale_caps.scale(CASE.replace("2e-15", "two"), 1.001)
    with pytest.raises(scale_caps.NetlistError):
        scale_caps.scale("* nothing\n.end\n", 1.001)
