"""Input-referred noise density of the model bench's .noise runs, as a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_params  # noqa: E402

BAND = 250e3


def inband_uv(frequency, density):
    """rms over 10 Hz to the band edge, in uV, from a density in V/sqrt(Hz)."""
    inside = (frequency >= 10) & (frequency <= BAND)
    if np.count_nonzero(inside) < 2:
        raise block_params.MeasurementError("the noise run does not cover the band")
    squared, band = density[inside] ** 2, frequency[inside]
    power = np.sum((squared[1:] + squared[:-1]) / 2 * np.diff(band))
    return float(np.sqrt(power) * 1e6)


def main(argv):
    if len(argv) < 3:
        print("usage: noise_plot.py PNG CORNER=NOISE_TABLE ...", file=sys.stderr)
        return 2
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    try:
        for entry in argv[2:]:
            corner, _, path = entry.partition("=")
            table = block_params.read_table(path)
            frequency = np.real(table["frequency"])
            density = np.abs(table["inoise_spectrum"])
            axis.loglog(frequency, density * 1e9, linewidth=1,
                        label=f"{corner}, {inband_uv(frequency, density):.1f} uV in band")
    except (block_params.MeasurementError, KeyError, OSError) as error:
        print(f"noise_plot: {error}", file=sys.stderr)
        return 1
    axis.axvline(BAND, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
