"""Tests of the wake bench's post script."""
import numpy as np
import pytest

from sram_meas import macro, pattern, wake
from sram_meas.waves import MeasurementError

from test_macro import VDD, printed, read_index, run, synthetic_run

SCHEDULE = "wake_schedule.csv"


def cycles():
    return macro.read_schedule(pattern.CASES / SCHEDULE)


def test_schedule_toggles_every_pin():
    # two writes, then ten reads alternating between the first and the last address
    reads = [cycle for cycle in cycles() if cycle.op == "read"]
    assert [cycle.op for cycle in cycles()[:2]] == ["write", "write"]
    assert len(reads) == 10
    for before, after in zip(reads, reads[1:]):
        assert (before.row << 2 | before.ca) ^ (after.row << 2 | after.ca) == 63
        assert before.word ^ after.word == 15


def test_check_refuses_a_repeated_word():
    steady = [pattern.Cycle(0, "read", 0, 0, 5, 1), pattern.Cycle(1, "read", 15, 3, 5, 1)]
    with pytest.raises(ValueError):
        pattern.check_toggles(steady)


def test_clean_run(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, rise=2.0, fall=1.2, vbn_start=0.3)
    run(tmp_path, monkeypatch, wake)
    figures, errors = printed(capsys)
    assert figures["bits_correct"] == 40
    assert figures["reads_unchanged"] == 0
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["access_first_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["idd_read_ma"] == pytest.approx(0.25, rel=1e-3)
    assert figures["vbn_standby_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["cells_disturbed"] == 0
    assert errors == ""


def test_bias_above_its_level_reads_negative(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, vbn_start=0.63)
    run(tmp_path, monkeypatch, wake)
    figures, _ = printed(capsys)
    assert figures["vbn_standby_pct"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("first, later", [(2.6, 3.1), (3.1, 2.6)])
def test_first_read_against_the_worst(tmp_path, monkeypatch, capsys, first, later):
    schedule = cycles()
    one, other = read_index(schedule, 0), read_index(schedule, 6)
    events = {(one, 0): [(first, schedule[one].word & 1)], (other, 0): [(later, schedule[other].word & 1)]}
    synthetic_run(tmp_path, SCHEDULE, rise=1.0, fall=1.0, events=events)
    run(tmp_path, monkeypatch, wake)
    figures, _ = printed(capsys)
    assert figures["access_ns"] == pytest.approx(max(first, later), abs=0.005)
    assert figures["access_first_ns"] == pytest.approx(first, abs=0.005)


def test_wrong_first_read(tmp_path, monkeypatch, capsys):
    # bit 0 of the first read keeps the latch's start, so the second read, which expects
    # that value, finds Q unchanged and counts as wrong too
    schedule = cycles()
    index = read_index(schedule, 0)
    expected = schedule[index].word & 1
    events = {(index, 0): [(1.0, 1 - expected)]}
    synthetic_run(tmp_path, SCHEDULE, events=events)
    run(tmp_path, monkeypatch, wake)
    figures, errors = printed(capsys)
    assert figures["bits_correct"] == 38
    assert f"cycle {index} " in errors
    assert f"cycle {index + 1} " in errors


def test_read_current_leaves_the_writes_out(tmp_path, monkeypatch, capsys):
    # 1 mA outside the reads; a window that took in a write would read well above 0.4 mA
    synthetic_run(tmp_path, SCHEDULE, idd_read=0.4e-3)
    run(tmp_path, monkeypatch, wake)
    figures, _ = printed(capsys)
    assert figures["idd_read_ma"] == pytest.approx(0.4, rel=1e-3)


def test_clken_high_at_the_start_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, SCHEDULE)
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.clken)")
    first = lines[1].split()
    first[column] = f"{VDD:.12e}"
    lines[1] = " ".join(first)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, wake)


def test_missing_bias_vector_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, SCHEDULE)
    path = tmp_path / "wake_wl.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(vbn_ref)"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, wake)


def test_missing_file_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, SCHEDULE)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, wake)


def test_garbled_file_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, SCHEDULE)
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, wake)


def test_standby_bias_alone():
    wordlines = {"v(xdut.vbn)": np.array([0.06, 0.6]), "v(vbn_ref)": np.array([0.6, 0.6])}
    assert wake.standby_bias(wordlines) == pytest.approx(90.0)
    with pytest.raises(MeasurementError):
        wake.standby_bias({"v(xdut.vbn)": np.array([0.1])})


def test_deck_runs_to_the_schedule_end():
    deck = pattern.CASES.parent.parent / "benches" / "wake.sp"
    assert f"tran 1n {cycles()[-1].end / 1e-9:g}n 0 0.1n" in deck.read_text().splitlines()
