import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_times  # noqa: E402
from run_times import RunTimeError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_minutes_are_summed_by_bench(tmp_path):
    make_run(tmp_path / "spec/full/tt", 1000, 150)
    make_run(tmp_path / "spec/full/ss_cold_sample_1", 1000, 90)
    make_run(tmp_path / "spec/loop/tt", 2000, 12)
    result = run_times.bench_minutes(tmp_path)
    assert result["spec/full"] == (pytest.approx(4.0), 2)
    assert result["spec/loop"] == (pytest.approx(0.2), 1)


def test_command_benches_count_too(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m model.bench\n")
    (folder / "command.log").write_text("done\n")
    os.utime(folder / "command.log.cmd", (500, 500))
    os.utime(folder / "command.log", (530, 530))
    assert run_times.bench_minutes(tmp_path)["spec/model"] == (pytest.approx(0.5), 1)


def test_a_log_older_than_its_command_or_missing_fails(tmp_path):
    make_run(tmp_path / "spec/full/tt", 1000, -5)
    with pytest.raises(RunTimeError):
        run_times.bench_minutes(tmp_path)
    (tmp_path / "spec/step/tt").mkdir(parents=True)
    (tmp_path / "spec/step/tt/run.log.cmd").write_text("x\n")
    with pytest.raises(RunTimeError):
        run_times.run_seconds(tmp_path / "spec/step/tt")


def test_no_runs_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no runs" in result.stderr
