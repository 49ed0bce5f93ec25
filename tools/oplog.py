"""How ngspice reached a run's operating point, read from its log."""

import sys
from pathlib import Path

# 0 plain Newton, 1 gmin stepping, 2 source stepping, 3 the transient fallback
METHODS = (
    ("Transient op finished successfully", 3),
    ("Source stepping completed", 2),
    ("True gmin stepping completed", 1),
    ("Dynamic gmin stepping completed", 1),
)
SOLVED = ("Initial Transient Solution", "No. of Data Rows")


class LogError(Exception):
    pass


def operating_point_method(text):
    if not any(marker in text for marker in SOLVED):
        raise LogError("the log shows no solved operating point")
    for marker, method in METHODS:
        if marker in text:
            return method
    if "stepping failed" in text or "Transient op started" in text:
        raise LogError("a stepping failed and nothing completed")
    return 0


def main(argv):
    if len(argv) != 2:
        print("usage: oplog.py FOLDER", file=sys.stderr)
        return 2
    try:
        method = operating_point_method(Path(argv[1], "run.log").read_text(errors="replace"))
    except (LogError, OSError) as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    print(f"op_method = {method}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
