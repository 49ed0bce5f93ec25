"""A copy of an extracted netlist with every capacitor scaled, for the stress runs."""

import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)(\s*)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def scale(text, factor):
    """The netlist text with each capacitor line's value times factor; other lines as they are."""
    if not factor > 0:
        raise NetlistError(f"the scale factor must be positive, not {factor}")
    lines = []
    count = 0
    for line in text.splitlines():
        if line[:1] in "cC":
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"capacitor line not understood: {line}")
            value = float(match[2]) * factor
            line = f"{match[1]}{value:.6g}{match[3]}"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError("the netlist holds no capacitor")
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) != 4:
        print("usage: scale_caps.py NETLIST FACTOR OUTPUT", file=sys.stderr)
        return 2
    try:
        text, count = scale(Path(argv[1]).read_text(), float(argv[2]))
    except (NetlistError, OSError, ValueError) as error:
        print(f"scale_caps: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[3]).write_text(f"* {count} capacitors scaled by {argv[2]} by tools/scale_caps.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
