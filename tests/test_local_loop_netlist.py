import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import local_loop_netlist  # noqa: E402

OPAMP = """.subckt opamp VDDA VSS X Y
xmcasx MIRROR VCX X VSS sg13_lv_nmos w=4u l=2u
xmcasy OUT1 VCY Y VSS sg13_lv_nmos w=4u l=2u
xmauxx VCX X VSS VSS sg13_lv_nmos w=1u l=4u
.ends opamp
"""
CORE = """.subckt core VDDA VSS
xamp VDDA VSS X Y opamp
.ends core
"""
TOP = """.subckt sense_top VDDA VSS
xcore VDDA VSS core
.ends
"""


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def test_each_side_cuts_only_its_cascode_gate():
    text = local_loop_netlist.local_loops(OPAMP, CORE, TOP)
    assert ".subckt opamp_local_x VDDA VSS X Y VCX VCX_G" in text
    assert ".subckt opamp_local_y VDDA VSS X Y VCY VCY_G" in text
    x_side, y_side = lines_of(text, "xmcasx"), lines_of(text, "xmcasy")
    assert x_side[0].split()[2] == "VCX_G" and x_side[1].split()[2] == "VCX"
    assert y_side[0].split()[2] == "VCY" and y_side[1].split()[2] == "VCY_G"
    assert all(line.split()[1] == "VCX" for line in lines_of(text, "xmauxx"))


def test_ports_reach_the_top():
    text = local_loop_netlist.local_loops(OPAMP, CORE, TOP)
    assert "xamp VDDA VSS X Y LOOP_DRIVE LOOP_GATE opamp_local_y" in text
    assert "xcore VDDA VSS LOOP_DRIVE LOOP_GATE core_local_x" in text
    assert ".subckt sense_local_y VDDA VSS LOOP_DRIVE LOOP_GATE" in text


def test_missing_cascode_or_subcircuit_fails():
    with pytest.raises(SystemExit):
        local_loop_netlist.local_loops(OPAMP.replace("xmcasy", "xmother"), CORE, TOP)
    with pytest.raises(SystemExit):
        local_loop_netlist.local_loops(OPAMP, CORE.replace("opamp\n", "amp\n"), TOP)
    with pytest.raises(SystemExit):
        local_loop_netlist.local_loops(OPAMP, "", TOP)
