"""Refreshes the copies of ota1 and ota2 in the common-mode loop bench from the netlisted cells.

Each copy is the cell with the gate of its cmfb sense transistor XMC1 moved from the net sense to a
pin of its own, so that the bench can cut the loop there.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmfb_loop.sp"
CELLS = ("ota1", "ota2")


class CopyError(Exception):
    pass


def block(text, name):
    """The lines of .subckt name through its .ends, or None."""
    match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends[^\n]*", text)
    return match.group(0) if match else None


def cut(text, cell):
    found = block(text, cell)
    if found is None:
        raise CopyError(f"no subcircuit {cell}")
    lines = [line for line in found.splitlines() if line.strip() and not line.startswith("*")]
    header, devices, end = lines[0].split(), lines[1:-1], lines[-1]
    gates = [line for line in devices if line.split()[0].upper() == "XMC1"]
    if len(gates) != 1 or gates[0].split()[2] != "sense":
        raise CopyError(f"{cell} has no sense transistor XMC1 with its gate on sense")
    moved = []
    for line in devices:
        fields = line.split()
        if fields[0].upper() == "XMC1":
            fields[2] = "gate"
        moved.append(" ".join(fields))
    return "\n".join([" ".join([".subckt", f"{cell}_cut", *header[2:], "sense", "gate"]), *moved, end.split()[0]])


def refreshed(bench_text, netlists):
    for cell in netlists:
        old = block(bench_text, f"{cell}_cut")
        if old is None:
            raise CopyError(f"the bench holds no {cell}_cut")
        bench_text = bench_text.replace(old, cut(netlists[cell], cell))
    return bench_text


def main(argv):
    netlists = {}
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            print(f"cmfb_copy: {path} is missing; run make netlist", file=sys.stderr)
            return 1
        netlists[cell] = path.read_text()
    try:
        text = refreshed(BENCH.read_text(), netlists)
    except CopyError as error:
        print(f"cmfb_copy: {error}", file=sys.stderr)
        return 1
    BENCH.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
