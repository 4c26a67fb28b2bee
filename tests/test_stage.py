"""Tests of the sense chain DC measurement."""
import numpy as np
import pytest

from sram_meas import stage
from sram_meas.waves import MeasurementError, read_wrdata

SUPPLY = 1.2
GAINS = (3.5, 4.0, 4.5)
OFFSET = 2e-3


def fine_sweep(gains=GAINS, offset=OFFSET, sources=(0.62, 0.31, 0.35), tails=(21e-6, 19e-6, 20e-6)):
    """A linear chain; the sweep runs as the deck's does, INN rising, so INP - INN falls."""
    shift = np.linspace(-50e-3, 50e-3, 2001)
    inp = np.full_like(shift, SUPPLY)
    inn = SUPPLY + shift
    first = gains[0] * (inp - inn - offset)
    outputs = [first, gains[1] * first, gains[1] * gains[2] * first]
    data = {"v-sweep": shift, "v(inp)": inp, "v(inn)": inn}
    for index, (difference, common) in enumerate(zip(outputs, (0.90, 0.93, 0.92)), start=1):
        data[f"v(s{index}p)"] = common + difference / 2
        data[f"v(s{index}n)"] = common - difference / 2
        data[f"v(xs{index}.cs)"] = np.full_like(shift, sources[index - 1])
        data[f"i(va{index})"] = np.full_like(shift, tails[index - 1])
    return data


def wide_sweep(swing=1.8):
    shift = np.linspace(-0.3, 0.3, 301)
    third = swing / 2 * np.tanh(-shift / 0.01)
    return {"v(inp)": np.full_like(shift, SUPPLY), "v(inn)": SUPPLY + shift,
            "v(s3p)": 0.9 + third / 2, "v(s3n)": 0.9 - third / 2}


def latch_sweep(up, rise_at=0.40, fall_at=-0.35):
    """Third-stage output difference swept with Q stepping where the latch trips."""
    third = np.linspace(-0.9, 0.9, 1801) if up else np.linspace(0.9, -0.9, 1801)
    q = np.where(third > rise_at, SUPPLY, 0.0) if up else np.where(third > fall_at, SUPPLY, 0.0)
    difference = third / 100
    return {"v(inp)": SUPPLY + difference / 2, "v(inn)": SUPPLY - difference / 2,
            "v(s3p)": 0.9 + third / 2, "v(s3n)": 0.9 - third / 2, "v(q)": q}


def test_gains_offset_and_common_modes():
    point = stage.at_balance(fine_sweep())
    assert point["offset"] == pytest.approx(OFFSET, abs=1e-6)
    assert point["gains"] == pytest.approx(list(GAINS), rel=1e-6)
    assert point["common"] == pytest.approx([0.90, 0.93, 0.92], abs=1e-9)


def test_inverted_stage_gives_negative_gain():
    point = stage.at_balance(fine_sweep(gains=(3.5, -4.0, 4.5)))
    assert point["gains"] == pytest.approx([3.5, -4.0, 4.5], rel=1e-6)


@pytest.mark.parametrize("sources", [(0.62, 0.31, 0.35), (0.35, 0.62, 0.31), (0.31, 0.35, 0.62)])
def test_headroom_is_the_lowest_source(sources):
    figures = stage.figures(fine_sweep(sources=sources), wide_sweep(), latch_sweep(True), latch_sweep(False), SUPPLY)
    assert figures["headroom_mv"] == pytest.approx(310.0)


@pytest.mark.parametrize("tails", [(21e-6, 15e-6, 30e-6), (30e-6, 21e-6, 15e-6)])
def test_tail_currents_in_both_orders(tails):
    figures = stage.figures(fine_sweep(tails=tails), wide_sweep(), latch_sweep(True), latch_sweep(False), SUPPLY)
    assert figures["tail_ua"] == pytest.approx(22.0)
    assert figures["tail_min_ua"] == pytest.approx(15.0)
    assert figures["tail_max_ua"] == pytest.approx(30.0)


def test_swing_and_hysteresis():
    figures = stage.figures(fine_sweep(), wide_sweep(1.8), latch_sweep(True), latch_sweep(False), SUPPLY)
    assert figures["stage3_swing_mv"] == pytest.approx(1800, rel=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(750, abs=2)
    assert figures["hysteresis_pct"] == pytest.approx(100 * 750 / 1800, abs=0.2)


def test_trip_edges_are_not_swapped():
    assert stage.trip(latch_sweep(True), SUPPLY, True) == pytest.approx(0.40, abs=2e-3)
    assert stage.trip(latch_sweep(False), SUPPLY, False) == pytest.approx(-0.35, abs=2e-3)
    with pytest.raises(MeasurementError):
        stage.trip(latch_sweep(True), SUPPLY, False)


def test_latch_that_never_trips_fails():
    stuck = latch_sweep(True)
    stuck["v(q)"] = np.zeros_like(stuck["v(q)"])
    with pytest.raises(MeasurementError):
        stage.trip(stuck, SUPPLY, True)


def test_loop_the_wrong_way_fails():
    with pytest.raises(MeasurementError):
        stage.figures(fine_sweep(), wide_sweep(), latch_sweep(True, rise_at=-0.4), latch_sweep(False, fall_at=0.35),
                      SUPPLY)


def test_chain_that_never_balances_fails():
    data = fine_sweep(offset=0.2)
    with pytest.raises(MeasurementError):
        stage.balance(data)


def test_missing_vector_fails():
    data = fine_sweep()
    del data["v(xs2.cs)"]
    with pytest.raises(MeasurementError):
        stage.at_balance(data)


def test_dead_supply_fails():
    with pytest.raises(MeasurementError):
        stage.at_balance(fine_sweep(tails=(21e-6, 0.0, 20e-6)))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / stage.FINE)
    garbled = tmp_path / stage.WIDE
    garbled.write_text(" v-sweep v(inp) v(inn)\n 0.0 1.2\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled)
