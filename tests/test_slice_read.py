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


def waves_for(delays, finals=None, glitches=(), leads=None, vbn_low=None):
    """Every vector of a run; delays holds one entry a read, None leaving Q where it was.

    finals maps a read to a level Q steps to late in its cycle; glitches is a list of
    (read, millivolts) moving Q that far the wrong way and back, 0.3 ns after the
    wordline; leads maps a read to its CLKEN lead over the wordline in ps (else 500);
    vbn_low maps a read to VBN's share of the bias's settled level, a steady 0.5 V, at the
    wordline (else 0.9).
    """
    plan = slice_read.every_read()
    leads = leads or {}
    vbn_low = vbn_low or {}
    if len(delays) < len(plan):
        delays = list(delays) + [None] * (len(plan) - len(delays))
    t = np.arange(0, slice_read.read_start(len(plan)) + 1, 5) * PS
    wordline, enable, clken, vbn, q = [], [], [], [], []
    level = 0.0 if plan[0][2] else SUPPLY
    for index, ((_, lag, bit), delay) in enumerate(zip(plan, delays)):
        start = slice_read.read_start(index) * PS
        rise = start + WORDLINE * PS
        wordline += [(rise, SUPPLY), (start + slice_read.WL_OFF * PS, 0.0)]
        enable += [(rise + lag * PS, SUPPLY), (start + slice_read.CLK_FALL * PS, 0.0)]
        clken += [(rise - leads.get(index, 500) * PS, SUPPLY), (start + slice_read.CLK_FALL * PS, 0.0)]

        # VBN steps to its share at the CLKEN edge, settles at 0.5 V before CLKEN falls
        bias_on = rise - leads.get(index, 500) * PS
        vbn += [(bias_on, 0.5 * vbn_low.get(index, 0.9)), (rise + 50 * PS, 0.5),
                (start + slice_read.CLK_FALL * PS + 60 * PS, 0.0)]
        for read, millivolts in glitches:
            if read == index:
                away = -1 if level > SUPPLY / 2 else 1
                q.append((rise + 0.3e-9, level + away * millivolts * 1e-3))
                q.append((rise + 0.5e-9, level))
        if delay is not None:
            level = SUPPLY * bit
            q.append((rise + delay, level))
        if finals and index in finals:
            level = finals[index]
            q.append((start + 5e-9, level))
    return {"time": t, "v(wl)": ramp_wave(t, wordline, 0.0), "v(sae)": ramp_wave(t, enable, 0.0),
            "v(q)": ramp_wave(t, q, 0.0 if plan[0][2] else SUPPLY), "v(clken)": ramp_wave(t, clken, 0.0),
            "v(vbn)": ramp_wave(t, vbn, 0.0), "v(vbn_ref)": np.full_like(t, 0.5)}


def good_delays():
    """Ten timed reads, then the same-data reads that leave Q alone, the change read timed."""
    delays = [0.60e-9 + 0.05e-9 * k for k in range(10)]
    return delays + [None if k in slice_read.same_indices(slice_read.every_read()) else 0.7e-9
                     for k in range(10, len(slice_read.every_read()))]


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
    assert [states[f"XC{slice_read.READ_ROW}_{c}"] for c in range(4)] == slice_read.ROW_DATA
    assert set(states.values()) == {0, 1}


def test_committed_deck_matches_its_generator():
    assert slice_read.DECK.read_text() == slice_read.deck_text()


def test_deck_has_distinct_cells_and_full_starts():
    text = slice_read.deck_text()
    cells = re.findall(r"^(X\S+) .* bitcell$", text, flags=re.M)
    assert len(cells) == len(set(cells)) == 76
    assert " m=" not in text

    # each cell's Q and QB on nets of its own, and each pair started
    nodes = re.findall(r"^X\S+ .* (\S+) (\S+) bitcell$", text, flags=re.M)
    assert len({node for pair in nodes for node in pair}) == 2 * 76
    starts = re.findall(r"^\.ic v\((\S+)_q\)=(\S+) v\(\1_qb\)=(\S+)$", text, flags=re.M)
    assert len(starts) == 76
    assert {(f"{name}_q", f"{name}_qb") for name, _, _ in starts} == set(nodes)
    assert all({q, qb} == {"0", "{vdd}"} for _, q, qb in starts)


def test_delays_of_ten_good_reads():
    delays = good_delays()
    result = slice_read.measure(waves_for(delays), SUPPLY)
    assert result.correct == 10
    assert result.same_correct == 2
    assert result.delays == pytest.approx(delays[:10], abs=2e-12)
    assert result.lags == pytest.approx([lag * PS for _, lag, _ in slice_read.every_read()], abs=2e-12)


@pytest.mark.parametrize("worst", [0, 9])
def test_worst_delay_in_both_orders(worst, capsys):
    delays = [0.7e-9] * 10
    delays[worst] = 1.9e-9
    slice_read.report(slice_read.measure(waves_for(delays), SUPPLY))
    out = capsys.readouterr().out
    assert "reads_correct = 10" in out
    assert "delay_max_ns = 1.9000" in out


def test_last_crossing_after_a_glitch():
    delays = [0.9e-9] * 10
    result = slice_read.measure(waves_for(delays, glitches=[(3, 900.0)]), SUPPLY)
    assert result.correct == 10
    assert result.delays[3] == pytest.approx(0.9e-9, abs=2e-12)


def test_read_that_ends_wrong_counts_wrong():
    # Q falls back after read 5, so read 5 ends wrong and read 6 finds Q already where it should go
    delays = [0.8e-9] * 10
    result = slice_read.measure(waves_for(delays, finals={4: SUPPLY * (1 - slice_read.reads()[4][2])}), SUPPLY)
    assert result.correct == 8
    assert result.delays[4] is None and result.delays[5] is None


