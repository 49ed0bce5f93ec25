import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "design"))
import loop  # noqa: E402
import model  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

OSR = 48


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"), jobs=2)


def parameter_file(folder, name="params.txt", rc=1.0, **changes):
    values = model.ideal_parameters(rc)
    values.update(changes)
    path = Path(folder) / name
    model.write_parameters(path, values)
    return path


def fir_output(bits):
    return np.array([np.convolve(row, loop.FIR)[:row.size] for row in bits.astype(float)])


# equations against the loop design script

@pytest.mark.parametrize("jitter_ps", [0.0, 20.0])
def test_ideal_model_matches_the_loop_script(binary, tmp_path, jitter_ps):
    """8 seeds of 65536 cycles at -6 and -4 dBFS; two 8-seed means differ by about 0.2 dB rms."""
    levels = np.array([-6.0, -4.0])
    seeds = tuple(range(1, 9))
    g, c = loop.coefficients_from_values(model.loop_values())
    _, table = loop.peak_sndr(c, g, [1.0], [jitter_ps * 1e-12], levels, seeds=tuple(s + 40 for s in seeds))
    records = [model.Record(amplitude=10 ** (level / 20), seed=seed, jitter_ps=jitter_ps)
               for level in levels for seed in seeds]
    bits = model.run_records(binary, parameter_file(tmp_path), records, jobs=2)
    rows = bits.reshape(levels.size, len(seeds), -1)
    for index in range(levels.size):
        assert model.averaged_sndr_db(rows[index]) == pytest.approx(table[0, 0, 0, index], abs=0.7)


def test_rtz_jitter_noise_has_its_known_level(binary, tmp_path):
    """Each pulse width errs by the difference of two edges, so the in-band error of the FIR feedback v is
    8 E[v^2] (sigma/Ts)^2 / OSR against the signal power; at 400 ps it swamps the quantisation noise."""
    amplitude = 10 ** (-6 / 20)
    jitter_ps = 400.0
    records = [model.Record(amplitude=amplitude, seed=seed, jitter_ps=jitter_ps) for seed in (1, 2, 3, 4)]
    bits = model.run_records(binary, parameter_file(tmp_path), records, jobs=2)
    sigma = jitter_ps * 1e-3 / model.TS_NS
    limit = 10 * math.log10(amplitude**2 / 2 * OSR / (8 * np.mean(fir_output(bits) ** 2) * sigma**2))
    assert model.averaged_sndr_db(bits) == pytest.approx(limit - 0.2, abs=0.6)


@pytest.mark.parametrize("level", [-0.6, -0.3, 0.3, 0.7])
def test_dc_input_gives_its_mean(binary, tmp_path, level):
    """Without the resonator the loop has no DC error, and the mean of 4096 bits is off only by the states
    and the taps at -1 at the start, 3 bits' worth at most."""
    path = parameter_file(tmp_path, g=0.0)
    bits = model.run_records(binary, path, [model.Record(dc=level)], cycles=4096)
    assert bits.mean() == pytest.approx(level, abs=4 / 4096)


def test_dc_error_of_the_resonator_is_the_loop_scripts(binary, tmp_path):
    """The resonator takes g y2 off the input, about 0.5% FS at 0.8 FS, as in the loop script, whose
    sine at bin 0 is a DC input of amplitude sin(phase)."""
    levels = np.array([-0.8, -0.3, 0.3, 0.8])
    cycles = 16384
    g, c = loop.coefficients_from_values(model.loop_values())
    _, phase = loop.edge_jitter(7, cycles)
    script = loop.modulate(levels / np.sin(phase), np.ones(levels.size), np.full(levels.size, g),
                           np.tile(c[:, None], (1, levels.size)), 0.0, 0, seeds=(7,), cycles=cycles, signal_bin=0)
    bits = model.run_records(binary, parameter_file(tmp_path), [model.Record(dc=level) for level in levels],
                             cycles=cycles)
    assert bits.mean(axis=1) == pytest.approx(script.mean(axis=0), abs=5 / cycles)
    error = bits.mean(axis=1)[[0, -1]] - levels[[0, -1]]
    assert error[0] > 0 > error[1]
    assert np.all((np.abs(error) > 0.002) & (np.abs(error) < 0.008))


