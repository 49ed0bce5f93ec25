"""Bench of the control logic: the self-checking bench around the model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

RTL = ROOT / "rtl" / "sibstream_ctrl.sv"
MODEL = ROOT / "model" / "sibstream.sv"
MODEL_BENCH = ROOT / "benches" / "logic_model.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
TOP = "sibstream_ctrl"
RC_VALUES = (0.936, 1.0, 1.064)
MAX_CORES = 3


class BenchError(Exception):
    pass


def cell_library():
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = root / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    models = [root / "verilog" / "sg13g2_stdcell.v", root / "verilog" / "sg13g2_udp.v"]
    for path in [liberty] + models:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return liberty, models


def figure(text, name, pattern=r"\d+"):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log gives {name} {len(found)} times")
    if not re.fullmatch(pattern, found[0]):
        raise BenchError(f"{name} reads {found[0]!r}")
    return found[0]


def parse_reset(text):
    """Counts and trace of one reset test run; every line must be there and whole."""
    values = {name: int(figure(text, name)) for name in ("checks", "unknowns", "releases", "overloads")}
    values["trace"] = figure(text, "trace", r"[0-9a-fA-F]{8}").lower()
    if values["checks"] == 0 or values["releases"] == 0 or values["overloads"] == 0:
        raise BenchError("the reset test checked nothing, or saw no release or overload")
    return values


def reset_unknowns(rtl, netlist):
    """Unknown outputs of the RTL and the netlist together; where neither has any, both must take the same course."""
    if rtl["checks"] != netlist["checks"]:
        raise BenchError(f"the netlist made {netlist['checks']} checks and the RTL {rtl['checks']}")
    for name in ("releases", "overloads", "trace"):
        if rtl["unknowns"] == 0 and netlist["unknowns"] == 0 and rtl[name] != netlist[name]:
            raise BenchError(f"the netlist and the RTL differ in {name}: {netlist[name]} against {rtl[name]}")
    return rtl["unknowns"] + netlist["unknowns"]


def parse_failures(text):
    return int(figure(text, "failures"))


def parse_runs(text):
    """Longest runs of each record of the model alone: (label, seed, after release, later)."""
    records = []
    for line in text.splitlines():
        if not line.startswith("runs "):
            continue
        match = re.fullmatch(r"runs (.+) seed (\d+): (\d+) after release, (\d+) later\s*", line)
        if not match:
            raise BenchError(f"a run record does not parse: {line!r}")
        records.append((match.group(1), int(match.group(2)), int(match.group(3)), int(match.group(4))))
    if not records:
        raise BenchError("the log holds no run records")
    return records


def run_summary(records):
    """Longest run at plus and minus 0.8 FS, and the shortest of the longest runs of each record at 0.9 FS
    and of the -1 dBFS sine, which must trip the limit."""
    groups = {"0p8_fs": ("+0.80 FS", "-0.80 FS"), "0p9_fs": ("+0.90 FS", "-0.90 FS"), "sine": ("-1 dBFS sine",)}
    longest = {}
    for name, labels in groups.items():
        runs = [max(release, later) for label, _, release, later in records if label in labels]
        if not runs:
            raise BenchError(f"no run record of {' or '.join(labels)}")
        longest[name] = runs
    return {"longest_run_0p8_fs": max(longest["0p8_fs"]),
            "least_longest_run_0p9_fs": min(longest["0p9_fs"]),
            "least_longest_run_sine": min(longest["sine"])}


def parse_cells(text):
    """Cell count of the synthesised netlist, from Yosys' stat."""
    found = re.findall(r"(?m)^\s+(\d+)\s+(?:[-+\d.eE]+\s+)?cells\s*$", text)
    if not found:
        raise BenchError("the synthesis log gives no cell count")
    return int(found[-1])


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(folder, log).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log}):\n{tail}")
    return text


def cores():
    return max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))


def synthesise(folder, liberty):
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$*",
        f"stat -liberty {liberty}",
        "write_verilog -noattr netlist.v",
    ])
    Path(folder, "synth.ys").write_text(script + "\n")
    run(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "synth.out")
    return parse_cells(Path(folder, "synth.log").read_text())


def reset_test(folder, name, sources):
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", str(RESET_BENCH)] + [str(path) for path in sources],
        folder, f"{name}_compile.log")
    text = run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    return parse_reset(text)


def model_bench(folder):
    from model import ideal_parameters, write_parameters

    run(["verilator", "--binary", "--timing", "-j", str(cores()), "--timescale", "1ns/1ps",
         "--x-initial", "unique", "--x-assign", "unique", "-Wno-fatal", "--top-module", "logic_model",
         "-o", "logic_model", str(MODEL_BENCH), str(MODEL), str(RTL)], folder, "verilator.log")
    binary = Path(folder, "obj_dir", "logic_model")
    if not binary.is_file():
        raise BenchError("Verilator built no bench")

    failures = {}
    records = []
    for index, rc in enumerate(RC_VALUES):
        params = Path(folder, f"ideal_rc{rc:.3f}.txt")
        write_parameters(params, ideal_parameters(rc))
        text = run([str(binary), f"+params={params.name}", f"+verilator+seed+{index + 1}",
                    "+verilator+rand+reset+2"], folder, f"model_rc{rc:.3f}.log")
        failures[rc] = parse_failures(text)
        records += parse_runs(text)
    return failures, run_summary(records)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    folder = Path(folder).resolve()
    liberty, cell_models = cell_library()

    cells = synthesise(folder, liberty)
    rtl = reset_test(folder, "reset_rtl", [RTL])
    netlist = reset_test(folder, "reset_netlist", [folder / "netlist.v"] + cell_models)
    unknowns = reset_unknowns(rtl, netlist)

    failures, runs = model_bench(folder)

    print("the logic has no process corner; the model runs with ideal parameters at trimmed RC "
          + ", ".join(f"{rc:g}" for rc in RC_VALUES))
    for name, value in runs.items():
        print(f"{name} = {value}")
    print(f"netlist_cells = {cells}")
    print(f"reset_unknowns_rtl = {rtl['unknowns']}")
    print(f"reset_unknowns_netlist = {netlist['unknowns']}")
    for rc, count in failures.items():
        print(f"failures_rc_{rc * 1000:.0f} = {count}")
    print(f"failures = {sum(failures.values())}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, ImportError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
