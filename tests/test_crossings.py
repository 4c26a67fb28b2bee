"""Tests of the crossings table."""
import pytest

from sram_meas import crossings
from sram_meas.waves import MeasurementError

GOOD = """cell ff_1p08V_125C: cell_read_ua=54.43, write_ns=0.3797
row cell_read_current, met on the schematic: 54.43 uA (at least 15) at ff_1p08V_125C
row cell_write, met on the schematic: 0.3797 ns (at most 1.5) at ff_1p08V_125C
Not a sign-off. Schematic of bitcell, precharge; runs in build/crossings/runs/cell@ff_1p08V_125C/spec
signoff sim exited with 0
"""

FAILED = """stage tt_1p20V_27C_wcs: the post of bench stage exited with 1: MeasurementError: no vector v(q)
row stage1_gain, not measured: 1 of 1 runs gave no value
signoff sim exited with 1
"""

KINDS = {"cell_read_current": "own", "cell_write": "own", "stage1_gain": "own", "checkerboard": "locked"}


def test_figures_and_rows_of_a_good_run(tmp_path):
    (tmp_path / "cell@ff_1p08V_125C.log").write_text(GOOD)
    log = crossings.read_log(tmp_path / "cell@ff_1p08V_125C.log", "cell")
    assert log["status"] == 0
    assert log["cases"] == [{"case": "ff_1p08V_125C", "figures": {"cell_read_ua": 54.43, "write_ns": 0.3797}}]
    assert [row["row"] for row in log["rows"]] == ["cell_read_current", "cell_write"]
    assert log["rows"][0]["status"] == "met on the schematic"

    text, problems = crossings.table(["cell@ff_1p08V_125C"], tmp_path, KINDS)
    assert problems == []
    assert "| cell | ff_1p08V_125C | 0 | ff_1p08V_125C | cell_read_ua = 54.43, write_ns = 0.3797 |" in text
    assert "| cell | ff_1p08V_125C | cell_write | own | met on the schematic |" in text


def test_failed_run_is_listed_and_reported(tmp_path):
    (tmp_path / "stage@tt_1p20V_27C_wcs.log").write_text(FAILED)
    text, problems = crossings.table(["stage@tt_1p20V_27C_wcs"], tmp_path, KINDS)
    assert "| stage | tt_1p20V_27C_wcs | 0 | failed |" in text
    assert "| stage | tt_1p20V_27C_wcs | stage1_gain | own | not measured |" in text
    assert len(problems) == 3


def test_run_without_a_log_is_not_run(tmp_path):
    text, problems = crossings.table(["macro@ff_1p08V_125C", "slice_read@ss_1p08V_m40C@30"], tmp_path, KINDS)
    assert "| macro | ff_1p08V_125C | 0 | not run | |" in text
    assert "| slice_read | ss_1p08V_m40C | 30 | not run | |" in text
    assert problems == []


def test_unfinished_log_fails(tmp_path):
    (tmp_path / "cell@ff_1p08V_125C.log").write_text(GOOD.replace("signoff sim exited with 0\n", ""))
    with pytest.raises(MeasurementError):
        crossings.table(["cell@ff_1p08V_125C"], tmp_path, KINDS)


def test_garbled_figures_are_a_failure(tmp_path):
    (tmp_path / "cell@ff_1p08V_125C.log").write_text(GOOD.replace("write_ns=0.3797", "write_ns=fast"))
    text, problems = crossings.table(["cell@ff_1p08V_125C"], tmp_path, KINDS)
    assert "| cell | ff_1p08V_125C | 0 | failed |" in text
    assert problems


def test_mismatch_spread_is_read_as_figures():
    values = crossings.figures("reads_correct=10, delay_max_ns=1.8264..2.2177(sigma 0.0882)")
    assert values == {"reads_correct": 10.0, "delay_max_ns_min": 1.8264, "delay_max_ns_max": 2.2177,
                      "delay_max_ns_sigma": 0.0882}
    assert crossings.figures("delay_max_ns=1.8..fast(sigma 0.1)") is None
    assert crossings.figures("delay_max_ns=1.8..2.2(sigma)") is None


def test_run_names():
    assert crossings.run_name("slice_read@ss_1p08V_m40C@30") == ("slice_read", "ss_1p08V_m40C", 30)
    assert crossings.run_name("stage@tt_1p20V_27C_bcs") == ("stage", "tt_1p20V_27C_bcs", 0)
    for name in ("stage", "stage@", "stage@tt@many", "a@b@1@2"):
        with pytest.raises(MeasurementError):
            crossings.run_name(name)


def test_row_kinds_from_the_configurations():
    kinds = crossings.row_kinds()
    assert kinds["checkerboard"] == "locked"
    assert kinds["stage1_gain"] == "own"
    assert kinds["tank_q"] == "own"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.row_kinds(locked=tmp_path / "nothing.toml")