def test_flipped_compensation_runs_away(binary, tmp_path):
    flipped = {f"comp{i}_{polarity}": -value for i, value in
               enumerate(loop.coefficients_from_values(model.loop_values())[1]) for polarity in ("pos", "neg")}
    records = [model.Record(dc=0.3)]
    _, _, x2 = model.run_records(binary, parameter_file(tmp_path), records, cycles=1024, states=True)
    _, _, x2_flipped = model.run_records(binary, parameter_file(tmp_path, "flipped.txt", **flipped), records,
                                         cycles=1024, states=True)
    assert np.abs(x2).max() < 0.6
    assert np.abs(x2_flipped).max() > 100


def test_rc_drift_of_20_percent(binary, tmp_path):
    """Integrators 20% fast nearly double the second state, which leaves the 0.8 V range of the
    integrators at 0.7 FS, and 20% slow ones shrink it; the loop at the design RC stays well inside."""
    records = [model.Record(dc=0.7), model.Record(amplitude=10 ** (-3 / 20), seed=2)]
    peaks = {}
    for rc in (0.8, 1.0, 1.2):
        _, _, x2 = model.run_records(binary, parameter_file(tmp_path, f"rc{rc}.txt", rc=rc), records,
                                     cycles=16384, states=True)
        peaks[rc] = np.abs(x2).max(axis=1)
    assert np.all(peaks[1.0] < 0.6)
    assert np.all(peaks[0.8] > 0.8)
    assert np.all(peaks[0.8] > 1.7 * peaks[1.0])
    assert np.all(peaks[1.2] < 0.8 * peaks[1.0])


# parameter file

