# ==============================================================================
# test_bench_times.py   Run times read from signoff run folders
# ==============================================================================

import os

import pytest

from geoar import bench_times


def make_run(folder, start, end, seconds):
    folder.mkdir(parents=True)
    (folder / start).write_text("x")
    (folder / end).write_text("x")
    os.utime(folder / start, (1000, 1000))
    os.utime(folder / end, (1000 + seconds, 1000 + seconds))


def test_deck_and_command_runs(tmp_path):
    make_run(tmp_path / "shift" / "tt", "run.sp", "run.log", 12)
    make_run(tmp_path / "shift" / "ss_hot", "run.sp", "run.log", 30)
    make_run(tmp_path / "modulator_dc" / "tt_dc_input_0.8", "command.log.cmd", "command.log", 700)
    times = bench_times.bench_times(tmp_path)
    assert dict(times["shift"]) == {"tt": 12, "ss_hot": 30}
    assert dict(times["modulator_dc"]) == {"tt_dc_input_0.8": 700}


def test_run_without_log_fails(tmp_path):
    (tmp_path / "shift" / "tt").mkdir(parents=True)
    (tmp_path / "shift" / "tt" / "run.sp").write_text("x")
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "spec")
