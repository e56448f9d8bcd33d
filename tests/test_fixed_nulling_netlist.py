import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fixed_nulling_netlist  # noqa: E402

OPAMP = """.subckt opamp VDDA VSS OUT OUT1 Z
xm6_1 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmz_1 Z VGZ OUT1 VSS sg13_lv_nmos w=1u l=1u
xrf_1 Z RF1 VSS rppd w=0.5u l=24u
xrf_2 RF1 ZF VSS rppd w=0.5u l=24u
xmzs ZF CALB OUT1 VSS sg13_lv_nmos w=3u l=0.13u
xmr_1 GZSTACK GZSTACK VZR VSS sg13_lv_nmos w=1u l=1u
.ends opamp
"""
CORE = """.subckt core VDDA VSS OUT
xamp VDDA VSS OUT OUT1 Z opamp
.ends core
"""
TOP = """.subckt sense_top VDDA VSS OUT
xcore VDDA VSS INP INN OUT VBP core
xswitch VDDA VSS SNSP SNSN TAP INP INN CAL cal_switch
.ends sense_top
"""


def segments(text):
    words = [line.split() for line in text.splitlines() if line.strip()]
    return [w for w in words if w[0].startswith("xrz")]


def test_mz_becomes_two_segments_from_z_to_out1():
    text = fixed_nulling_netlist.fixed_nulling(OPAMP, CORE, TOP, "2")
    words = [line.split() for line in text.splitlines() if line.strip()]
    assert not any(w[0].startswith(("xmz", "xrf")) for w in words)
    legs = segments(text)
    assert [w[1:3] for w in legs] == [["Z", "RZ1"], ["RZ1", "OUT1"]]
    assert all(w[4:] == ["rppd", "w=0.5u", "l=24u"] for w in legs)
    assert any(w[0] == "xmr_1" for w in words)


def test_the_count_sets_the_chain():
    legs = segments(fixed_nulling_netlist.fixed_nulling(OPAMP, CORE, TOP, "24"))
    assert len(legs) == 24
    assert legs[0][1] == "Z" and legs[-1][2] == "OUT1"
    assert all(legs[index][2] == legs[index + 1][1] for index in range(23))
    assert len({w[0] for w in legs}) == 24
    assert len(segments(fixed_nulling_netlist.fixed_nulling(OPAMP, CORE, TOP, "1"))) == 1


@pytest.mark.parametrize("count", ["0", "-3", "2.5", "", "twenty"])
def test_a_bad_count_fails(count):
    with pytest.raises(SystemExit):
        fixed_nulling_netlist.fixed_nulling(OPAMP, CORE, TOP, count)


def test_each_level_points_at_the_copy_below():
    text = fixed_nulling_netlist.fixed_nulling(OPAMP, CORE, TOP, "2")
    assert "xamp VDDA VSS OUT OUT1 Z opamp_fixed_rz" in text
    assert " core_fixed_rz" in [line[line.rindex(" "):] for line in text.splitlines() if line.startswith("xcore")]
    assert ".subckt sense_open_fixed_rz" in text


def test_a_missing_unit_fails():
    with pytest.raises(SystemExit):
        fixed_nulling_netlist.fixed_nulling(OPAMP.replace("xmz_1", "xmq_1"), CORE, TOP, "2")


def test_a_missing_ceiling_switch_fails():
    with pytest.raises(SystemExit):
        fixed_nulling_netlist.fixed_nulling(OPAMP.replace("xmzs", "xmqs"), CORE, TOP, "2")


def test_a_unit_on_other_nets_fails():
    with pytest.raises(SystemExit):
        fixed_nulling_netlist.fixed_nulling(OPAMP.replace("xmz_1 Z VGZ OUT1", "xmz_1 Z VGZ OUT"), CORE, TOP, "2")
