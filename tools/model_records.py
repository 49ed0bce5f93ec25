"""Records of the model too long for CI: DC transfer, SNDR against amplitude and against jitter, with plots."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

SEEDS = tuple(range(1, 9))
DC_LEVELS = np.round(np.arange(-1.0, 1.0001, 0.01), 2)
DC_SETTLE = 32
DC_CYCLES = 4096
DESIGN_JITTER_PS = 20.0
SWEEP_AMPLITUDES_DB = np.arange(-40.0, -0.5, 1.0)
PEAK_AMPLITUDES_DB = np.arange(-7.0, -2.75, 0.5)
JITTERS_PS = np.arange(0.0, 40.1, 5.0)
CONTROL = ROOT / "rtl" / "sibstream_ctrl.sv"


def run_limit(path=CONTROL):
    """RUN_LIMIT of the control logic: a longer run of equal bits sets ovl."""
    match = re.search(r"parameter\s+int\s+unsigned\s+RUN_LIMIT\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise MeasurementError(f"{path} gives no RUN_LIMIT")
    return int(match[1])


def longest_run(bits):
    """Length of the longest run of equal values."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("no bits")
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate([[-1], edges, [bits.size - 1]])
    return int(np.diff(bounds).max())


def dc_transfer(binary, parameters, folder, jobs, limit):
    """Mean after settling, its error and the longest run at each DC level; ovl where the run passes the limit."""
    records = [model.Record(dc=level, seed=1, jitter_ps=DESIGN_JITTER_PS) for level in DC_LEVELS]
    bits = model.run_records(binary, parameters, records, cycles=DC_SETTLE + DC_CYCLES, folder=folder, jobs=jobs)
    rows = []
    for level, record in zip(DC_LEVELS, bits):
        mean = float(np.mean(record[DC_SETTLE:]))
        run = longest_run(record)
        rows.append((float(level), mean, (mean - level) * 100, run, int(run > limit)))
    return rows


def first_overload(rows):
    """Lowest positive and highest negative input at which ovl asserts; None where it never does."""
    positive = [level for level, *_, ovl in rows if ovl and level > 0]
    negative = [level for level, *_, ovl in rows if ovl and level < 0]
    return (min(positive) if positive else None), (max(negative) if negative else None)


def monotonic_until_overload(rows):
    """Whether the mean rises with the input over the inputs that do not set ovl on either side of zero."""
    high, low = first_overload(rows)
    kept = [(level, mean) for level, mean, *_ in rows
            if (high is None or level < high) and (low is None or level > low)]
    means = np.array([mean for _, mean in kept])
    return bool(np.all(np.diff(means) >= 0))


def sndr_sweep(binary, parameters, folder, jobs, amplitudes_db, jitters_ps):
    """SNDR in dB (jitter, amplitude), powers averaged over the seeds."""
    records = [model.Record(amplitude=10 ** (level / 20), seed=seed, jitter_ps=jitter)
               for jitter in jitters_ps for level in amplitudes_db for seed in SEEDS]
    bits = model.run_records(binary, parameters, records, folder=folder, jobs=jobs)
    rows = bits.reshape(len(jitters_ps), len(amplitudes_db), len(SEEDS), -1)
    return np.array([[model.averaged_sndr_db(rows[j, a]) for a in range(len(amplitudes_db))]
                     for j in range(len(jitters_ps))])


def transistor_points(folder):
    """(corner, input, signed error % FS) from the run logs of dctransfer runs under folder."""
    points = []
    for run in sorted(path for path in Path(folder).rglob("*") if path.is_dir()):
        match = re.match(r"(\w+?)_vin_fs_(-?[0-9.]+)$", run.name)
        text = "".join((run / name).read_text(errors="replace") for name in ("run.log", "post.log")
                       if (run / name).is_file())
        found = re.findall(r"(?m)^offset_pct\s*=\s*([-+0-9.eE]+)", text)
        if match and found:
            points.append((match[1], float(match[2]), float(found[-1])))
    if not points:
        raise MeasurementError(f"no dc transfer run with an offset under {folder}")
    return points


