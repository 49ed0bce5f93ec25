"""A quick look at the modulator: one model record at its peak amplitude and its spectrum."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import spectrum  # noqa: E402
import spectrum_plot  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    parser.add_argument("--amplitude-db", type=float, default=-4.0)
    parser.add_argument("--jitter-ps", type=float, default=20.0)
    parser.add_argument("--out", default="build/model-spectrum")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        model.read_parameters(arguments.params)
        binary = model.build(out / "model")
        record = model.Record(amplitude=10 ** (arguments.amplitude_db / 20), seed=1, jitter_ps=arguments.jitter_ps)
        bits = model.run_records(binary, arguments.params, [record], folder=out / "records")[0]
        sndr = spectrum.sndr_db(bits, model.SIGNAL_BIN)
    except (ValueError, OSError) as error:
        print(f"model_spectrum: {error}", file=sys.stderr)
        return 1
    title = f"model, {arguments.amplitude_db:g} dBFS, {arguments.jitter_ps:g} ps, SNDR {sndr:.1f} dB"
    spectrum_plot.draw(bits, title, out / "spectrum.png")
    print(f"sndr_db = {sndr:.2f}  ({bits.size} cycles, one seed; spectrum in {out / 'spectrum.png'})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