def test_parameters_round_trip(tmp_path):
    values = model.ideal_parameters(0.95)
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, "ideal loop")
    assert model.read_parameters(path) == pytest.approx(values, rel=1e-11)
    assert values["rc1"] == values["rc2"] == 0.95
    assert values["fir2_neg"] == 0.25
    _, c = loop.coefficients_from_values(model.loop_values())
    assert values["comp0_pos"] == pytest.approx(c[0], rel=1e-9)
    assert 1.9 < values["comp0_pos"] < 2.5
    assert values["a1a2"] == pytest.approx(0.06, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rc2 = 1\n", ""),
    lambda text: text.replace("rc2 = 1\n", "rc2 = 1x\n"),
    lambda text: text.replace("rc2 = 1\n", "rc2 = 1.0.0\n"),
    lambda text: text.replace("rc2 = 1\n", "rc2 =\n"),
    lambda text: text.replace("rc2 = 1\n", "rc2 = nan\n"),
    lambda text: text.replace("rc2 = 1\n", "rc2 1\n"),
    lambda text: text + "rc3 = 1\n",
    lambda text: text + "rc2 = 1\n",
])
def test_bad_parameter_file_fails_in_python(tmp_path, edit):
    path = parameter_file(tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_missing_parameter_file_fails_in_python(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read_parameters(tmp_path / "none.txt")
    with pytest.raises(model.ParameterError):
        model.run_records("unused", tmp_path / "none.txt", [model.Record()])


@pytest.mark.parametrize("change", [{"rc3": 1.0}, {"rc1": "one"}, {"rc1": math.inf}, {"rc1": True}])
def test_bad_values_are_not_written(tmp_path, change):
    values = model.ideal_parameters()
    values.update(change)
    with pytest.raises(model.ParameterError):
        model.write_parameters(tmp_path / "params.txt", values)
    values = model.ideal_parameters()
    del values["g"]
    with pytest.raises(model.ParameterError):
        model.write_parameters(tmp_path / "params.txt", values)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\ng = ", "\n# g = "), "lacks g"),
    (lambda text: text.replace("rc2 = 1\n", "rc2 = 1x\n"), "holds no number"),
    (lambda text: text.replace("rc2 = 1\n", "rc2 = 1.0.0\n"), "holds no number"),
    (lambda text: text.replace("rc2 = 1\n", "rc2 =\n"), "holds no number"),
    (lambda text: text.replace("rc2 = 1\n", "rc2 1\n"), "is not name = value"),
    (lambda text: text + "rc3 = 1\n", "names no parameter"),
    (lambda text: text + "rc2 = 1\n", "gives rc2 twice"),
    (lambda text: text.replace("rc2 = 1\n", "rc2 = -1\n"), "not positive"),
])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, edit, message):
    path = parameter_file(tmp_path)
    path.write_text(edit(path.read_text()))
    (tmp_path / "records.txt").write_text(model.Record().line() + "\n")
    done = subprocess.run([str(binary), f"+params={path}", "+records=records.txt", "+bits=bits.txt", "+cycles=64"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@pytest.mark.parametrize("arguments", [[], ["+params=none.txt"]])
def test_missing_parameter_file_stops_the_model(binary, tmp_path, arguments):
    (tmp_path / "records.txt").write_text(model.Record().line() + "\n")
    done = subprocess.run([str(binary), *arguments, "+records=records.txt", "+bits=bits.txt", "+cycles=64"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "sibstream_model" in done.stdout + done.stderr


# records

def test_bits_file_is_read_in_order(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 8000000000000001\n1 ffffffff00000000\n")
    bits = model.read_bits(path, 2, 64)
    assert bits[0, 0] == 1 and bits[0, -1] == 1 and np.all(bits[0, 1:-1] == -1)
    assert np.all(bits[1, :32] == 1) and np.all(bits[1, 32:] == -1)
    assert model.read_bits(path, 2, 40)[1].sum() == 32 - 8


@pytest.mark.parametrize("text, count", [
    ("0 800000000000000\n1 ffffffff00000000\n", 2),
    ("0 80000000000000zz\n1 ffffffff00000000\n", 2),
    ("1 8000000000000001\n0 ffffffff00000000\n", 2),
    ("0 8000000000000001\n", 2),
    ("", 1),
])
def test_garbled_bits_file_fails(tmp_path, text, count):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_bits(path, count, 64)


def test_records_keep_their_order_over_processes(binary, tmp_path):
    records = [model.Record(dc=level) for level in (-0.5, 0.5, 0.25, -0.25, 0.0)]
    bits = model.run_records(binary, parameter_file(tmp_path), records, cycles=2048, jobs=2)
    assert bits.mean(axis=1) == pytest.approx([-0.5, 0.5, 0.25, -0.25, 0.0], abs=5e-3)


def test_averaged_sndr_weighs_powers_not_decibels():
    n = np.arange(4096)
    tone = 0.5 * np.sin(2 * np.pi * 11 * n / 4096)
    noise = np.random.Generator(np.random.PCG64(1)).standard_normal((2, 4096))
    rows = np.stack([tone + 1e-3 * noise[0], tone + 1e-2 * noise[1]])
    signal, power = model.spectrum.band_powers(rows, 11)
    assert model.averaged_sndr_db(rows, 11) == pytest.approx(10 * math.log10(signal.mean() / power.mean()))
    assert model.averaged_sndr_db(rows, 11) < np.mean(10 * np.log10(signal / power)) - 3


# the binary shared by the benches

def test_shared_binary_is_the_build(binary):
    assert model.shared_binary(binary.parent.parent) == binary


def test_shared_binary_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no model binary"):
        model.shared_binary(tmp_path)


def test_shared_binary_from_other_sources_fails(binary, tmp_path):
    folder = tmp_path / "stale"
    (folder / "obj").mkdir(parents=True)
    (folder / "obj" / model.BINARY).write_bytes(binary.read_bytes())
    (folder / "sources.sha256").write_text("0" * 64 + "\n")
    with pytest.raises(MeasurementError, match="other sources"):
        model.shared_binary(folder)
