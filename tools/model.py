"""Parameter file, build and record runner of the real-number model in model/."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "design"))
import spectrum  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

SOURCES = (ROOT / "model" / "sibstream.sv", ROOT / "model" / "record_bench.sv")
BINARY = "sibstream_record"
SHARED_BUILD = ROOT / "build" / "model"
LOOP_VALUES = ROOT / "spice" / "loop.spice"
TRIM_CODES = ROOT / "spice" / "trim.spice"

TS_NS = 1e9 / 24e6
N_FFT = 65536
SIGNAL_BIN = 227
TAPS = 4

# no leak and no excess delay in the ideal loop
IDEAL_GAIN_DB = 400.0

NAMES = (
    "ts_ns", "a1", "a1a2", "rc1", "rc2", "gain1_db", "gain2_db", "delay1_ns", "delay2_ns", "g",
    *(f"fir{i}_pos" for i in range(TAPS)), *(f"fir{i}_neg" for i in range(TAPS)),
    *(f"comp{i}_pos" for i in range(TAPS)), *(f"comp{i}_neg" for i in range(TAPS)),
    "offset_mv", "hysteresis_mv", "tcq_ns", "noise_nv_rthz", "trim1_code", "trim2_code",
)


class ParameterError(ValueError):
    pass


def checked(values, source):
    """The values as floats, with exactly the names of the table."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ParameterError(f"{source}: missing {missing or 'none'}, unknown {extra or 'none'}")
    result = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool):
            raise ParameterError(f"{source}: {name} is not a number: {value!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ParameterError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ParameterError(f"{source}: {name} is not finite")
        result[name] = number
    return result


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", body)
        if not match:
            raise ParameterError(f"{path} line {number} is not name = value: {body}")
        name, text = match.groups()
        if name in values:
            raise ParameterError(f"{path} gives {name} twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ParameterError(f"{path} line {number} holds no number: {body}") from None
    return checked(values, path)


def write_parameters(path, values, comment=None):
    values = checked(values, "the parameters to write")
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} = {values[name]:.12g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return values


def loop_values(path=LOOP_VALUES):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def typical_trim_codes(path=TRIM_CODES):
    codes = re.findall(r"trim_set==0 \? (\d+)", Path(path).read_text())
    if len(codes) != 2:
        raise ParameterError(f"{path} does not give both codes of trim_set 0")
    return [float(code) for code in codes]


def ideal_parameters(rc=1.0):
    """The normalised loop of spice/loop.spice: no leak, equal taps, ideal pulses, no offset, noise or delay."""
    import loop

    values = loop_values()
    ts = TS_NS * 1e-9
    g, c = loop.coefficients_from_values(values)
    parameters = {
        "ts_ns": TS_NS,
        "a1": ts / (values["rin"] * values["c1"]),
        "a1a2": ts**2 / (values["rin"] * values["c1"] * values["r12"] * values["c2"]),
        "rc1": rc,
        "rc2": rc,
        "gain1_db": IDEAL_GAIN_DB,
        "gain2_db": IDEAL_GAIN_DB,
        "delay1_ns": 0.0,
        "delay2_ns": 0.0,
        "g": g,
        "offset_mv": 0.0,
        "hysteresis_mv": 0.0,
        "tcq_ns": 0.0,
        "noise_nv_rthz": 0.0,
    }
    for i in range(TAPS):
        for polarity in ("pos", "neg"):
            parameters[f"fir{i}_{polarity}"] = float(loop.FIR[i])
            parameters[f"comp{i}_{polarity}"] = float(c[i])
    parameters["trim1_code"], parameters["trim2_code"] = typical_trim_codes()
    return checked(parameters, "ideal parameters")


def build(folder, jobs=1):
    """Verilator binary of the model and its record bench in folder; returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-j", str(jobs), "--no-sched-zero-delay", "--top-module", BINARY,
               "-Mdir", str(folder / "obj"), "-o", BINARY, *map(str, SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / BINARY
    if done.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"the model build in {folder} failed; see build.log")
    (folder / "sources.sha256").write_text(sources_digest() + "\n")
    return binary


def sources_digest():
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def shared_binary(folder=SHARED_BUILD):
    """The binary that make model built, refused where it is missing or older than the model's sources.

    The digest is of the sources' contents, since a copy of the project for a planted fault keeps no times.
    """
    folder = Path(folder)
    binary = folder / "obj" / BINARY
    stamp = folder / "sources.sha256"
    if not binary.is_file() or not stamp.is_file():
        raise MeasurementError(f"no model binary in {folder}; make model builds it")
    if stamp.read_text().strip() != sources_digest():
        raise MeasurementError(f"the model binary in {folder} was built from other sources; make model rebuilds it")
    return binary


def sine_phase(seed):
    return float(np.random.Generator(np.random.PCG64(seed)).uniform(0.0, 2.0 * np.pi))


@dataclass(frozen=True)
class Record:
    """One record: sine amplitude and dc level in volts differential, seed of the edges and noise, rms jitter.

    The sine is amplitude sin(2 pi bin t / cycles + phase), t in clock periods from the rising edge after
    which int_rst falls; bit k is the decision at t = k + 1. Without a phase, the seed draws one.
    """
    amplitude: float = 0.0
    dc: float = 0.0
    seed: int = 1
    jitter_ps: float = 0.0
    phase: float = None

    def line(self):
        phase = sine_phase(self.seed) if self.phase is None else self.phase
        return f"{self.seed:d} {self.jitter_ps:.9g} {self.dc:.15g} {self.amplitude:.15g} {phase:.15g}"


def read_bits(path, count, cycles):
    words = -(-cycles // 64)
    lines = Path(path).read_text().splitlines()
    if len(lines) != count:
        raise MeasurementError(f"{path} holds {len(lines)} records, not {count}")
    bits = np.empty((count, cycles), dtype=np.int8)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(index) or len(fields[1]) != 16 * words:
            raise MeasurementError(f"{path} record {index} is cut short or garbled")
        try:
            packed = np.frombuffer(bytes.fromhex(fields[1]), dtype=np.uint8)
        except ValueError:
            raise MeasurementError(f"{path} record {index} is not hexadecimal") from None
        bits[index] = 2 * np.unpackbits(packed)[:cycles].astype(np.int8) - 1
    return bits


def read_states(path, count, cycles):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape != (count * cycles, 4):
        raise MeasurementError(f"{path} holds {data.shape[0]} rows, not {count * cycles}")
    expected = np.column_stack([np.repeat(np.arange(count), cycles), np.tile(np.arange(cycles), count)])
    if not np.array_equal(data[:, :2], expected):
        raise MeasurementError(f"{path} rows are out of order")
    return data[:, 2].reshape(count, cycles), data[:, 3].reshape(count, cycles)


def run_chunk(binary, parameters_path, records, cycles, signal_bin, folder, states, reset_cycles):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "records.txt").write_text("".join(record.line() + "\n" for record in records))
    command = [str(Path(binary).resolve()), f"+params={Path(parameters_path).resolve()}", "+records=records.txt",
               "+bits=bits.txt", f"+cycles={cycles}", f"+bin={signal_bin}", f"+reset_cycles={reset_cycles}"]
    if states:
        command.append("+states=states.txt")
    return subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def run_records(binary, parameters_path, records, cycles=N_FFT, signal_bin=SIGNAL_BIN, folder=None,
                states=False, reset_cycles=4, jobs=1):
    """Bits (records, cycles) of +1 and -1, and x1 and x2 (volts) at each deciding edge when states is set.

    Records run one after another in each of jobs processes; a bench in CI keeps jobs at 1.
    """
    records = list(records)
    if not records:
        raise MeasurementError("no records to run")
    if not Path(parameters_path).is_file():
        raise ParameterError(f"no parameter file {parameters_path}")
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(folder) if folder is not None else Path(scratch)
        chunks = [records[start::jobs] for start in range(jobs) if records[start::jobs]]
        processes = [run_chunk(binary, parameters_path, chunk, cycles, signal_bin, base / f"records{index}",
                               states, reset_cycles) for index, chunk in enumerate(chunks)]
        outputs = [process.communicate()[0] for process in processes]
        for index, (process, output) in enumerate(zip(processes, outputs)):
            (base / f"records{index}" / "run.log").write_text(output)
            if process.returncode != 0:
                reasons = [line for line in output.splitlines() if "%Fatal" in line or "%Error" in line]
                raise MeasurementError(f"the model run in {base / f'records{index}'} failed: "
                                       f"{reasons[0] if reasons else 'no message'}")

        bits = np.empty((len(records), cycles), dtype=np.int8)
        x1 = np.empty((len(records), cycles)) if states else None
        x2 = np.empty((len(records), cycles)) if states else None
        for index, chunk in enumerate(chunks):
            rows = slice(index, None, jobs)
            bits[rows] = read_bits(base / f"records{index}" / "bits.txt", len(chunk), cycles)
            if states:
                x1[rows], x2[rows] = read_states(base / f"records{index}" / "states.txt", len(chunk), cycles)
    return (bits, x1, x2) if states else bits


def averaged_sndr_db(rows, signal_bin=SIGNAL_BIN):
    """SNDR of rows of one setting, signal and noise powers averaged over the rows before the ratio."""
    signal, noise = spectrum.band_powers(rows, signal_bin)
    if signal.mean() <= 0 or noise.mean() <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return 10 * math.log10(signal.mean() / noise.mean())


def main():
    parser = argparse.ArgumentParser(description="builds the model's record binary once for every bench")
    parser.add_argument("folder", nargs="?", default=str(SHARED_BUILD))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    try:
        print(build(arguments.folder, arguments.jobs))
    except (MeasurementError, OSError) as error:
        print(f"model build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
