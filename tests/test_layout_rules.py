import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)


def write(path, boxes):
    library = gdstk.Library()
    cell = library.new_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def rules_hit(tmp_path, boxes):
    return [rule for rule, _, _ in layout_rules.check(write(tmp_path / "case.gds", boxes))]


def substrate_tie(x):
    return [(ACTIV, (x, 0, x + 0.5, 0.5)), (PSD, (x - 0.03, -0.03, x + 0.53, 0.53)), (CONT, (x + 0.17, 0.17, x + 0.33, 0.33))]


# LU.b

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("gap, hit", [(19.9, False), (20.1, True)])
def test_latchup_distance(tmp_path, side, gap, hit):
    # the far edge of a 1 um N+ area lies gap um from the tie, on either side of it
    if side > 0:
        nplus = (0.5 + gap - 1.0, 0, 0.5 + gap, 0.5)
    else:
        nplus = (-gap, 0, -gap + 1.0, 0.5)
    found = rules_hit(tmp_path, substrate_tie(0.0) + [(ACTIV, nplus)])
    assert ("LU.b" in found) == hit


def test_latchup_tie_needs_contact(tmp_path):
    tie_without_contact = [(ACTIV, (0, 0, 0.5, 0.5)), (PSD, (-0.03, -0.03, 0.53, 0.53))]
    assert "LU.b" in rules_hit(tmp_path, tie_without_contact + [(ACTIV, (2, 0, 3, 0.5))])


def test_latchup_ignores_nwell_and_psd(tmp_path):
    boxes = substrate_tie(0.0) + [(ACTIV, (30, 0, 31, 0.5)), (NWELL, (29, -1, 32, 1.5)),
                                  (ACTIV, (40, 0, 41, 0.5)), (PSD, (39.9, -0.1, 41.1, 0.6))]
    assert rules_hit(tmp_path, boxes) == []


# WIDE METAL

def pair(layer, wide, thin, space, run, vertical, wide_first):
    """A wide line and a 0.2 um line side by side over run um."""
    low, high = 0.0, run
    if wide_first:
        a, b = (0.0, wide), (wide + space, wide + space + 0.2)
    else:
        a, b = (0.2 + space, 0.2 + space + wide), (0.0, 0.2)
    boxes = []
    for x0, x1 in (a, b):
        boxes.append((layer, (x0, low, x1, high) if vertical else (low, x0, high, x1)))
    return boxes


ORIENTATIONS = [(vertical, first) for vertical in (True, False) for first in (True, False)]


@pytest.mark.parametrize("vertical, wide_first", ORIENTATIONS)
@pytest.mark.parametrize("layer, name, wide, space, run, hit", [
    (M1, "Metal1", 0.31, 0.23, 2.0, False),
    (M1, "Metal1", 0.31, 0.21, 2.0, True),
    (M1, "Metal1", 0.29, 0.19, 2.0, False),      # not wide
    (M1, "Metal1", 0.31, 0.19, 0.9, False),      # run too short
    (M2, "Metal2", 0.40, 0.25, 2.0, False),
    (M2, "Metal2", 0.40, 0.23, 2.0, True),
    (M2, "Metal2", 0.38, 0.22, 2.0, False),
    (M5, "Metal5", 0.40, 0.23, 1.1, True),
    (M5, "Metal5", 0.40, 0.23, 0.9, False),
    (M2, "Metal2", 10.5, 0.61, 10.5, False),
    (M2, "Metal2", 10.5, 0.59, 10.5, True),
    (M2, "Metal2", 10.5, 0.59, 9.5, False),      # the 0.24 um rule alone applies
    (TM2, "TopMetal2", 5.5, 5.1, 55.0, False),
    (TM2, "TopMetal2", 5.5, 4.9, 55.0, True),
    (TM2, "TopMetal2", 5.5, 4.9, 45.0, False),
    (TM2, "TopMetal2", 4.5, 4.9, 55.0, False),
])
def test_wide_spacing(tmp_path, vertical, wide_first, layer, name, wide, space, run, hit):
    found = rules_hit(tmp_path, pair(layer, wide, 0.2, space, run, vertical, wide_first))
    assert (f"{name} wide space" in found) == hit


def test_wide_spacing_reports_the_gap(tmp_path):
    path = write(tmp_path / "case.gds", pair(M2, 0.5, 0.2, 0.12, 3.0, True, True))
    (rule, where, text), = layout_rules.check(path)
    assert "0.120 um" in text and "needs 0.24 um" in text
    assert where == (0.56, 1.5)


# BROKEN INPUT

def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert layout_rules.main([str(path)]) == 2


def test_empty_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("top")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    assert layout_rules.main([str(path)]) == 2


def test_violation_exits_one(tmp_path):
    path = write(tmp_path / "case.gds", pair(M2, 0.5, 0.2, 0.12, 3.0, True, True))
    assert layout_rules.main([str(path)]) == 1
