"""Tests of the ripple bench's post script."""
import pytest

from sram_meas import macro, pattern, ripple
from sram_meas.waves import MeasurementError
from test_macro import VDD, printed, run, synthetic_run, write_nodes

SCHEDULE = "ripple_schedule.csv"


def delays(rippled, quiet, slow=None):
    """Events giving every read its delay, with (read number, ns) pairs overriding."""
    cycles = macro.read_schedule(pattern.CASES / SCHEDULE, extra=["ripple"])
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    events = {}
    for number, cycle in enumerate(reads):
        delay = (slow or {}).get(number, rippled if cycle.ripple else quiet)
        for bit in range(pattern.BITS):
            events[(cycle.index, bit)] = [(delay, cycle.word >> bit & 1)]
    return events


def test_growth(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.2, 2.0))
    run(tmp_path, monkeypatch, ripple)
    figures, _ = printed(capsys)
    assert figures["bits_correct"] == 64
    assert figures["bits_correct_quiet"] == 64
    assert figures["reads_change_checked"] == 31
    assert figures["reads_unchanged"] == 0
    assert figures["access_ripple_ns"] == pytest.approx(2.2, abs=0.005)
    assert figures["access_quiet_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["access_growth_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["cells_disturbed"] == 0
    assert figures["start_margin_v"] == pytest.approx(0.6)


def test_shrink_keeps_its_sign(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.5))
    run(tmp_path, monkeypatch, ripple)
    assert printed(capsys)[0]["access_growth_pct"] == pytest.approx(-20.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(2.4, 2.9), (2.9, 2.4)])
def test_worst_of_two_rippled_reads(tmp_path, monkeypatch, capsys, first, second):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.0, {3: first, 12: second}))
    run(tmp_path, monkeypatch, ripple)
    figures, _ = printed(capsys)
    assert figures["access_ripple_ns"] == pytest.approx(2.9, abs=0.005)
    assert figures["access_quiet_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["access_growth_pct"] == pytest.approx(45.0, abs=0.3)


def test_unchanged_read_is_an_error(tmp_path, monkeypatch, capsys):
    # the sixth rippled read of bit 1 never fires
    events = delays(2.0, 2.0)
    cycles = macro.read_schedule(pattern.CASES / SCHEDULE, extra=["ripple"])
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    events[(reads[5].index, 1)] = [(2.0, reads[4].word >> 1 & 1)]
    synthetic_run(tmp_path, SCHEDULE, events=events)
    run(tmp_path, monkeypatch, ripple)
    figures, _ = printed(capsys)
    assert figures["bits_correct"] == 62
    assert figures["bits_correct_quiet"] == 64
    assert figures["reads_unchanged"] == 2
    assert figures["access_ripple_ns"] == pytest.approx(reads[5].end / 1e-9 - reads[5].start / 1e-9, abs=0.005)


def test_wrong_quiet_read_fails(tmp_path, monkeypatch, capsys):
    # a quiet read that never fires would otherwise shrink the growth
    events = delays(2.0, 2.0)
    cycles = macro.read_schedule(pattern.CASES / SCHEDULE, extra=["ripple"])
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    events[(reads[20].index, 0)] = [(2.0, reads[19].word & 1)]
    synthetic_run(tmp_path, SCHEDULE, events=events)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, ripple)
    assert failure.value.code not in (0, None)
    figures, _ = printed(capsys)
    assert figures["bits_correct"] == 64
    assert figures["bits_correct_quiet"] == 62
    assert figures["access_growth_pct"] < 0


def test_disturbed_cell(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.0))
    end = macro.read_nodes(tmp_path / "end.txt", pattern.storage_nodes())
    cell = pattern.CELL_Q.format(row=7, column=11)
    end[cell] = VDD - end[cell]
    write_nodes(tmp_path / "end.txt", end)
    run(tmp_path, monkeypatch, ripple)
    assert printed(capsys)[0]["cells_disturbed"] == 1


def test_start_near_half_supply_fails(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.0))
    start = macro.read_nodes(tmp_path / "start.txt", pattern.storage_nodes())
    start[pattern.CELL_QB.format(row=3, column=4)] = VDD / 2 - 0.25
    write_nodes(tmp_path / "start.txt", start)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, ripple)
    assert failure.value.code not in (0, None)
    assert printed(capsys)[0]["start_margin_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["ripple.dat", "start.txt", "end.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.0))
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, ripple)


def test_garbled_file_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, SCHEDULE, events=delays(2.0, 2.0))
    lines = (tmp_path / "ripple.dat").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    (tmp_path / "ripple.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, ripple)


def test_schedule_needs_the_ripple_column(tmp_path):
    text = (pattern.CASES / SCHEDULE).read_text().replace(",ripple", "", 1)
    (tmp_path / "schedule.csv").write_text(text)
    with pytest.raises(MeasurementError):
        macro.read_schedule(tmp_path / "schedule.csv", extra=["ripple"])
