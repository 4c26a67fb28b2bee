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


def bench(delays=None, rises=None, glitches=(), swap=None, early=None, wrong_select=None, cycles=16,
          enable_at=1e-9, glitch_at=0.3e-9):
    """Waveforms of a healthy decoder run, with the asked faults planted.

    delays and rises map a row to its own WLEN_B-to-WL delay and 10-90% time;
    glitches is a list of (row, cycle, millivolts) peaking glitch_at after the cycle's
    address change; swap = (cycle, row) raises that row in place of the addressed one;
    early = cycle raises the addressed row before the enable; wrong_select = cycle
    selects the wrong column; WLEN_B starts to fall enable_at after the address change.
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

    # enable low for 1.2 ns from enable_at into each cycle
    changes = []
    for t in cycle_starts:
        changes += [(t + enable_at, 0.0), (t + enable_at + 1.2e-9, SUPPLY)]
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
            enable_50 = t + enable_at + EDGE / 2
            ramp = rises.get(row, 100e-12) / 0.8
            rise_50 = enable_50 - (0.6e-9 if early == cycle else 0.0) + delays.get(row, 0.3e-9)
            fall_50 = t + enable_at + 1.2e-9 + EDGE / 2 + 0.25e-9
            corners += [(rise_50 - ramp / 2, 0.0), (rise_50 + ramp / 2, SUPPLY),
                        (fall_50 - ramp / 2, SUPPLY), (fall_50 + ramp / 2, 0.0)]
        wave = pwl(time, corners)
        for glitch_row, cycle, millivolts in glitches:
            if glitch_row == row:
                middle = cycle_starts[cycle] + glitch_at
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
    # enable 50% at 1.04 ns, predecode 50% at 0.24 ns after the address change
    assert figures["race_ns"] == pytest.approx(0.8, abs=0.005)


def test_enable_before_the_address():
    print("enable falls 0.2 ns before the address changes, stale row rises 400 mV")
    figures, problems = decoder.measure(bench(enable_at=-0.2e-9, glitch_at=-0.1e-9, glitches=[(6, 7, 400.0)]),
                                        SUPPLY)
    assert problems == []
    assert figures["wl_onehot_errors"] == 0
    assert figures["csel_errors"] == 0
    assert figures["race_ns"] == pytest.approx(-0.4, abs=0.005)
    assert figures["wl_glitch_max_mv"] == pytest.approx(400.0, abs=2.0)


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


def pass_figures(race, glitch, delay=0.3, errors=0):
    figures = {"wl_onehot_errors": errors, "wl_glitch_max_mv": glitch, "predecode_ns": 0.2, "csel_errors": 0,
               "csel_settle_ns": 0.15, "race_ns": race, "wl_rise_ps": 100.0, "wl_off_ns": 0.25}
    if delay is not None:
        figures["wl_delay_ns"] = delay
    return figures


@pytest.mark.parametrize("reverse", [False, True])
def test_passes_combine_to_the_worst(reverse):
    print("settled passes give the rows' figures, the worst in either order; early passes apart")
    passes = [pass_figures(-0.2, 900.0, 0.6, 4), pass_figures(0.0, 8.0, 0.35, 1), pass_figures(0.2, 3.0, 0.25, 2)]
    if reverse:
        passes.reverse()
    figures = decoder.combine(passes)
    assert figures["wl_glitch_max_mv"] == pytest.approx(8.0)
    assert figures["wl_delay_ns"] == pytest.approx(0.35)
    assert figures["wl_onehot_errors"] == 3
    assert figures["wl_glitch_early_mv"] == pytest.approx(900.0)
    assert figures["wl_delay_early_ns"] == pytest.approx(0.6)
    assert figures["wl_onehot_errors_early"] == 4
    assert figures["wlen_race_min_ns"] == pytest.approx(-0.2)
    assert figures["wlen_race_max_ns"] == pytest.approx(0.2)
    decoder.check_span(figures)


def test_untimed_pass_drops_the_delay():
    print("one pass without a timed wordline")
    figures = decoder.combine([pass_figures(-0.2, 1.0), pass_figures(0.2, 1.0, None)])
    assert "wl_delay_ns" not in figures
    with pytest.raises(waves.MeasurementError):
        decoder.combine([])


def test_only_early_passes_fail():
    print("no pass with the enable after the predecode")
    with pytest.raises(waves.MeasurementError, match="after the predecode"):
        decoder.combine([pass_figures(-0.2, 1.0), pass_figures(-0.1, 1.0)])


@pytest.mark.parametrize("low, high", [(-0.1, 0.2), (-0.2, 0.1), (0.2, -0.2)])
def test_short_sweep_fails(low, high):
    print(f"sweep from {low} to {high} ns")
    with pytest.raises(waves.MeasurementError, match="swept"):
        decoder.check_span({"wlen_race_min_ns": low, "wlen_race_max_ns": high})


def write_passes(folder, count):
    """Write the first count pass files, WLEN_B 0.2 ns before to 0.2 ns after the predecode."""
    for step, name in enumerate(decoder.WAVE_FILES[:count]):
        data = bench(enable_at=0.2e-9 + (step - 2) * 0.1e-9)
        rows = np.column_stack(list(data.values()))
        text = " ".join(data) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows[::4])
        (folder / name).write_text(text + "\n")


def test_five_passes_end_to_end(tmp_path, monkeypatch, capsys):
    print("five pass files")
    write_passes(tmp_path, decoder.PASSES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert decoder.main() == 0
    out = capsys.readouterr().out
    assert "wlen_race_min_ns = -0.2" in out
    assert "wlen_race_max_ns = 0.2" in out
    assert "wl_onehot_errors = 0" in out


def test_missing_pass_fails(tmp_path, monkeypatch):
    print("four of the five pass files")
    write_passes(tmp_path, decoder.PASSES - 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(waves.MeasurementError, match="decoder_4.txt: no such file"):
        decoder.main()