def plot_dc(transfers, points, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, rows in transfers.items():
        kept = [row for row in rows if not row[4]]
        axis.plot([row[0] for row in kept], [row[2] for row in kept], label=f"model, {corner}", linewidth=1)
    for corner in transfers:
        chosen = [(level, error) for name, level, error in points if name == corner]
        if chosen:
            axis.plot(*zip(*chosen), "o", markersize=4, label=f"transistors, {corner}")
    axis.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-2, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("mean - input (% FS)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_curves(x, curves, xlabel, path, limit=None):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for label, values in curves.items():
        axis.plot(x, values, marker=".", label=label, linewidth=1)
    if limit is not None:
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("SNDR (dB)")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", nargs="+", required=True, metavar="CORNER=FILE",
                        help="parameter files of model bench runs")
    parser.add_argument("--transistors", help="folder of dctransfer runs whose offsets are drawn beside the model")
    parser.add_argument("--out", default="build/model-records")
    parser.add_argument("--doc", help="folder for the plots")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        limit = run_limit()
        binary = model.build(out / "model")
        transfers, amplitude_curves, jitter_curves = {}, {}, {}
        for entry in arguments.params:
            corner, _, path = entry.partition("=")
            if not path:
                raise MeasurementError(f"{entry} is not CORNER=FILE")
            model.read_parameters(path)
            rows = dc_transfer(binary, path, out / corner / "dc", arguments.jobs, limit)
            transfers[corner] = rows
            high, low = first_overload(rows)
            print(f"{corner}: ovl from {high} FS and {low} FS (runs over {limit}), mean monotonic up to there: "
                  f"{monotonic_until_overload(rows)}, largest error inside -0.8 .. 0.8 FS "
                  f"{max(abs(row[2]) for row in rows if abs(row[0]) <= 0.8):.3f}% FS")
            (out / f"dc_transfer_{corner}.txt").write_text(
                "# input_fs mean_fs error_pct longest_run ovl\n"
                + "".join(f"{level:.2f} {mean:.6f} {error:.4f} {run} {ovl}\n" for level, mean, error, run, ovl in rows))

            table = sndr_sweep(binary, path, out / corner / "amplitude", arguments.jobs, SWEEP_AMPLITUDES_DB,
                               [DESIGN_JITTER_PS])
            amplitude_curves[f"{corner}, 20 ps"] = table[0]
            table = sndr_sweep(binary, path, out / corner / "jitter", arguments.jobs, PEAK_AMPLITUDES_DB, JITTERS_PS)
            jitter_curves[corner] = table.max(axis=1)
            print(f"{corner}: peak SNDR at " + ", ".join(f"{jitter:.0f} ps {peak:.2f} dB"
                                                         for jitter, peak in zip(JITTERS_PS, table.max(axis=1))))
            (out / f"sndr_{corner}.txt").write_text(
                "# amplitude_dbfs sndr_20ps_db\n"
                + "".join(f"{level:.1f} {value:.3f}\n" for level, value in zip(SWEEP_AMPLITUDES_DB,
                                                                                 amplitude_curves[f"{corner}, 20 ps"]))
                + "# jitter_ps peak_sndr_db over -7 to -3 dBFS\n"
                + "".join(f"{jitter:.0f} {peak:.3f}\n" for jitter, peak in zip(JITTERS_PS, jitter_curves[corner])))
        points = transistor_points(arguments.transistors) if arguments.transistors else []
        doc = Path(arguments.doc) if arguments.doc else out
        doc.mkdir(parents=True, exist_ok=True)
        plot_dc(transfers, points, doc / "model_dc_transfer.png")
        plot_curves(SWEEP_AMPLITUDES_DB, amplitude_curves, "input amplitude (dBFS)", doc / "model_sndr_amplitude.png",
                    limit=66)
        plot_curves(JITTERS_PS, jitter_curves, "rms clock jitter (ps)", doc / "model_sndr_jitter.png", limit=66)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
