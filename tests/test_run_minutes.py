# ----------------------------------------------------------------------------
# test_run_minutes.py   run minutes of a sign-off by bench
# ----------------------------------------------------------------------------
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_minutes", ROOT / "scripts/run_minutes.py")
run_minutes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_minutes)


def _run_folder(root, bench, corner, start, stop):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (stop, stop))


def test_minutes_add_up_by_bench(tmp_path):
    _run_folder(tmp_path, "offset", "typical_sample_1", 1000, 1120)
    _run_folder(tmp_path, "offset", "slow_cold_sample_1", 2000, 2180)
    _run_folder(tmp_path, "quantizer", "typical", 1000, 1030)
    found = run_minutes.bench_minutes(tmp_path)
    assert found == pytest.approx({"offset": 5.0, "quantizer": 0.5})


def test_time_runs_from_the_command_to_the_last_file(tmp_path):
    _run_folder(tmp_path, "phase", "typical", 3000, 3060)
    post = tmp_path / "spec/phase/typical/post.log"
    post.write_text("gap_rz_ns = 125\n")
    os.utime(post, (3090, 3090))
    assert run_minutes.bench_minutes(tmp_path)["phase"] == pytest.approx(1.5)


def test_folder_without_command_fails(tmp_path):
    folder = tmp_path / "spec/phase/typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(run_minutes.RunError):
        run_minutes.bench_minutes(tmp_path)


def test_run_without_folders_fails(tmp_path):
    with pytest.raises(run_minutes.RunError):
        run_minutes.bench_minutes(tmp_path)
    assert run_minutes.main([str(tmp_path)]) == 1
