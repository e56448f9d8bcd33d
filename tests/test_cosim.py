import os
import shutil
import subprocess
from pathlib import Path

import pytest

from luzsensetrim.measure import read_figures

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "cal_sar_cosim.so"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 10e-6
NAMES = ["code_reset", "cal_reset", "code_first", "code_second", "cal_time", "cal_first_end",
         "cal_last_time", "cal_end", "deten_time", "deten_end", "done_time", "code_final",
         "sat_final"]


def run_sequence(tmp_path, det_level):
    """One run of the controller with DET tied to det_level."""
    assert LIBRARY.exists(), "build the controller with make build first"
    deck = (ROOT / "tests/cases/cosim_sequence.sp").read_text()
    logic = (ROOT / "benches/cal_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "cal_logic.spice").write_text(logic)
    deck = deck.replace(".include benches/cal_logic.spice",
                        f".include {STDCELLS}\n.include cal_logic.spice")
    deck = deck.replace(".param det_level=0", f".param det_level={det_level}")
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout, NAMES)


@pytest.fixture(scope="module", params=[(0.0, 63), (1.2, 0)], ids=["detector_low", "detector_high"])
def sequence(request, tmp_path_factory):
    det_level, final_code = request.param
    return det_level, final_code, run_sequence(tmp_path_factory.mktemp("cosim"), det_level)


def test_search_runs_to_the_rail_that_the_detector_asks_for(sequence):
    _, final_code, figures = sequence
    assert figures["code_reset"] == 32
    assert figures["cal_reset"] < 0.1
    assert figures["code_final"] == final_code
    assert figures["sat_final"] > 1.1


def test_sequence_timing_and_bit_order(sequence):
    det_level, _, figures = sequence
    enable = 50.01e-6
    # two synchronizer edges, then the controller leaves idle on the third
    assert (figures["deten_time"] - enable) / PERIOD == pytest.approx(2.5, abs=0.6)
    # each decision opens the loop two cycles after it starts and closes it as it ends
    assert (figures["cal_time"] - figures["deten_time"]) / PERIOD == pytest.approx(2, abs=0.1)
    assert (figures["cal_first_end"] - figures["cal_time"]) / PERIOD == pytest.approx(14, abs=0.1)
    assert (figures["cal_last_time"] - figures["deten_time"]) / PERIOD == pytest.approx(82, abs=0.1)
    # trial bits step down from the top; a high detector clears each one
    assert figures["code_first"] == 32
    assert figures["code_second"] == (32 + 16 if det_level < 0.6 else 16)
    assert (figures["cal_end"] - figures["deten_time"]) / PERIOD == pytest.approx(96, abs=0.1)
    assert (figures["deten_end"] - figures["deten_time"]) / PERIOD == pytest.approx(96, abs=0.1)
    assert (figures["done_time"] - enable) / PERIOD == pytest.approx(102.5, abs=0.6)
    assert (figures["done_time"] - enable) / PERIOD < 112
