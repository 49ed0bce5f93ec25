"""Spectrum of the modulator bench's bitstream, as a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bitstream  # noqa: E402
import spectrum  # noqa: E402

SAMPLE_RATE = 24e6


def draw(bits, title, path):
    window = spectrum.window(bits.size)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    full_scale = (bits.size * window.mean() / 2) ** 2
    frequency = np.arange(power.size) * SAMPLE_RATE / bits.size

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.7)
    axes.axvline(250e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: spectrum_plot.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    found = sorted(Path(argv[1]).rglob("bits.txt"))
    if not found:
        print(f"spectrum_plot: no bits.txt under {argv[1]}", file=sys.stderr)
        return 1
    try:
        bits = np.loadtxt(found[0], ndmin=1)
        signal_bin = int(bitstream.read_parameters(found[0].parent / "run.log", ["signal_bin_used"])["signal_bin_used"])
        sndr = spectrum.sndr_db(bits, signal_bin)
    except (ValueError, OSError) as error:
        print(f"spectrum_plot: {error}", file=sys.stderr)
        return 1
    draw(bits, f"{bits.size} cycles, SNDR {sndr:.1f} dB", argv[2])
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
