import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_transfer_netlist  # noqa: E402

OPAMP = """.subckt opamp VDDA VSS INP INN OUT
xminn X INN COMMON VDDA sg13_lv_pmos w=40u l=4u ng=4
xminp Y INP COMMON VDDA sg13_lv_pmos w=40u l=4u ng=4
xcw_inp INP VSS cparasitic c=10f
.ends opamp
"""
CORE = """.subckt core VDDA VSS INP INN OUT
xamp VDDA VSS INP INN OUT opamp
.ends core
"""
TOP = """.subckt sense_top VDDA VSS OUT
xcore VDDA VSS INP INN OUT core
xswitch VDDA VSS INP INN cal_switch
.ends
"""


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def test_only_the_inp_device_gate_is_cut():
    text = trim_transfer_netlist.trim_transfer(OPAMP, CORE, TOP)
    assert lines_of(text, "xminp")[0].split()[2] == "INP_G"
    assert lines_of(text, "xminn")[0].split()[2] == "INN"
    assert lines_of(text, "xcw_inp")[0].split()[1] == "INP"


def test_both_nets_reach_the_top():
    text = trim_transfer_netlist.trim_transfer(OPAMP, CORE, TOP)
    assert ".subckt opamp_trim VDDA VSS INP INN OUT INP_G" in text
    assert "xamp VDDA VSS INP INN OUT INP_G opamp_trim" in text
    assert "xcore VDDA VSS INP INN OUT INP_G core_trim" in text
    assert ".subckt sense_trim VDDA VSS OUT INP INP_G" in text
    assert lines_of(text, "xswitch")[0].split()[3] == "INP"


def test_missing_device_or_subcircuit_fails():
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP.replace("xminp", "xmother"), CORE, TOP)
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP.replace("Y INP COMMON", "Y INN COMMON"),
                                            CORE, TOP)
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP, CORE.replace("opamp\n", "amp\n"), TOP)
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP, "", TOP)


def test_missing_level_and_existing_gate_port_fail():
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP, CORE.replace("core", "kernel"), TOP)
    with pytest.raises(SystemExit):
        trim_transfer_netlist.trim_transfer(OPAMP.replace("INN OUT\n", "INN OUT INP_G\n", 1), CORE, TOP)
