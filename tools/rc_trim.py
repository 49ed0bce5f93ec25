"""Integrator RC products against their nominal, and the trim code search at 27 C."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = {"integ1": 380e-9, "integ2": 76e-9}
DRIVE = {"integ1": 0.2, "integ2": 0.1}
WINDOW = {"integ1": (40e-9, 140e-9), "integ2": (20e-9, 60e-9)}
RELEASE = 20e-9
CODES = range(8)
PASSIVES = {0: "typ", 1: "wcs", 2: "bcs"}


class MeasurementError(Exception):
    pass


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def trim_sources(name, code):
    lines = []
    for bit, value in enumerate(bits(code)):
        lines.append(f"v{name}_t{bit} {name}_t{bit} 0 {{vdd*{value}}}")
        lines.append(f"v{name}_t{bit}b {name}_t{bit}b 0 {{vdd*{1 - value}}}")
    return lines


def trim_pins(name):
    return " ".join(f"{name}_t{bit}" for bit in range(3)) + " " + " ".join(f"{name}_t{bit}b" for bit in range(3))


def first_integrator(name, code):
    """rin from its own 50 ohm source into integ1, its output into r12 and a second integrator held in reset.

    The dac taps and the compensation resistors end on a 0.6 V source, as on shorted dac pairs.
    """
    taps = " ".join(["mid"] * 8)
    return [
        f"* integ1, code {code}",
        f"xbias_{name} vdd vss {name}_ibias vrefp vrefn {name}_ib {name}_ibload {name}_vcm bias",
        f"i_{name} vbias_s {name}_ibias 10u",
        f"rsource_{name}_p in1p_s {name}_inp 50",
        f"rsource_{name}_n in1n_s {name}_inn 50",
        f"xcore_{name} vss {name}_inp {name}_inn {name}_sp {name}_sn {taps} dac_core",
        f"x_{name} vdd vss {name}_ib {name}_vcm {name}_sp {name}_sn {name}_xp {name}_xn rstb {trim_pins(name)} integ1",
        f"xr12p_{name} {name}_xp {name}_lp vss rppd w=1u l={{r12_l}} b=0 m=1",
        f"xr12n_{name} {name}_xn {name}_ln vss rppd w=1u l={{r12_l}} b=0 m=1",
        f"xload_{name} vdd vss {name}_ibload {name}_vcm {name}_lp {name}_ln {name}_lxp {name}_lxn vss "
        f"vss vss vss vdd vdd vdd integ2",
        *trim_sources(name, code),
    ]


def second_integrator(name, code):
    """r12 from its own 50 ohm source into integ2, with the compensation resistors to the common mode.

    Each instance has a source resistor of its own; eight inputs on one 50 ohm resistor would read 2 to 4% slow.
    """
    comp = []
    for tap in range(4):
        comp.append(f"xcp{tap}_{name} {name}_sp mid vss rppd w=1u l={{rcomp{tap}_l}} b=0 m=1")
        comp.append(f"xcn{tap}_{name} {name}_sn mid vss rppd w=1u l={{rcomp{tap}_l}} b=0 m=1")
    return [
        f"* integ2, code {code}",
        f"xbias_{name} vdd vss {name}_ibias vrefp vrefn {name}_ibspare {name}_ib {name}_vcm bias",
        f"i_{name} vbias_s {name}_ibias 10u",
        f"rsource_{name}_p in2p_s {name}_inp 50",
        f"rsource_{name}_n in2n_s {name}_inn 50",
        f"xr12p_{name} {name}_inp {name}_sp vss rppd w=1u l={{r12_l}} b=0 m=1",
        f"xr12n_{name} {name}_inn {name}_sn vss rppd w=1u l={{r12_l}} b=0 m=1",
        *comp,
        f"x_{name} vdd vss {name}_ib {name}_vcm {name}_sp {name}_sn {name}_xp {name}_xn rstb {trim_pins(name)} integ2",
        f"cload_{name} {name}_xp {name}_xn 30f",
        *trim_sources(name, code),
    ]


def deck(header, netlist, codes, temp=None):
    """codes: {"integ1": [codes], "integ2": [codes]}."""
    lines = ["integrator rc products", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f'.include "{netlist}"', f'.include "{ROOT}/spice/loop.spice"', f'.include "{ROOT}/spice/integrator.spice"']
    lines += [
        "vsupply vdd 0 {vdd}", "vground vss 0 0", "vbias_supply vbias_s 0 {vdd}",
        "vrefp_src vrefp 0 1.0", "vrefn_src vrefn 0 0.2", "vmid_src mid 0 0.6",
        f"vrst rst_s 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 100e-12} 0)", "rrst rst_s rst 50",
        f"vrstb rstb_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {{vdd}})", "rrstb rstb_s rstb 50",
        f"vin1p in1p_s 0 {0.6 + DRIVE['integ1'] / 2}", f"vin1n in1n_s 0 {0.6 - DRIVE['integ1'] / 2}",
        f"vin2p in2p_s 0 {0.6 + DRIVE['integ2'] / 2}", f"vin2n in2n_s 0 {0.6 - DRIVE['integ2'] / 2}",
    ]
    measures = []
    for kind, chosen in codes.items():
        for code in chosen:
            name = f"{kind}_c{code}"
            lines += (first_integrator if kind == "integ1" else second_integrator)(name, code)
            start, stop = WINDOW[kind]
            for label, when in (("a", start), ("b", stop)):
                for side in ("p", "n"):
                    measures.append(f".meas tran {name}_{label}{side} find v({name}_x{side}) at={RELEASE + when:.4g}")
    lines += measures
    lines += [f".tran 0.5n {RELEASE + 160e-9:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, tag):
    path = Path(folder) / f"{tag}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (Path(folder) / f"{tag}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise MeasurementError(f"ngspice failed in {path}")
    return log


def products(log, codes):
    """RC of each integrator and code, from the slope of its output ramp."""
    found = {}
    for kind, chosen in codes.items():
        start, stop = WINDOW[kind]
        for code in chosen:
            name = f"{kind}_c{code}"
            values = []
            for label in ("a", "b"):
                sides = []
                for side in ("p", "n"):
                    match = re.search(rf"(?m)^{name}_{label}{side}\s*=\s*([-+0-9.eE]+)", log)
                    if not match:
                        raise MeasurementError(f"no measure of {name}_{label}{side}")
                    sides.append(float(match[1]))
                values.append(sides[0] - sides[1])
            swing = abs(values[1] - values[0])
            if swing == 0:
                raise MeasurementError(f"{name} does not integrate")
            found[(kind, code)] = DRIVE[kind] * (stop - start) / swing
    return found


def choose(found):
    """The code of each integrator whose RC lies closest to its nominal."""
    chosen = {}
    for kind in NOMINAL:
        errors = {code: abs(rc / NOMINAL[kind] - 1) for (name, code), rc in found.items() if name == kind}
        if not errors:
            raise MeasurementError(f"no code of {kind} was measured")
        chosen[kind] = min(errors, key=errors.get)
    return chosen


def error_pct(found, chosen):
    """The worse of the two integrators' RC error, in percent."""
    return max(abs(found[(kind, code)] / NOMINAL[kind] - 1) * 100 for kind, code in chosen.items())


