import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sndr_records  # noqa: E402
import spectrum  # noqa: E402

LENGTH = 2048
BIN = 11


def noisy_sine(sigma, seed):
    rng = np.random.Generator(np.random.PCG64(seed))
    n = np.arange(LENGTH)
    return 0.5 * np.sin(2 * np.pi * BIN * n / LENGTH + 0.3) + sigma * rng.standard_normal(LENGTH)


def test_summed_powers_weigh_each_record_by_its_noise():
    quiet = np.stack([noisy_sine(1e-3, seed) for seed in range(8)])
    loud = np.stack([noisy_sine(3e-3, seed + 100) for seed in range(8)])
    single = sndr_records.summed_sndr_db(quiet, BIN)
    both = sndr_records.summed_sndr_db(np.concatenate([quiet, loud]), BIN)
    # noise powers 1 and 9 average to 5: 6.99 dB below the quiet records alone
    assert single - both == pytest.approx(10 * math.log10(5), abs=0.3)
    assert sndr_records.summed_sndr_db(np.concatenate([loud, quiet]), BIN) == pytest.approx(both, abs=1e-9)


def test_phase_follows_the_input_and_wraps():
    zero = sndr_records.record_phase(0, BIN, LENGTH)
    assert sndr_records.record_phase(90, BIN, LENGTH) == pytest.approx((zero + math.pi / 2) % (2 * math.pi))
    assert 0 <= sndr_records.record_phase(350, BIN, LENGTH) < 2 * math.pi


def write_run(folder, bits, record=LENGTH):
    folder.mkdir()
    (folder / "run.log").write_text(f"signal_bin_used = {BIN}\nrecord_used = {record}\nphase_used = 90\n")
    (folder / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")


def test_run_folder_read_and_garbled_ones_fail(tmp_path):
    bits = np.where(noisy_sine(0.1, 1) > 0, 1, -1)
    write_run(tmp_path / "good", bits)
    read, signal_bin, record, phase = sndr_records.transistor_record(tmp_path / "good")
    assert np.array_equal(read, bits) and (signal_bin, record, phase) == (BIN, LENGTH, 90)
    write_run(tmp_path / "short", bits[:-1])
    with pytest.raises(spectrum.MeasurementError):
        sndr_records.transistor_record(tmp_path / "short")
    write_run(tmp_path / "garbled", np.where(bits > 0, 2, -1))
    with pytest.raises(spectrum.MeasurementError):
        sndr_records.transistor_record(tmp_path / "garbled")
    with pytest.raises(OSError):
        sndr_records.transistor_record(tmp_path / "missing")
