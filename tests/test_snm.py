"""Tests of the read SNM measurement."""
from pathlib import Path

import numpy as np
import pytest

from sram_meas import snm, waves

CASES = Path(__file__).parent / "cases"


def step_butterfly(supply, trip_a, trip_b):
    """Two ideal inverters: QB steps at Q = trip_a, Q steps at QB = trip_b."""
    curve_a = ([0.0, trip_a, trip_a, supply], [supply, supply, 0.0, 0.0])
    curve_b = ([supply, supply, 0.0, 0.0], [0.0, trip_b, trip_b, supply])
    return curve_a, curve_b


def write_sweep(path, forced, sensed, forced_name, sensed_name):
    with open(path, "w") as file:
        file.write(f" v-sweep  {forced_name}  {sensed_name}\n")
        for x, y in zip(forced, sensed):
            file.write(f" {x:.10e}  {x:.10e}  {y:.10e}\n")


def test_symmetric_steps():
    print("steps at mid-supply")
    low, high = snm.lobe_squares(*step_butterfly(1.2, 0.6, 0.6))
    assert low == pytest.approx(0.6, abs=1e-9)
    assert high == pytest.approx(0.6, abs=1e-9)


def test_lopsided_steps_q_low_smaller():
    print("lobe holding Q low is the smaller")
    # Q low lobe min(0.4, 1.2 - 0.6), Q high lobe min(1.2 - 0.4, 0.6)
    curves = step_butterfly(1.2, 0.4, 0.6)
    assert snm.lobe_squares(*curves) == pytest.approx((0.4, 0.6), abs=1e-9)
    assert snm.read_snm(*curves) == pytest.approx(0.4, abs=1e-9)


def test_lopsided_steps_q_high_smaller():
    print("lobe holding Q high is the smaller")
    # Q low lobe min(0.9, 1.2 - 0.7), Q high lobe min(1.2 - 0.9, 0.7)
    curves = step_butterfly(1.2, 0.9, 0.7)
    assert snm.lobe_squares(*curves) == pytest.approx((0.5, 0.3), abs=1e-9)
    assert snm.read_snm(*curves) == pytest.approx(0.3, abs=1e-9)


def test_gain_two_lines():
    print("straight lines of gain 2")
    # solved by hand: the square's corner sits at (0, 0.75) on one curve, side 0.25
    curve_a = ([0.0, 0.25, 0.75, 1.0], [1.0, 1.0, 0.0, 0.0])
    curve_b = ([1.0, 1.0, 0.0, 0.0], [0.0, 0.25, 0.75, 1.0])
    assert snm.lobe_squares(curve_a, curve_b) == pytest.approx((0.25, 0.25), abs=1e-9)


def test_closed_lobe_reads_zero():
    print("cell that keeps only Q high")
    curves = step_butterfly(1.2, 0.0, 0.6)
    low, high = snm.lobe_squares(*curves)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(0.6, abs=1e-9)


def test_files_sampled_steps(tmp_path, monkeypatch, capsys):
    print("sampled sweeps through the files")
    supply = 1.08
    sweep = np.linspace(0.0, supply, 1081)
    write_sweep(tmp_path / snm.FORCED_Q_FILE, sweep, np.where(sweep < 0.45, supply, 0.0), snm.Q, snm.QB)
    write_sweep(tmp_path / snm.FORCED_QB_FILE, sweep, np.where(sweep < 0.7, supply, 0.0), snm.QB, snm.Q)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    assert snm.main() == 0
    # lobes min(0.45, 0.38) and min(0.63, 0.7), within one sweep step
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("read_snm_mv")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(380.0, abs=1.5)


def test_garbled_file_fails(monkeypatch):
    print("garbled sweep file")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "snm_garbled"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(waves.MeasurementError, match="snm_force_qb"):
        snm.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    print("no sweep files")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(waves.MeasurementError, match="no such file"):
        snm.main()


def test_short_sweep_fails(tmp_path, monkeypatch):
    print("sweep that stops short of the supply")
    sweep = np.linspace(0.0, 0.9, 901)
    write_sweep(tmp_path / snm.FORCED_Q_FILE, sweep, np.where(sweep < 0.6, 1.2, 0.0), snm.Q, snm.QB)
    write_sweep(tmp_path / snm.FORCED_QB_FILE, sweep, np.where(sweep < 0.6, 1.2, 0.0), snm.QB, snm.Q)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(waves.MeasurementError, match="sweeps"):
        snm.main()


def write_steps(folder, supply, trip_a=0.45, trip_b=0.7):
    """Both half sweeps of two ideal inverters, each file naming its forced node first."""
    sweep = np.linspace(0.0, supply, 1081)
    write_sweep(folder / snm.FORCED_Q_FILE, sweep, np.where(sweep < trip_a, supply, 0.0), snm.Q, snm.QB)
    write_sweep(folder / snm.FORCED_QB_FILE, sweep, np.where(sweep < trip_b, supply, 0.0), snm.QB, snm.Q)
    return sweep


def test_swapped_node_fails(tmp_path, monkeypatch):
    print("sweep that forced QB where the file says Q")
    supply = 1.2
    sweep = write_steps(tmp_path, supply)
    write_sweep(tmp_path / snm.FORCED_Q_FILE, sweep, np.where(sweep < 0.45, supply, 0.0), snm.QB, snm.Q)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    with pytest.raises(waves.MeasurementError, match="does not follow the sweep"):
        snm.main()


def test_missing_node_fails(tmp_path, monkeypatch):
    print("sweep file without the QB vector")
    supply = 1.2
    sweep = write_steps(tmp_path, supply)
    with open(tmp_path / snm.FORCED_Q_FILE, "w") as file:
        file.write(f" v-sweep  {snm.Q}\n")
        for x in sweep:
            file.write(f" {x:.10e}  {x:.10e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    with pytest.raises(waves.MeasurementError, match=r"no vector v\(qb\)"):
        snm.main()


def test_node_that_nothing_drives_fails(tmp_path, monkeypatch):
    print("QB port that reaches no inverter, so QB stays put while Q is forced")
    supply = 1.2
    sweep = write_steps(tmp_path, supply)
    write_sweep(tmp_path / snm.FORCED_Q_FILE, sweep, np.full_like(sweep, supply), snm.Q, snm.QB)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    with pytest.raises(waves.MeasurementError, match="stays on one side"):
        snm.main()
