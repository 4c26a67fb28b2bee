"""Tests of the waveform reader and the run environment."""
import numpy as np
import pytest

from sram_meas.waves import MeasurementError, read_wrdata, run_dir, vdd

GOOD = """ time            v(clk)          idd
 0.00000000e+00  0.00000000e+00  1.00000000e-04
 1.00000000e-10  6.00000000e-01 -2.50000000e-04

 2.00000000e-10  1.20000000e+00  3.00000000e-04
"""


def test_reads_every_vector(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(GOOD.replace("v(clk)", "V(CLK)"))
    waves = read_wrdata(path)
    assert sorted(waves) == ["idd", "time", "v(clk)"]
    assert waves["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert waves["v(clk)"] == pytest.approx([0.0, 0.6, 1.2])
    assert waves["idd"] == pytest.approx([1e-4, -2.5e-4, 3e-4])
    assert isinstance(waves["idd"], np.ndarray)


@pytest.mark.parametrize("text", [
    "",
    " time v(clk)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(clk) time\n 0 1 2\n",
    " time v(clk)\n 0 1\n 1e-10\n",
    " time v(clk)\n 0 1\n 1e-10 1 2\n",
    " time v(clk)\n 0 1\n 1e-10 abc\n",
    " time v(clk)\n 0 1\n 1e-10 nan\n",
    " time v(clk)\n 0 1\n 1e-10 inf\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path)


def test_run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_dir() == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasurementError):
        run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(MeasurementError):
        run_dir()


def test_vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert vdd() == pytest.approx(1.08)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasurementError):
        vdd()


@pytest.mark.parametrize("value", ["", "one", "nan", "inf", "0", "-1.2"])
def test_garbled_vdd_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(MeasurementError):
        vdd()
