"""Tests of the bench run time table."""
import os

import pytest

from sram_meas import runtimes
from sram_meas.waves import MeasurementError


def make_run(root, bench, name, seconds):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    return folder


def test_known_times(tmp_path):
    print("two benches, three runs of known length")
    make_run(tmp_path, "macro", "tt", 600)
    make_run(tmp_path, "macro", "ss", 900)
    make_run(tmp_path, "stage", "tt", 6)
    times = runtimes.bench_times([tmp_path])
    assert sorted(times["macro"]) == [600, 900]
    text = runtimes.table(times)
    assert "| macro | 2 | 25.0 | 15.0 |" in text
    assert "| stage | 1 | 0.1 | 0.1 |" in text
    assert text.index("| macro") < text.index("| stage")
    assert "| all | 3 | 25.1 | |" in text


def test_log_older_than_deck_fails(tmp_path):
    print("a log written before its deck")
    make_run(tmp_path, "macro", "tt", -5)
    with pytest.raises(MeasurementError, match="older"):
        runtimes.bench_times([tmp_path])


def test_missing_log_fails(tmp_path):
    print("a run folder without its log")
    folder = make_run(tmp_path, "macro", "tt", 10)
    (folder / "run.log").unlink()
    with pytest.raises(MeasurementError):
        runtimes.bench_times([tmp_path])


def test_no_runs_fails(tmp_path):
    print("no run folders at all")
    with pytest.raises(MeasurementError, match="no run folders"):
        runtimes.bench_times([tmp_path])
