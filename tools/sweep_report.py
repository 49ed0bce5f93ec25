"""Table of a sweep of signoff sim runs outside CI, every stop and fallback included."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oplog  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.eE+-]*)\s*$", re.MULTILINE)
STOP = re.compile(r"(Timestep too small.*|Error:.*|doAnalyses:.*)", re.IGNORECASE)
METHOD = {0: "Newton", 1: "gmin stepping", 2: "source stepping", 3: "transient fallback"}


def run_figures(folder):
    """Figures that the deck and its post script printed, with the operating point and any stop."""
    log = folder / "run.log"
    if not log.exists():
        log = folder / "command.log"
    if not log.exists():
        return {"status": "no log"}, {}
    text = log.read_text(errors="replace")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    post = folder / "post.log"
    if post.exists():
        figures.update({name: float(value) for name, value in FIGURE.findall(post.read_text(errors="replace"))})
    stop = STOP.search(text)
    try:
        method = METHOD[oplog.operating_point_method(text)]
    except oplog.LogError as error:
        method = "searches" if log.name == "command.log" else f"none ({error})"
    status = f"stopped: {stop.group(1).strip()[:90]}" if stop else "completed"
    return {"status": status, "operating point": method}, figures


def runs(root):
    """(bench, run, folder) for every run folder below root."""
    folders = {log.parent for pattern in ("**/spec/*/*/run.log", "**/spec/*/*/command.log") for log in Path(root).glob(pattern)}
    for folder in sorted(folders):
        yield folder.parent.name, folder.name, folder


def table(root, title, keep):
    rows = []
    stops = 0
    for bench, run, folder in runs(root):
        state, figures = run_figures(folder)
        stops += state["status"] != "completed"
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in keep if name in figures) or "none"
        rows.append((bench, run, state["status"], state.get("operating point", ""), shown))
    if not rows:
        raise SystemExit(f"{root}: no run folders")
    lines = [title, "=" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - bench", "     - run", "     - status", "     - operating point", "     - figures"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n", stops


def main(argv):
    if len(argv) < 4:
        print("usage: sweep_report.py ROOT TITLE FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    text, stops = table(argv[1], argv[2], argv[3:])
    sys.stdout.write(text)
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
