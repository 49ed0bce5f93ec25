"""SNDR of several transistor records of the modulator bench from their summed powers, beside the model's."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402
from bitstream import read_parameters  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

TS = 1 / 24e6
SETTLE = 64
RELEASE = 4 * TS + 3e-9


def summed_sndr_db(rows, signal_bin):
    """SNDR of rows taken together: signal and noise powers summed over the rows before the ratio."""
    signal, noise = spectrum.band_powers(rows, signal_bin)
    if signal.sum() <= 0 or noise.sum() <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return 10 * math.log10(signal.sum() / noise.sum())


def transistor_record(folder):
    """Bits, signal bin, record length and input phase in degrees of one modulator run."""
    folder = Path(folder)
    given = read_parameters(folder / "run.log", ["signal_bin_used", "record_used", "phase_used"])
    text = (folder / "bits.txt").read_text().split()
    try:
        bits = np.array([int(word) for word in text])
    except ValueError:
        raise MeasurementError(f"{folder / 'bits.txt'} holds a value that is not a bit") from None
    if bits.size != int(given["record_used"]) or not np.all(np.abs(bits) == 1):
        raise MeasurementError(f"{folder / 'bits.txt'} does not hold {int(given['record_used'])} bits of +1 and -1")
    return bits, int(given["signal_bin_used"]), int(given["record_used"]), given["phase_used"]


def record_phase(phase_deg, signal_bin, record):
    """Phase of the input sine at the record's first decision, which integrates the half period before it."""
    frequency = signal_bin / (record * TS)
    start = (SETTLE + 4.5) * TS - RELEASE - TS / 2
    return (2 * math.pi * frequency * start + math.radians(phase_deg)) % (2 * math.pi)


def model_rows(parameters_path, phases, signal_bin, record, amplitude, folder, seeds=1, noise=False):
    """Model records at the same input phases after a settling record, jitter-free like a transient run.

    Without noise the model is as quiet as the transistors; with its measured noise, each seed starts a
    different trajectory, which shows how far one set of short records can fall from the mean.
    Rows are ordered seed, phase.
    """
    import model

    values = model.read_parameters(parameters_path)
    if not noise:
        values["noise_nv_rthz"] = 0.0
    Path(folder).mkdir(parents=True, exist_ok=True)
    used = Path(folder) / ("params_noise.txt" if noise else "params_quiet.txt")
    model.write_parameters(used, values, comment="noise as measured" if noise else "noise set to zero, as in a transistor transient")
    binary = model.build(Path(folder) / "model")
    records = [model.Record(amplitude=amplitude, seed=seed * len(phases) + index + 1, jitter_ps=0.0, phase=phase)
               for seed in range(seeds) for index, phase in enumerate(phases)]
    bits = model.run_records(binary, used, records, cycles=2 * record, signal_bin=2 * signal_bin,
                             folder=Path(folder) / "model")
    return bits[:, record:]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="run folders of the modulator bench")
    parser.add_argument("--params", help="parameter file of a model bench run at the same corner")
    parser.add_argument("--out", default="build/sndr-tt", help="folder for the model's records")
    arguments = parser.parse_args(argv)
    try:
        found = [transistor_record(folder) for folder in arguments.runs]
        if len({(bin_, record) for _, bin_, record, _ in found}) != 1:
            raise MeasurementError("the runs differ in signal bin or record length")
        _, signal_bin, record, _ = found[0]
        rows = np.stack([bits for bits, *_ in found])
        for folder, (bits, _, _, phase) in zip(arguments.runs, found):
            print(f"transistor record, input phase {phase:g} deg: {spectrum.sndr_db(bits, signal_bin):.2f} dB ({folder})")
        print(f"transistors, {len(found)} records, summed powers: {summed_sndr_db(rows, signal_bin):.2f} dB")
        if arguments.params:
            phases = [record_phase(phase, signal_bin, record) for *_, phase in found]
            modelled = model_rows(arguments.params, phases, signal_bin, record, 0.5, arguments.out)
            for phase, bits in zip(phases, modelled):
                print(f"model record, phase {math.degrees(phase):.1f} deg at the first bit: "
                      f"{spectrum.sndr_db(bits, signal_bin):.2f} dB")
            print(f"model, same records, summed powers: {summed_sndr_db(modelled, signal_bin):.2f} dB")
            seeds = 16
            noisy = model_rows(arguments.params, phases, signal_bin, record, 0.5, arguments.out, seeds, noise=True)
            sets = [summed_sndr_db(noisy[seed * len(phases):(seed + 1) * len(phases)], signal_bin)
                    for seed in range(seeds)]
            print(f"model with its measured noise, {seeds} seeds of the same records, summed powers: "
                  f"{summed_sndr_db(noisy, signal_bin):.2f} dB; one set of {len(phases)} records reads "
                  f"{np.mean(sets):.2f} dB on average, sigma {np.std(sets):.2f} dB, {min(sets):.2f} to {max(sets):.2f} dB")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"sndr_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
