"""Tests of the decoder measurement on synthetic waveforms."""
from pathlib import Path

import numpy as np
import pytest

from sram_meas import decoder, waves

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2
PERIOD = 3e-9
START = 1e-9
EDGE = 80e-12


def pwl(time, corners):
    """Piecewise-linear wave through (time, value) corners, flat outside them."""
    corners = sorted(corners)
    return np.interp(time, [c[0] for c in corners], [c[1] for c in corners])


def step(time, initial, changes):
    """A level that ramps over EDGE to each new value, changes = [(start, value)]."""
    corners = [(time[0], initial)]
    level = initial
    for when, value in changes:
        corners += [(when, level), (when + EDGE, value)]
        level = value
    return pwl(time, corners)


def bench(delays=None, rises=None, glitches=(), swap=None, early=None, wrong_select=None, cycles=16):
    """Waveforms of a healthy decoder run, with the asked faults planted.

    delays and rises map a row to its own WLEN_B-to-WL delay and 10-90% time;
    glitches is a list of (row, cycle, millivolts); swap = (cycle, row) raises that
    row in place of the addressed one; early = cycle raises the addressed row before
    the enable; wrong_select = cycle selects the wrong column.
    """
    delays = delays or {}
    rises = rises or {}
    time = np.arange(0.0, START + 16 * PERIOD, 10e-12)
    data = {"time": time}
    cycle_starts = [START + k * PERIOD for k in range(cycles)]

    # address bits and column bits count from 0, starting at 15
    for bit in range(4):
        data[f"v(ra{bit})"] = step(time, SUPPLY, [(t, SUPPLY * ((k >> bit) & 1)) for k, t in enumerate(cycle_starts)])
    for bit in range(2):
        data[f"v(ca{bit})"] = step(time, SUPPLY, [(t, SUPPLY * ((k >> bit) & 1)) for k, t in enumerate(cycle_starts)])

    # enable low from 1 ns to 2.2 ns into each cycle
    changes = []
    for t in cycle_starts:
        changes += [(t + 1e-9, 0.0), (t + 2.2e-9, SUPPLY)]
    data["v(wlen_b)"] = step(time, SUPPLY, changes)

    # predecode lines and column selects follow 0.2 ns after the address
    for group in range(2):
        for k in range(4):
            level = [SUPPLY * (((row >> (2 * group)) & 3) != k) for row in range(cycles)]
            initial = SUPPLY * (k != 3)
            data[f"v(x1.p{group}_{k})"] = step(time, initial, [(t + 0.2e-9, v) for t, v in zip(cycle_starts, level)])
    for k in range(4):
        chosen = [(row % 4 == k) != (row == wrong_select) for row in range(cycles)]
        data[f"v(csel{k})"] = step(time, SUPPLY * (k == 3), [(t + 0.15e-9, SUPPLY * c) for t, c in zip(cycle_starts, chosen)])
        data[f"v(cselb{k})"] = step(time, SUPPLY * (k != 3), [(t + 0.15e-9, SUPPLY * (not c)) for t, c in zip(cycle_starts, chosen)])

    # wordlines: linear ramps of 1.25x the 10-90% time, centred on the 50% point
    for row in range(16):
        corners = [(time[0], 0.0)]
        for cycle, t in enumerate(cycle_starts):
            target = swap[1] if swap and swap[0] == cycle else cycle
            if target != row:
                continue
            enable_50 = t + 1e-9 + EDGE / 2
            ramp = rises.get(row, 100e-12) / 0.8
            rise_50 = enable_50 - (0.6e-9 if early == cycle else 0.0) + delays.get(row, 0.3e-9)
            fall_50 = t + 2.2e-9 + EDGE / 2 + 0.25e-9
            corners += [(rise_50 - ramp / 2, 0.0), (rise_50 + ramp / 2, SUPPLY),
                        (fall_50 - ramp / 2, SUPPLY), (fall_50 + ramp / 2, 0.0)]
        wave = pwl(time, corners)
        for glitch_row, cycle, millivolts in glitches:
            if glitch_row == row:
                middle = cycle_starts[cycle] + 0.3e-9
                wave = wave + pwl(time, [(middle - 50e-12, 0.0), (middle, millivolts * 1e-3), (middle + 50e-12, 0.0)])
        data[f"v(wlf{row})"] = wave
    return data


