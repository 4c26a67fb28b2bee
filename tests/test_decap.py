"""Tests of the decap leakage measurement."""
import numpy as np
import pytest

from sram_meas import decap
from sram_meas.waves import MeasurementError


def write_run(folder, time, idd, header="time idd"):
    lines = [header] + [f"{t:.12e} {i:.12e}" for t, i in zip(time, idd)]
    (folder / decap.DATA).write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    decap.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_leakage_over_the_last_nanosecond(tmp_path, monkeypatch, capsys):
    # 1 mA of charging in the first nanosecond, then 0.2 uA with a 0.6 uA triangle 0.2 ns wide
    time = np.array([0, 0.5, 0.999, 1.0, 1.4, 1.5, 1.6, 2.0]) * 1e-9
    idd = np.array([1e3, 1e3, 1e3, 0.2, 0.2, 0.6, 0.2, 0.2]) * 1e-6
    write_run(tmp_path, time, idd)
    assert run(tmp_path, monkeypatch, capsys)["decap_leak_ua"] == pytest.approx(0.24, rel=1e-3)


def test_current_below_resolution_prints_the_bound(tmp_path, monkeypatch, capsys):
    for value in (-6.4e-15, 0.0, 3e-13):
        write_run(tmp_path, np.array([0, 2]) * 1e-9, np.array([value, value]))
        assert run(tmp_path, monkeypatch, capsys)["decap_leak_ua"] == pytest.approx(1e-6)


def test_current_back_into_the_supply_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 2]) * 1e-9, np.array([-0.1, -0.1]) * 1e-6)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 0.5]) * 1e-9, np.array([1, 1]) * 1e-6)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 2]) * 1e-9, np.array([1, 1]) * 1e-6, header="time i(vsup)")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / decap.DATA).write_text("time idd\n0 1e-6\n1e-9 1e-6\n2e-9 lots\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)
