import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/merge_fingers_core.spice"


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:] if "=" in word))
    return found


# KNOWN ANSWER
# Three sink fingers of x, the middle one with drain and source swapped, one dummy, one sink
# finger of y, and two M6 fingers that differ in length and so stay apart.

def test_fingers_of_one_device_become_one_instance():
    text, before, dropped, after = merge_fingers.merge_netlist(CASE.read_text())
    assert (before, dropped, after) == (7, 1, 4)
    found = instances(text)
    terminals, parameters = found["X0"]
    assert terminals == ["x", "VBN", "VSS", "VSS"]
    assert float(parameters["w"]) == pytest.approx(2.1e-6)
    assert parameters["ng"] == "3"
    # the swapped finger adds its source area to the drain side
    assert float(parameters["ad"]) == pytest.approx((0.238 + 0.3 + 0.2) * 1e-12)
    assert float(parameters["as"]) == pytest.approx((0.133 + 0.133 + 0.1) * 1e-12)
    assert float(parameters["pd"]) == pytest.approx((2.08 + 2.5 + 2.0) * 1e-6)
    assert parameters["l"] == "20u"
    assert found["X5"][1]["ng"] == "1"
    assert "X4" in found and "X6" in found


def test_dummies_dropped_and_other_lines_kept():
    text, *_ = merge_fingers.merge_netlist(CASE.read_text())
    assert "X3 " not in text
    assert "X7 z OUT cap_cmim l=26u w=26u" in text
    assert "Cw0 OUT VSS 1.5e-14" in text and "Cw1 x y 2.0e-16" in text
    assert text.splitlines()[-1] == ".ends core"


def test_spice_numbers():
    assert merge_fingers.spice_number("0.60612n") == pytest.approx(0.60612e-9)
    assert merge_fingers.spice_number("4.82155m") == pytest.approx(4.82155e-3)
    assert merge_fingers.spice_number("57f") == pytest.approx(57e-15)
    assert merge_fingers.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        merge_fingers.spice_number("1.2x")


def test_garbled_lines_fail():
    good = CASE.read_text()
    for bad in ("X9 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l0.13u",
                "X9 OUT OUT1 VSS VSS sg13_lv_nmos w=abc l=0.13u",
                "X9 OUT OUT1 VSS VSS sg13_lv_nmos l=0.13u"):
        with pytest.raises(NetlistError):
            merge_fingers.merge_netlist(good.replace(".ends core", bad + "\n.ends core"))
    with pytest.raises(NetlistError):
        merge_fingers.merge_netlist(good.replace("pre_layout=0\nX1", "pre_layout=0\n+ nf=1\nX1"))
    with pytest.raises(NetlistError):
        merge_fingers.merge_netlist("X0 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