def test_healthy_run():
    print("healthy decoder")
    figures, problems = decoder.measure(bench(), SUPPLY)
    assert problems == []
    assert figures["wl_onehot_errors"] == 0
    assert figures["csel_errors"] == 0
    assert figures["wl_delay_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["wl_rise_ps"] == pytest.approx(100.0, abs=2.0)
    assert figures["wl_off_ns"] == pytest.approx(0.25, abs=0.005)
    assert figures["wl_glitch_max_mv"] == pytest.approx(0.0, abs=0.01)
    # address 50% at 40 ps, outputs 50% at 0.2 ns and 0.15 ns plus 40 ps
    assert figures["predecode_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["csel_settle_ns"] == pytest.approx(0.15, abs=0.005)


@pytest.mark.parametrize("slow_row, other_row", [(2, 12), (12, 2)])
def test_worst_delay_and_rise(slow_row, other_row):
    print(f"slowest wordline is row {slow_row}")
    figures, _ = decoder.measure(
        bench(delays={slow_row: 0.42e-9, other_row: 0.36e-9}, rises={slow_row: 140e-12, other_row: 120e-12}), SUPPLY
    )
    assert figures["wl_delay_ns"] == pytest.approx(0.42, abs=0.005)
    assert figures["wl_rise_ps"] == pytest.approx(140.0, abs=2.0)


@pytest.mark.parametrize("order", [[(3, 7, 50.0), (10, 1, 80.0)], [(10, 1, 80.0), (3, 7, 50.0)]])
def test_worst_glitch(order):
    print("glitches of 50 mV and 80 mV on unselected rows")
    figures, _ = decoder.measure(bench(glitches=order), SUPPLY)
    assert figures["wl_glitch_max_mv"] == pytest.approx(80.0, abs=1.0)
    assert figures["wl_onehot_errors"] == 0


def test_negative_glitch_counts():
    print("undershoot of 60 mV")
    figures, _ = decoder.measure(bench(glitches=[(5, 9, -60.0)]), SUPPLY)
    assert figures["wl_glitch_max_mv"] == pytest.approx(60.0, abs=1.0)


def test_wrong_row_is_an_error():
    print("row 4 rises in place of row 5")
    figures, problems = decoder.measure(bench(swap=(5, 4)), SUPPLY)
    assert figures["wl_onehot_errors"] == 1
    assert "wl_delay_ns" not in figures
    assert len(problems) == 1 and "WL5" in problems[0]


def test_early_row_is_an_error():
    print("row 6 rises before its enable")
    figures, _ = decoder.measure(bench(early=6), SUPPLY)
    assert figures["wl_onehot_errors"] == 1


def test_wrong_column_is_an_error():
    print("column select wrong in cycle 9")
    figures, _ = decoder.measure(bench(wrong_select=9), SUPPLY)
    assert figures["csel_errors"] == 1
    assert figures["wl_onehot_errors"] == 0


def test_short_run_fails():
    print("run with 15 enable pulses")
    data = bench()
    cut = data["time"] <= START + 15 * PERIOD
    with pytest.raises(waves.MeasurementError, match="15 enable pulses"):
        decoder.measure({name: wave[cut] for name, wave in data.items()}, SUPPLY)


def test_missing_vector_fails():
    print("run without CSELB3")
    data = bench()
    del data["v(cselb3)"]
    with pytest.raises(waves.MeasurementError, match="cselb3"):
        decoder.measure(data, SUPPLY)


def test_garbled_file_fails(monkeypatch):
    print("garbled wave file")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "decoder_garbled"))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(waves.MeasurementError):
        decoder.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    print("no wave file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(waves.MeasurementError, match="no such file"):
        decoder.main()
