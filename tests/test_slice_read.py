"""Tests of the slice read bench's deck and measurement."""
import re

import numpy as np
import pytest

from sram_meas import slice_read
from sram_meas.waves import MeasurementError, read_wrdata

SUPPLY = 1.2
PS = 1e-12
WORDLINE = 1_450
EDGE = 40


def ramp_wave(t, edges, start):
    """A wave from start that moves to each (time, level) with a linear edge centred on the time."""
    v = np.full_like(t, start)
    for when, level in edges:
        before = v.copy()
        weight = np.clip((t - (when - EDGE / 2 * PS)) / (EDGE * PS), 0.0, 1.0)
        v = before + (level - before) * weight * (t >= when - EDGE / 2 * PS)
    return v


def waves_for(delays, finals=None, glitches=()):
    """Wordline, sense enable and Q for every read; a delay of None leaves Q where it was."""
    plan = slice_read.reads()
    t = np.arange(0, slice_read.PERIOD * len(plan) + 1, 5) * PS
    wordline, enable, q = [], [], []
    level = 0.0 if plan[0][2] else SUPPLY
    for index, ((_, lag, bit), delay) in enumerate(zip(plan, delays)):
        start = index * slice_read.PERIOD * PS
        rise = start + WORDLINE * PS
        wordline += [(rise, SUPPLY), (start + slice_read.WL_OFF * PS, 0.0)]
        enable += [(rise + lag * PS, SUPPLY), (start + slice_read.CLK_FALL * PS, 0.0)]
        if index in glitches:
            q.append((rise + 0.3e-9, SUPPLY - level))
            q.append((rise + 0.5e-9, level))
        if delay is not None:
            level = SUPPLY * bit
            q.append((rise + delay, level))
        if finals and index in finals:
            level = finals[index]
            q.append((start + 5e-9, level))
    return {"time": t, "v(wl)": ramp_wave(t, wordline, 0.0), "v(sae)": ramp_wave(t, enable, 0.0),
            "v(q)": ramp_wave(t, q, 0.0 if plan[0][2] else SUPPLY)}


def test_plan_alternates_and_covers_every_timing():
    plan = slice_read.reads()
    assert len(plan) == 10
    bits = [bit for _, _, bit in plan]
    assert all(a != b for a, b in zip(bits, bits[1:]))
    for lag in slice_read.SAE_LAGS:
        assert sorted(bit for _, read_lag, bit in plan if read_lag == lag) == [0, 1]


def test_read_cells_have_opposite_neighbours():
    data = slice_read.ROW_DATA
    for column, _, _ in slice_read.reads():
        neighbours = [data[c] for c in (column - 1, column + 1) if 0 <= c < len(data)]
        assert neighbours and all(n != data[column] for n in neighbours)


def test_start_states_are_seeded_and_complete():
    states = slice_read.cell_states()
    assert states == slice_read.cell_states()
    assert len(states) == slice_read.ROWS * slice_read.COLUMNS + slice_read.OTHER_CELLS
    assert [states[f"xc{slice_read.READ_ROW}_{c}"] for c in range(4)] == slice_read.ROW_DATA
    assert set(states.values()) == {0, 1}


def test_committed_deck_matches_its_generator():
    assert slice_read.DECK.read_text() == slice_read.deck_text()


def test_deck_has_distinct_cells_and_full_starts():
    text = slice_read.deck_text()
    cells = re.findall(r"^(X\S+) .* bitcell$", text, flags=re.M)
    assert len(cells) == len(set(cells)) == 76
    assert " m=" not in text
    starts = re.findall(r"^\.ic v\((\S+)\.q\)=(\S+) v\(\1\.qb\)=(\S+)$", text, flags=re.M)
    assert len(starts) == 76
    assert all({q, qb} == {"0", "{vdd}"} for _, q, qb in starts)


def test_delays_of_ten_good_reads():
    delays = [0.60e-9 + 0.05e-9 * k for k in range(10)]
    correct, measured, lags = slice_read.measure(waves_for(delays), SUPPLY)
    assert correct == 10
    assert measured == pytest.approx(delays, abs=2e-12)
    assert lags == pytest.approx([lag * PS for _, lag, _ in slice_read.reads()], abs=2e-12)


@pytest.mark.parametrize("worst", [0, 9])
def test_worst_delay_in_both_orders(worst, capsys):
    delays = [0.7e-9] * 10
    delays[worst] = 1.9e-9
    slice_read.report(*slice_read.measure(waves_for(delays), SUPPLY))
    out = capsys.readouterr().out
    assert "reads_correct = 10" in out
    assert "delay_max_ns = 1.9000" in out


def test_last_crossing_after_a_glitch():
    delays = [0.9e-9] * 10
    correct, measured, _ = slice_read.measure(waves_for(delays, glitches=(3,)), SUPPLY)
    assert correct == 10
    assert measured[3] == pytest.approx(0.9e-9, abs=2e-12)


def test_read_that_ends_wrong_counts_wrong():
    # Q falls back after read 5, so read 5 ends wrong and read 6 finds Q already where it should go
    delays = [0.8e-9] * 10
    correct, measured, _ = slice_read.measure(waves_for(delays, finals={4: SUPPLY * (1 - slice_read.reads()[4][2])}),
                                              SUPPLY)
    assert correct == 8
    assert measured[4] is None and measured[5] is None


def test_read_that_never_moves_counts_wrong():
    delays = [0.8e-9] * 10
    delays[6] = None
    correct, measured, _ = slice_read.measure(waves_for(delays), SUPPLY)
    assert correct < 10
    assert measured[6] is None


def test_short_or_incomplete_run_fails():
    data = waves_for([0.8e-9] * 10)
    short = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        slice_read.measure(short, SUPPLY)
    del data["v(sae)"]
    with pytest.raises(MeasurementError):
        slice_read.measure(data, SUPPLY)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / slice_read.WAVES)
    garbled = tmp_path / slice_read.WAVES
    garbled.write_text(" time v(wl) v(sae) v(q)\n 0.0 0.0 0.0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled)
