import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extract_netlist  # noqa: E402

SCHEMATIC = """** sch_path: amp.sch
.subckt amp vdd vss in out
*.iopin vdd
XM1 out in tail vss sg13_lv_nmos w=30u l=1u ng=3 m=1
XM2 tail bias vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XR1 out mid vss rppd w=1e-6 l=20e-6 m=1 b=0
XC1 mid vdd cap_cmim w=5e-6 l=5e-6 m=2
.ends
"""

MAGIC = """* NGSPICE file created from amp_flat.ext - technology: ihp-sg13g2

.subckt amp_flat vdd vss in out
X0 out in xm2.D0 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u
X1 xm2.D0 in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 out in xm2.D0 vss sg13_lv_nmos ad=3.4p pd=20.68u
+ as=1.9p ps=10.38u w=10u l=1u
X3 xm2.D0 xm2.G vss vss sg13_lv_nmos ad=1.2p pd=6.6u as=0.8p ps=4.4u w=4u l=2u M=2
X4 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u
X5 out xr1_0.R2 vss rppd l=10u w=1u
X6 xc1_00.C1 xr1_0.R2 vss rppd l=10u w=1u
X7 xc1_00.C1 vdd cap_cmim l=5u w=5u
X8 xc1_00.C1 vdd cap_cmim l=5u w=5u
C0 out vss 2.5f
C1 in out 0.4f
C2 out in 0.1f
C3 a_100_n200# vss 20f $ **FLOATING
C4 xm2.G vss 0
C5 a_100_n200# xc1_00.C1 0.7f
C6 in xc1_00.C1 1.5f
.ends
"""

EXPECTED = """* amp, extracted by Magic, fingers merged by schematic device
.subckt amp vdd vss in out
XM1 out in tail vss sg13_lv_nmos w=30u l=1u ng=3 ad=8.7p as=5.7p pd=51.74u ps=31.14u
XM2 tail bias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=2.4p as=1.6p pd=13.2u ps=8.8u
XR1 out n_xr1_0_r2 vss rppd l=10u w=1u
XR2 mid n_xr1_0_r2 vss rppd l=10u w=1u
XC1 mid vdd cap_cmim l=5u w=5u
XC2 mid vdd cap_cmim l=5u w=5u
C0 in mid 1.5e-15
C1 in vss 5e-16
C2 mid vss 7e-16
C3 out vss 3e-15
.ends amp
"""


def test_fingers_merge_into_schematic_devices():
    text, summary = extract_netlist.rewrite(MAGIC, SCHEMATIC)
    assert text == EXPECTED
    assert "2 MOS" in summary and "1 shorted dummies dropped" in summary
    assert "20.0 fF on resistor bodies left out" in summary


def test_core_coupling_is_lumped():
    schematic = SCHEMATIC.replace("amp", "dac_core")
    text = extract_netlist.rewrite(MAGIC.replace("amp_flat", "dac_core_flat"), schematic)[0]
    assert "C0 in vss 2e-15\nC1 mid vss 2.2e-15\nC2 out vss 3e-15\n" in text


def test_reversed_finger_keeps_its_areas_on_the_right_side():
    # X1 is the reversed finger of XM1, so its ad belongs to the source side
    merged = extract_netlist.rewrite(MAGIC.replace("X1 xm2.D0 in out vss sg13_lv_nmos ad=1.9p",
                                                   "X1 xm2.D0 in out vss sg13_lv_nmos ad=9.9p"),
                                     SCHEMATIC)[0]
    assert "XM1 out in tail vss sg13_lv_nmos w=30u l=1u ng=3 ad=8.7p as=13.7p" in merged


def test_schematic_drain_side_is_kept():
    swapped = SCHEMATIC.replace("XM1 out in tail vss", "XM1 tail in out vss")
    merged = extract_netlist.rewrite(MAGIC, swapped)[0]
    assert "XM1 tail in out vss sg13_lv_nmos w=30u l=1u ng=3 ad=5.7p as=8.7p pd=31.14u ps=51.74u" in merged


def test_missing_finger_fails():
    short = MAGIC.replace("X2 out in xm2.D0 vss sg13_lv_nmos ad=3.4p pd=20.68u\n+ as=1.9p ps=10.38u w=10u l=1u\n", "")
    with pytest.raises(extract_netlist.NetlistError, match="XM1"):
        extract_netlist.rewrite(short, SCHEMATIC)


def test_missing_schematic_device_fails():
    extra = SCHEMATIC.replace(".ends", "XM3 out bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends")
    with pytest.raises(extract_netlist.NetlistError, match="XM3"):
        extract_netlist.rewrite(MAGIC, extra)


def test_garbled_input_fails():
    with pytest.raises(extract_netlist.NetlistError):
        extract_netlist.rewrite(MAGIC.replace(".ends", ""), SCHEMATIC)
    with pytest.raises(extract_netlist.NetlistError):
        extract_netlist.rewrite(MAGIC.replace("w=4u", "w=four"), SCHEMATIC)
    with pytest.raises(extract_netlist.NetlistError, match="ports"):
        extract_netlist.rewrite(MAGIC.replace("vdd vss in out", "vdd vss in"), SCHEMATIC)
    with pytest.raises(extract_netlist.NetlistError, match="no devices"):
        extract_netlist.rewrite(".subckt amp_flat vdd vss in out\nC0 out vss 1f\n.ends\n", SCHEMATIC)


def test_missing_input_fails(tmp_path):
    schematic = tmp_path / "amp.spice"
    schematic.write_text(SCHEMATIC)
    out = tmp_path / "out.spice"
    script = Path(extract_netlist.__file__)
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(schematic), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def test_open_net_fails():
    # the gate of XM2 drawn in two pieces, each labelled by a finger of its own
    opened = MAGIC.replace("X3 xm2.D0 xm2.G vss vss", "X3 xm2.D0 xm2_b.G vss vss").replace(
        "C4 xm2.G vss 0", "C4 xm2.G vss 0\nX9 xm2.D0 xm2.G vss vss sg13_lv_nmos w=1u l=2u")
    with pytest.raises(extract_netlist.NetlistError, match="open"):
        extract_netlist.rewrite(opened, SCHEMATIC)


def test_lumped_capacitance_does_not_depend_on_capacitor_order():
    # Magic writes its coupling capacitors in an order that changes from run to run; a sum in
    # that order moves the last bits (0.1 + 0.2 + 0.3 and 0.3 + 0.2 + 0.1 differ in floating point)
    values = [0.1e-15, 0.2e-15, 0.3e-15, 0.07e-15, 0.011e-15, 0.3e-15, 0.13e-15]
    capacitors = [extract_netlist.Element(f"C{k}", ["out", "in"], "C", value=value) for k, value in enumerate(values)]
    capacitors.append(extract_netlist.Element("C9", ["out", "a_1_2#"], "C", value=0.3e-15))
    capacitors.append(extract_netlist.Element("C10", ["a_1_2#", "a_3_4#"], "C", value=0.7e-15))
    connected = {"out", "in", "vss"}
    forward = extract_netlist.lump(capacitors, connected, "vss", 1e-15)
    backward = extract_netlist.lump(list(reversed(capacitors)), connected, "vss", 1e-15)
    assert forward == backward
    # each small coupling lands on both of its nets, and the floating node's share on its net
    assert abs(forward[0][("out", "vss")] - 1.411e-15) < 1e-21
    assert abs(forward[0][("in", "vss")] - 1.111e-15) < 1e-21
    assert abs(forward[1] - 0.7e-15) < 1e-21
