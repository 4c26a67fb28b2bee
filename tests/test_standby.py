"""Tests of the standby bench's post script."""
import numpy as np
import pytest

from sram_meas import standby
from sram_meas.waves import MeasurementError


def write_run(folder, time, idd, header="time idd"):
    lines = [header] + [f"{t:.12e} {i:.12e}" for t, i in zip(time, idd)]
    (folder / "standby.dat").write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    standby.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_last_window(tmp_path, monkeypatch, capsys):
    # 50 uA settling for 79 ns, then 1 uA with a 3 uA triangle 4 ns wide in the last 20 ns
    time = np.array([0, 79, 79.001, 90, 92, 94, 100]) * 1e-9
    idd = np.array([50, 50, 1, 1, 3, 1, 1]) * 1e-6
    write_run(tmp_path, time, idd)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["idd_standby_ua"] == pytest.approx(1.2, abs=0.005)
    assert figures["idd_standby_max_ua"] == pytest.approx(3.0, abs=1e-6)


def test_window_ends_between_samples(tmp_path, monkeypatch, capsys):
    # a ramp from 0 to 10 uA over 100 ns has a mean of 9 uA over its last 20 ns
    write_run(tmp_path, np.array([0, 100]) * 1e-9, np.array([0, 10]) * 1e-6)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["idd_standby_ua"] == pytest.approx(9.0, abs=1e-6)
    assert figures["idd_standby_max_ua"] == pytest.approx(10.0, abs=1e-6)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 10]) * 1e-9, np.array([1, 1]) * 1e-6)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 100]) * 1e-9, np.array([-1, -1]) * 1e-6)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.array([0, 100]) * 1e-9, np.array([1, 1]) * 1e-6, header="time i(vsup)")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "standby.dat").write_text("time idd\n0 1e-6\n5e-8 1e-6\n1e-7 one\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)
