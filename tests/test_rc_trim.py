import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rc_trim  # noqa: E402


def ramp_log(products):
    """Measure lines as ngspice prints them for integrators whose rc products are given."""
    lines = []
    for (kind, code), rc in products.items():
        start, stop = rc_trim.WINDOW[kind]
        slope = rc_trim.DRIVE[kind] / rc
        for label, when in (("a", start), ("b", stop)):
            swing = -slope * when
            lines.append(f"{kind}_c{code}_{label}p = {0.6 + swing / 2:.9e}")
            lines.append(f"{kind}_c{code}_{label}n = {0.6 - swing / 2:.9e}")
    return "\n".join(lines) + "\n"


def test_products_read_the_slope():
    wanted = {("integ1", 2): 380e-9, ("integ1", 5): 760e-9, ("integ2", 0): 38e-9}
    found = rc_trim.products(ramp_log(wanted), {"integ1": [2, 5], "integ2": [0]})
    for key, rc in wanted.items():
        assert found[key] == pytest.approx(rc, rel=1e-6)


def test_choose_takes_the_code_nearest_nominal():
    found = {("integ1", 0): 0.90 * 380e-9, ("integ1", 1): 0.97 * 380e-9, ("integ1", 2): 1.04 * 380e-9,
             ("integ2", 0): 1.06 * 76e-9, ("integ2", 1): 1.01 * 76e-9, ("integ2", 2): 0.95 * 76e-9}
    assert rc_trim.choose(found) == {"integ1": 1, "integ2": 1}


@pytest.mark.parametrize("first, second", [(0.97, 1.06), (1.06, 0.97)])
def test_error_is_the_worse_integrator(first, second):
    found = {("integ1", 3): first * 380e-9, ("integ2", 4): second * 76e-9}
    assert rc_trim.error_pct(found, {"integ1": 3, "integ2": 4}) == pytest.approx(6.0)


def test_error_keeps_a_slow_and_a_fast_product_apart():
    found = {("integ1", 3): 0.5 * 380e-9, ("integ2", 3): 76e-9}
    assert rc_trim.error_pct(found, {"integ1": 3, "integ2": 3}) == pytest.approx(50.0)


def test_a_missing_measure_fails():
    log = ramp_log({("integ1", 2): 380e-9}).replace("integ1_c2_bn", "integ1_c2_bx")
    with pytest.raises(rc_trim.MeasurementError):
        rc_trim.products(log, {"integ1": [2]})


def test_a_garbled_measure_fails():
    log = ramp_log({("integ1", 2): 380e-9}).replace("integ1_c2_ap = ", "integ1_c2_ap = failed ")
    with pytest.raises(rc_trim.MeasurementError):
        rc_trim.products(log, {"integ1": [2]})


def test_a_flat_output_fails():
    log = "".join(f"integ1_c2_{label}{side} = 6.0e-01\n" for label in "ab" for side in "pn")
    with pytest.raises(rc_trim.MeasurementError):
        rc_trim.products(log, {"integ1": [2]})


def test_no_code_measured_fails():
    with pytest.raises(rc_trim.MeasurementError):
        rc_trim.choose({("integ1", 0): 380e-9})


def test_the_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rc_trim.main([]) == 1
