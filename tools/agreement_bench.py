"""Bitstream mean of the model against the transistors, same corner, input and reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bitstream  # noqa: E402
import block_params  # noqa: E402
import model  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

INPUT_FS = -0.8
PERIOD = 1 / 24e6
SETTLE = 32
WINDOW = 256


COSIM_IMAGE = ROOT / "build" / "cosim" / "sibstream_ctrl_cosim.vvp"
WAVES = " ".join(f"v(xdut.xmodulator.{name})" for name in ("x1p", "x1n", "x2p", "x2n", "d0", "d1", "d2", "d3"))


def circuit_deck(header, netlist, vin_fs=INPUT_FS, image=COSIM_IMAGE):
    """The dc transfer deck of the whole circuit and its control logic through the run's models and cells."""
    lines = [
        "sibstream agreement run, 32 cycles after reset then 256",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/fixture.spice"',
        ".option itl1=1000 rshunt=1e9",
        f'.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=100p',
        f".param vin_fs={vin_fs}",
        ".tran 2n {t_analog_release+290*ts}",
        ".meas tran vin_used param='vin_fs'",
        ".meas tran vdd_used param='vdd'",
        ".meas tran first_edge param='t_analog_release+ts/2+50p'",
        ".meas tran period param='ts'",
        ".control",
        "set xtrtol=7",
        f"save v(bs) {WAVES} v(ovl) v(xdut.xmodulator.rst)",
        "run",
        "rusage all",
        f"wrdata dctransfer.txt v(bs) {WAVES} v(ovl) v(xdut.xmodulator.rst)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_circuit(folder, header, netlist, vin_fs=INPUT_FS):
    """Transistor run into folder; its log is run.log, as bitstream.dctransfer expects."""
    folder = Path(folder)
    if not COSIM_IMAGE.is_file():
        raise MeasurementError(f"{COSIM_IMAGE} is missing (make netlist builds it)")
    deck = folder / "circuit.sp"
    deck.write_text(circuit_deck(header, netlist, vin_fs, COSIM_IMAGE))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    # ngspice runs on without the logic when vvp cannot load the image, and says so only in these lines
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted"
                                         r"|unable to open input file|mismatched xspice/co-simulator", log):
        raise MeasurementError(f"the transistor run in {folder} failed")
    return bitstream.dctransfer(folder)


def model_means(bits, x1, period=PERIOD, settle=SETTLE, window=WINDOW):
    """Raw and state-corrected bitstream means of one model record, in units of full scale.

    bits[k] is the decision of the (k+1)th rising edge after release and x1[k] the first integrator's
    output at that edge. The model's integrator does not invert, so x1 enters with its sign turned,
    and the window is read exactly as bitstream.dctransfer reads the transistor run.
    """
    taps = bitstream.FIR.size
    if bits.size < settle + window + 1 or x1.size < settle + window + 1:
        raise MeasurementError("the model record is shorter than the window")
    history = bits[settle - (taps - 1):settle + window]
    corrected = bitstream.corrected_mean(history, -x1[settle], -x1[settle + window], period,
                                         bitstream.integrator_time_constant())
    raw = float(np.mean(bits[settle:settle + window]))
    return raw, corrected


def run_model(folder, header, netlist, vin_fs=INPUT_FS):
    """Parameters from the blocks at the run's corner, then one model record from the same reset."""
    folder = Path(folder)
    parameters = block_params.measure(folder / "blocks", header, netlist)
    path = folder / "params.txt"
    model.write_parameters(path, parameters, comment="block simulations of this run")
    binary = model.shared_binary()
    record = model.Record(dc=vin_fs * bitstream.FULL_SCALE, seed=1, jitter_ps=0.0)
    bits, x1, _ = model.run_records(binary, path, [record], cycles=SETTLE + WINDOW + 1, folder=folder / "model",
                                    states=True)
    raw, corrected = model_means(bits[0], x1[0])
    return parameters, {"offset_pct": (raw - vin_fs) * 100, "offset_corrected_pct": (corrected - vin_fs) * 100}


def main():
    folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    try:
        parameters, modelled = run_model(folder, header, netlist)
        circuit = run_circuit(folder, header, netlist)
    except (MeasurementError, model.ParameterError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in circuit.items():
        print(f"circuit_{name} = {value:.6g}")
    for name, value in modelled.items():
        print(f"model_{name} = {value:.6g}")
    print(f"raw_error_pct = {abs(modelled['offset_pct'] - circuit['offset_pct']):.6g}")
    print(f"mean_error_pct = {abs(modelled['offset_corrected_pct'] - circuit['offset_corrected_pct']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
