"""Tests of the supply tank measurement."""
import math

import numpy as np
import pytest

from sram_meas import tank
from sram_meas.waves import MeasurementError, read_wrdata


def parallel_rlc(frequency, resistance, inductance, capacitance):
    """|Z| of R, L and C in parallel."""
    omega = 2 * math.pi * frequency
    admittance = 1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance
    return np.abs(1 / admittance)


def sweep(start=10e6, stop=10e9, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_sweep(path, frequency, magnitude, header="frequency zmag", log="No. of Data Rows : 121\n"):
    lines = [header] + [f"{f:.10e} {z:.10e}" for f, z in zip(frequency, magnitude)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / tank.LOG).write_text(log)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    tank.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_damped_rlc_by_hand(tmp_path, monkeypatch, capsys):
    # 20 ohm, 1 nH, 1.6 pF: f0 = 1 / (2 pi sqrt(1.6e-21)) = 3978.9 MHz, Q = 20 sqrt(1.6p / 1n) = 0.8
    frequency = sweep()
    write_sweep(tmp_path / tank.DATA, frequency, parallel_rlc(frequency, 20, 1e-9, 1.6e-12))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["tank_q"] == pytest.approx(0.8, rel=0.02)
    assert figures["tank_peak_ohm"] == pytest.approx(20.0, rel=0.01)
    assert figures["tank_f0_mhz"] == pytest.approx(3978.9, rel=0.01)

    # the -3 dB points of a parallel RLC are f0 (sqrt(1 + 1 / (4 Q^2)) -/+ 1 / (2 Q))
    assert figures["tank_low_mhz"] == pytest.approx(3978.9 * (math.sqrt(1 + 1 / 2.56) - 0.625), rel=0.01)
    assert figures["tank_high_mhz"] == pytest.approx(3978.9 * (math.sqrt(1 + 1 / 2.56) + 0.625), rel=0.01)


def test_sharp_rlc_by_hand():
    # 125 ohm, 1 nH, 1.6 pF: Q = 125 * 0.04 = 5
    frequency = sweep()
    found = tank.resonance(frequency, parallel_rlc(frequency, 125, 1e-9, 1.6e-12))
    assert found["method"] == "bandwidth"
    assert found["q"] == pytest.approx(5.0, rel=0.02)
    assert found["peak"] == pytest.approx(125.0, rel=0.01)


def test_peak_past_one_edge_is_fitted(tmp_path, monkeypatch, capsys):
    # the same Q = 0.8 tank, with the sweep stopped at 5 GHz, before the upper -3 dB point (7.5 GHz)
    frequency = sweep(stop=5e9)
    write_sweep(tmp_path / tank.DATA, frequency, parallel_rlc(frequency, 20, 1e-9, 1.6e-12))
    figures = run(tmp_path, monkeypatch, capsys)
    assert "tank_high_mhz" not in figures
    assert figures["tank_q"] == pytest.approx(0.8, rel=0.02)


def test_higher_peak_wins_in_both_orders():
    # a Q = 5 tank at 3979 MHz beside a lower one at about 398 MHz (100 nH, 1.6 pF), in both orders
    frequency = sweep()
    sharp = parallel_rlc(frequency, 125, 1e-9, 1.6e-12)
    for other in (parallel_rlc(frequency, 60, 100e-9, 1.6e-12), parallel_rlc(frequency, 60, 1e-9, 160e-12)):
        found = tank.resonance(frequency, np.maximum(sharp, other))
        assert found["f0"] == pytest.approx(3978.9e6, rel=0.01)
        assert found["peak"] == pytest.approx(125.0, rel=0.01)


def test_no_peak_inside_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(MeasurementError):
        tank.resonance(frequency, 1 + frequency * 1e-9)


def test_falling_frequencies_fail():
    frequency = sweep()[::-1]
    with pytest.raises(MeasurementError):
        tank.impedance({"frequency": frequency, "zmag": parallel_rlc(frequency, 20, 1e-9, 1.6e-12)})


def test_operating_point_by_gmin_stepping_fails(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_sweep(tmp_path / tank.DATA, frequency, parallel_rlc(frequency, 20, 1e-9, 1.6e-12),
                log="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_sweep(tmp_path / tank.DATA, frequency, parallel_rlc(frequency, 20, 1e-9, 1.6e-12))
    (tmp_path / tank.LOG).unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_sweep(tmp_path / tank.DATA, frequency, parallel_rlc(frequency, 20, 1e-9, 1.6e-12), header="frequency v(vdd)")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_file_fails(tmp_path):
    (tmp_path / tank.DATA).write_text("frequency zmag\n1e7 1.0\n2e7 one\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / tank.DATA)