def test_read_that_never_moves_counts_wrong():
    delays = [0.8e-9] * 10
    delays[6] = None
    result = slice_read.measure(waves_for(delays), SUPPLY)
    assert result.correct < 10
    assert result.delays[6] is None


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


def test_same_reads_follow_the_ten():
    plan = slice_read.every_read()
    assert plan[:10] == slice_read.reads()
    same = slice_read.same_indices(plan)
    assert [plan[k][2] for k in same] == [0, 1]
    for k in same:
        assert k >= 10 and plan[k][1] == 0 and plan[k - 1][2] == plan[k][2]
        assert plan[k][2] == slice_read.ROW_DATA[plan[k][0]]


def test_deck_raises_clken_late():
    text = slice_read.deck_text()
    source = re.search(r"^VCLKEN CLKEN_SRC 0 PWL\((.*)\)$", text, flags=re.M).group(1).split()
    points = [(int(source[k][:-1]), source[k + 1]) for k in range(0, len(source), 2)]
    rises = [points[k][0] for k in range(1, len(points)) if points[k - 1][1] == "0" and points[k][1] == "{vdd}"]
    # CLKEN starts high and stays so for two cycles before the reads, then rises once a read
    assert points[0] == (0, "{vdd}")
    assert points[1] == (2 * slice_read.PERIOD - 500, "{vdd}")
    assert len(rises) == len(slice_read.every_read())
    assert slice_read.read_start(0) == 2 * slice_read.PERIOD
    for index, rise in enumerate(rises):
        assert rise == slice_read.read_start(index) + slice_read.WL_IN - slice_read.CLKEN_LEAD + slice_read.EDGE
    assert "v(clken) v(vbn) v(vbn_ref)" in text
    assert "XBIASREF VDD VBN_REF VDD 0 bias" in text


def test_same_read_that_ends_wrong():
    delays = good_delays()
    result = slice_read.measure(waves_for(delays, finals={12: 0.0}), SUPPLY)
    assert result.correct == 10
    assert result.same_correct == 1

    # a wrong first same-data read also leaves the next change read unmoved
    result = slice_read.measure(waves_for(delays, finals={10: SUPPLY}), SUPPLY)
    assert result.correct == 10
    assert result.same_correct == 0


def test_same_read_after_a_failed_lead_does_not_count():
    # the change read before the second same-data read never moves, so that read starts wrong
    delays = good_delays()
    delays[11] = None
    delays[12] = 0.7e-9
    result = slice_read.measure(waves_for(delays), SUPPLY)
    assert result.same_correct == 1


@pytest.mark.parametrize("first, second", [(300.0, 120.0), (120.0, 300.0)])
def test_wrong_way_is_the_largest(first, second, capsys):
    same = slice_read.same_indices(slice_read.every_read())
    result = slice_read.measure(waves_for(good_delays(), glitches=[(same[0], first), (same[1], second)]), SUPPLY)
    assert max(result.wrong_way) == pytest.approx(0.3, abs=0.002)
    assert result.same_correct == 2
    slice_read.report(result)
    assert "q_wrong_way_mv = 300.00" in capsys.readouterr().out


def test_wrong_way_of_a_change_read():
    result = slice_read.measure(waves_for(good_delays(), glitches=[(4, 200.0)]), SUPPLY)
    assert result.wrong_way[4] == pytest.approx(0.2, abs=0.002)
    assert max(result.wrong_way[:4]) < 0.001


@pytest.mark.parametrize("read", [10, 12])
def test_move_toward_the_right_value_is_not_wrong_way(read):
    # read 11 holds a 0 and read 13 a 1; Q goes beyond its rail and comes back
    result = slice_read.measure(waves_for(good_delays(), glitches=[(read, -150.0)]), SUPPLY)
    assert max(result.wrong_way) < 0.001


@pytest.mark.parametrize("short, other", [(3, 8), (8, 3)])
def test_clken_lead_is_the_smallest(short, other, capsys):
    result = slice_read.measure(waves_for(good_delays(), leads={short: 300, other: 400}), SUPPLY)
    assert min(result.clken_leads) == pytest.approx(0.3e-9, abs=2e-12)
    assert result.clken_leads[0] == pytest.approx(0.5e-9, abs=2e-12)
    slice_read.report(result)
    assert "clken_to_wl_ns = 0.3000" in capsys.readouterr().out


@pytest.mark.parametrize("low, other", [(2, 11), (11, 2)])
def test_vbn_share_is_the_smallest(low, other, capsys):
    result = slice_read.measure(waves_for(good_delays(), vbn_low={low: 0.6, other: 0.7}), SUPPLY)
    assert min(result.vbn_at_wordline) == pytest.approx(0.6, abs=0.005)
    slice_read.report(result)
    assert "vbn_at_wl_pct = 60.0" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["v(clken)", "v(vbn)", "v(vbn_ref)"])
def test_missing_bias_vector_fails(name):
    data = waves_for(good_delays())
    del data[name]
    with pytest.raises(MeasurementError, match="no v"):
        slice_read.measure(data, SUPPLY)


def test_settled_level_at_zero_fails():
    data = waves_for(good_delays())
    data["v(vbn_ref)"] = np.zeros_like(data["v(vbn_ref)"])
    with pytest.raises(MeasurementError, match="settled level"):
        slice_read.measure(data, SUPPLY)


def test_pulses_refuse_a_late_window_from_zero():
    print("checking that only the first window may start high at 0 ps")
    assert slice_read.pulses([(0, 500)])[0] == (0, "{vdd}")
    with pytest.raises(ValueError):
        slice_read.pulses([(100, 500), (0, 900)])