def bench():
    folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    every = {kind: list(CODES) for kind in NOMINAL}
    search = products(simulate(folder, deck(header, netlist, every, temp=27), "search"), every)
    chosen = choose(search)
    at_corner = {kind: [code] for kind, code in chosen.items()}
    found = products(simulate(folder, deck(header, netlist, at_corner), "corner"), at_corner)
    print(f"trim1_code = {chosen['integ1']}")
    print(f"trim2_code = {chosen['integ2']}")
    for kind, code in chosen.items():
        print(f"{kind}_rc_ns = {found[(kind, code)] * 1e9:.5g}")
    print(f"error_pct = {error_pct(found, chosen):.4g}")


def kit_header(passives):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_{passives}",
                      f".lib {models}/cornerCAP.lib cap_{passives}", ".temp 27", ".param vdd=1.2", ""])


def write_trim(folder, netlist):
    """The 27 C search for each passive set with typical transistors at 1.2 V, as production test picks the codes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
                                       + "set num_threads=1\n")
    every = {kind: list(CODES) for kind in NOMINAL}
    codes = {}
    for trim_set, passives in PASSIVES.items():
        header = folder / f"header_{passives}.spice"
        header.write_text(kit_header(passives))
        found = products(simulate(folder, deck(header, netlist, every), f"search_{passives}"), every)
        codes[trim_set] = choose(found)
        for kind in NOMINAL:
            ratios = " ".join(f"{found[(kind, code)] / NOMINAL[kind]:.4f}" for code in CODES)
            print(f"{passives} {kind} rc/nominal for codes 0 to 7: {ratios}")
    lines = ["* generated by tools/rc_trim.py (make trim): codes chosen at 27 C for each passive set; do not edit"]
    for number, kind in ((1, "integ1"), (2, "integ2")):
        values = [codes[trim_set][kind] for trim_set in PASSIVES]
        lines.append(f".param trim{number}_code={{trim_set==0 ? {values[0]} : trim_set==1 ? {values[1]} : {values[2]}}}")
    (ROOT / "spice/trim.spice").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", metavar="FOLDER", help="run the search for each passive set and write spice/trim.spice")
    parser.add_argument("--netlist", help="cells for --write")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            write_trim(arguments.write, Path(arguments.netlist).resolve())
        else:
            bench()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"rc_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
