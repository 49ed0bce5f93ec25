"""Icarus image of sibstream_ctrl for ngspice's d_cosim, from its synthesised netlist or its RTL."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from logic_bench import BenchError, cell_library, synthesise  # noqa: E402

WRAPPER = ROOT / "rtl" / "sibstream_ctrl_cosim.sv"
RTL = ROOT / "rtl" / "sibstream_ctrl.sv"
TOP = "sibstream_ctrl_cosim"


def build(folder, rtl=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if rtl:
        sources = [RTL]
    else:
        liberty, cell_models = cell_library()
        synthesise(folder, liberty)
        sources = [folder / "netlist.v"] + cell_models

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(WRAPPER)] + [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {done.returncode} (log {folder / 'iverilog.log'})")
    return image


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--rtl", action="store_true", help="compile the RTL instead of the synthesised netlist")
    arguments = parser.parse_args()
    try:
        image = build(arguments.folder, arguments.rtl)
    except (BenchError, OSError) as error:
        print(f"cosim build failed: {error}", file=sys.stderr)
        return 1
    print(image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
