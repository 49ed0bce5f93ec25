"""Peak SNDR of the real-number model with the parameters of the run's corner, at 0, 20 and 30 ps of jitter."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import block_params  # noqa: E402
import model  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

SEEDS = tuple(range(1, 9))
JITTERS_PS = (0.0, 20.0, 30.0)
DESIGN_JITTER_PS = 20.0

# half-dB steps around the peak, which is sharp
AMPLITUDES_DB = (-12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.5, -6.0, -5.5, -5.0, -4.5, -4.0, -3.5, -3.0, -2.0, -1.0)
FULL_SCALE = 1.0


def sweep_records(seeds=SEEDS, jitters=JITTERS_PS, amplitudes_db=AMPLITUDES_DB):
    """Records ordered jitter, amplitude, seed."""
    return [model.Record(amplitude=FULL_SCALE * 10 ** (level / 20), seed=seed, jitter_ps=jitter)
            for jitter in jitters for level in amplitudes_db for seed in seeds]


def sndr_table(bits, jitters=JITTERS_PS, amplitudes_db=AMPLITUDES_DB, seeds=SEEDS, signal_bin=model.SIGNAL_BIN):
    """SNDR in dB (jitter, amplitude), powers averaged over the seeds."""
    rows = np.asarray(bits).reshape(len(jitters), len(amplitudes_db), len(seeds), -1)
    return np.array([[model.averaged_sndr_db(rows[j, a], signal_bin) for a in range(len(amplitudes_db))]
                     for j in range(len(jitters))])


def figures(table, jitters=JITTERS_PS, amplitudes_db=AMPLITUDES_DB):
    """Peak SNDR and its amplitude at each jitter, and the jitter penalties against 0 ps."""
    jitters = list(jitters)
    for needed in (0.0, DESIGN_JITTER_PS, 30.0):
        if needed not in jitters:
            raise MeasurementError(f"the sweep holds no record at {needed:g} ps")
    table = np.asarray(table, dtype=float)
    if table.shape != (len(jitters), len(amplitudes_db)) or not np.all(np.isfinite(table)):
        raise MeasurementError("the SNDR table is incomplete")
    peaks = table.max(axis=1)
    at = {jitter: index for index, jitter in enumerate(jitters)}
    result = {
        "sndr_db": peaks[at[DESIGN_JITTER_PS]],
        "jitter_penalty_db": peaks[at[0.0]] - peaks[at[DESIGN_JITTER_PS]],
        "jitter_penalty_30ps_db": peaks[at[0.0]] - peaks[at[30.0]],
        "sndr_0ps_db": peaks[at[0.0]],
        "sndr_30ps_db": peaks[at[30.0]],
    }
    for jitter in (0.0, DESIGN_JITTER_PS, 30.0):
        result[f"peak_dbfs_{jitter:.0f}ps"] = float(amplitudes_db[int(np.argmax(table[at[jitter]]))])
    return result


def write_table(path, table, jitters=JITTERS_PS, amplitudes_db=AMPLITUDES_DB, seeds=SEEDS):
    lines = [f"# SNDR in dB of the model, {len(seeds)} seeds of {model.N_FFT} cycles, powers averaged over the seeds",
             "amplitude_dbfs " + " ".join(f"sndr_{jitter:.0f}ps_db" for jitter in jitters)]
    for index, level in enumerate(amplitudes_db):
        lines.append(f"{level:.1f} " + " ".join(f"{table[j, index]:.3f}" for j in range(len(jitters))))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER",
                                                                       "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"model_bench: {error} is not set, as it is in a signoff command bench", file=sys.stderr)
        return 1

    try:
        start = time.monotonic()
        extra = {}
        parameters = block_params.measure(folder, header, netlist, extra)
        blocks = time.monotonic()
        parameters_path = folder / "params.txt"
        model.write_parameters(parameters_path, parameters, "block simulations at this run's corner")
        for name, value in parameters.items():
            print(f"param_{name} = {value:.6g}")
        print(f"pulse_ns = {extra['pulse_ns']:.6g}")
        print(f"pulse_error_ps = {abs(extra['pulse_ns'] - parameters['ts_ns'] / 2) * 1e3:.4g}")

        binary = model.shared_binary()
        bits = model.run_records(binary, parameters_path, sweep_records(), folder=folder / "records")
        table = sndr_table(bits)
        write_table(folder / "sndr_table.txt", table)
        results = figures(table)
    except (ValueError, block_params.MeasurementError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    done = time.monotonic()
    print(f"model_bench: blocks {blocks - start:.0f} s, records and spectra {done - blocks:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
