"""Tests of the reset bench measurement."""
import pytest

from sram_meas import pattern, reset
from sram_meas.macro import read_schedule
from sram_meas.waves import MeasurementError

SUPPLY = 1.2


def start_and_end():
    cells, _ = pattern.reset_start()
    start = {}
    for row, col, q, qb in pattern.cell_pairs():
        bit = cells[(row, col)]
        start[q] = SUPPLY * bit
        start[qb] = SUPPLY * (1 - bit)
    return start, dict(start)


def cycles():
    return read_schedule(pattern.CASES / "reset_schedule.csv")


def test_untouched_array_counts_nothing():
    print("checking an untouched array")
    start, end = start_and_end()
    assert reset.cells_disturbed(end, start, cycles(), SUPPLY) == 0


def test_row_zero_overwritten_counts_both_nodes():
    print("checking row 0 taking row 9's data")
    start, end = start_and_end()
    for col in range(pattern.COLUMNS):
        end[pattern.CELL_Q.format(row=0, column=col)] = SUPPLY
        end[pattern.CELL_QB.format(row=0, column=col)] = 0.0
    assert reset.cells_disturbed(end, start, cycles(), SUPPLY) == 2 * pattern.COLUMNS


def test_aborted_write_cells_are_not_judged():
    print("checking that the aborted write's cells are left out")
    start, end = start_and_end()
    for bit in range(pattern.BITS):
        col = pattern.column(bit, 1)
        end[pattern.CELL_Q.format(row=pattern.RESET_ROW, column=col)] = 0.0
        end[pattern.CELL_QB.format(row=pattern.RESET_ROW, column=col)] = SUPPLY
    assert reset.cells_disturbed(end, start, cycles(), SUPPLY) == 0
    assert len(reset.aborted_cells(cycles())) == pattern.BITS


def test_reset_falls_with_clock_high_in_each_aborted_access():
    print("checking the RST_N falls of the stimulus")
    text = (pattern.CASES / "reset_stimulus.spice").read_text()
    assert "28.5n {vdd}" in text and "28.6n 0" in text
    assert "48.5n {vdd}" in text and "48.6n 0" in text


def test_completed_write_is_refused(tmp_path):
    print("checking that a schedule with a completed write is refused")
    start, end = start_and_end()
    wrong = [c for c in cycles()]
    wrong[4].op = "write"
    with pytest.raises(MeasurementError):
        reset.cells_disturbed(end, start, wrong, SUPPLY)
