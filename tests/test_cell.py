"""Tests of the bitcell read current and write time measurement."""
from pathlib import Path

import numpy as np
import pytest

from sram_meas import cell, waves

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2


def ramp(time, start, stop, begin, end):
    """Linear move from begin to end between start and stop."""
    return np.interp(time, [start, stop], [begin, end])


def bench(read_current=30e-6, flip_at=0.94e-9, read_flips=False):
    """Wordline 50% at 0.54 ns; Q and QB of the written cell cross at flip_at."""
    time = np.linspace(0.0, 3e-9, 3001)
    data = {"time": time, "v(wl)": ramp(time, 0.5e-9, 0.58e-9, 0.0, SUPPLY)}

    # current out of the BLB source is negative in ngspice's sign
    data["i(vrblb)"] = ramp(time, 0.5e-9, 0.7e-9, 0.0, -read_current)
    data["v(qb1)"] = ramp(time, 1e-9, 1.2e-9, 0.0, SUPPLY if read_flips else 0.1)

    # the written cell's nodes pass each other at the crossing time
    if flip_at is None:
        data["v(q2)"] = np.full_like(time, SUPPLY)
        data["v(qb2)"] = np.full_like(time, 0.05)
    else:
        data["v(q2)"] = ramp(time, flip_at - 0.1e-9, flip_at + 0.1e-9, SUPPLY, 0.0)
        data["v(qb2)"] = ramp(time, flip_at - 0.2e-9, flip_at + 0.2e-9, 0.0, SUPPLY)
    return data


def test_known_figures():
    print("30 uA read, write 0.4 ns after the wordline")
    figures = cell.measure(bench(), SUPPLY)
    assert figures["cell_read_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["write_ns"] == pytest.approx(0.4, abs=1e-3)


def test_other_values():
    print("12 uA read, write 1.3 ns after the wordline")
    figures = cell.measure(bench(read_current=12e-6, flip_at=1.84e-9), SUPPLY)
    assert figures["cell_read_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["write_ns"] == pytest.approx(1.3, abs=1e-3)


def test_crossing_before_wordline_is_not_a_write():
    print("nodes cross before the wordline rises")
    with pytest.raises(waves.MeasurementError):
        cell.measure(bench(flip_at=0.3e-9), SUPPLY)


def test_failed_write_fails():
    print("cell that keeps its data")
    with pytest.raises(waves.MeasurementError, match="no falling crossing"):
        cell.measure(bench(flip_at=None), SUPPLY)


def test_read_upset_fails():
    print("read that flips the cell")
    with pytest.raises(waves.MeasurementError, match="flipped"):
        cell.measure(bench(read_flips=True), SUPPLY)


def test_missing_vector_fails():
    print("run without the read current")
    data = bench()
    del data["i(vrblb)"]
    with pytest.raises(waves.MeasurementError, match="i\\(vrblb\\)"):
        cell.measure(data, SUPPLY)


def test_garbled_file_fails(monkeypatch):
    print("garbled wave file")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "cell_garbled"))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(waves.MeasurementError, match="not a number"):
        cell.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    print("no wave file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(waves.MeasurementError, match="no such file"):
        cell.main()
