"""Tests of the wire capacitance measurement on extracted netlists."""
import pytest

from sram_meas import wiring
from sram_meas.waves import MeasurementError

# S3P: 1.2 + 0.3 fF = 1.5 fF; S3N: 0.3 + 2.5 fF = 2.8 fF; xlat_out1: 0.4 fF
NETLIST = """* slice, extracted by Magic
.subckt slice Q VDD VSS
X0 VSS s3n xlat_out1 VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 s3p VSS 1.2e-15
Cw1 s3n s3p 0.3f
Cw2 VDD S3N 2.5fF
Cw3 xlat_out1 Q 4e-16
.ends slice
"""


def write(folder, text, name="slice.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_sums_every_capacitor_on_a_net(tmp_path):
    totals = wiring.wire_capacitance(write(tmp_path, NETLIST), ["s3p", "s3n", "xlat_out1"])
    assert totals["s3p"] == pytest.approx(1.5e-15, rel=1e-9)
    assert totals["s3n"] == pytest.approx(2.8e-15, rel=1e-9)
    assert totals["xlat_out1"] == pytest.approx(0.4e-15, rel=1e-9)


def test_coupling_counts_the_same_in_either_order(tmp_path):
    swapped = NETLIST.replace("Cw1 s3n s3p 0.3f", "Cw1 s3p s3n 0.3f")
    for text in (NETLIST, swapped):
        totals = wiring.wire_capacitance(write(tmp_path, text), ["s3p", "s3n"])
        assert totals["s3p"] == pytest.approx(1.5e-15, rel=1e-9)
        assert totals["s3n"] == pytest.approx(2.8e-15, rel=1e-9)


def test_table_flags_the_node_over_its_budget(tmp_path):
    budget = {"S3P": 2.0, "S3N": 2.0}
    rows, over = wiring.table(write(tmp_path, NETLIST), budget, {})
    assert rows == ["node, wire fF, budget fF", "S3P, 1.50, 2", "S3N, 2.80, 2"]
    assert over == ["S3N"]

    # the larger value on the other node moves the flag with it
    moved = NETLIST.replace("Cw0 s3p VSS 1.2e-15", "Cw0 s3p VSS 3.2e-15").replace("2.5fF", "0.5fF")
    _, over = wiring.table(write(tmp_path, moved), budget, {})
    assert over == ["S3P"]


def test_comparator_outputs_are_read_under_their_instance_path(tmp_path):
    rows, _ = wiring.table(write(tmp_path, NETLIST), {"OUT1": 1.5}, wiring.NETS)
    assert rows[1] == "OUT1, 0.40, 1.5"


def test_command_prints_the_table_and_fails_over_budget(tmp_path, capsys):
    text = NETLIST
    for node in ("s1p", "s1n", "s2p", "s2n", "xlat_out2", "xlat_o2b"):
        text = text.replace(".ends", f"C{node} {node} VSS 1f\n.ends")
    path = write(tmp_path, text)
    assert wiring.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "node, wire fF, budget fF"
    assert "S3N, 2.80, 3" in out
    assert wiring.main([str(write(tmp_path, text.replace("2.5fF", "3.5fF")))]) == 1


def test_missing_net_fails(tmp_path):
    with pytest.raises(MeasurementError):
        wiring.wire_capacitance(write(tmp_path, NETLIST), ["s3p", "s2p"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        wiring.wire_capacitance(tmp_path / "none.spice", ["s3p"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        wiring.wire_capacitance(write(tmp_path, NETLIST.replace("0.3f", "lots")), ["s3p"])


def test_short_capacitor_line_fails(tmp_path):
    with pytest.raises(MeasurementError):
        wiring.wire_capacitance(write(tmp_path, NETLIST.replace("Cw1 s3n s3p 0.3f", "Cw1 s3n 0.3f")), ["s3p"])


def test_netlist_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasurementError):
        wiring.wire_capacitance(write(tmp_path, text), ["s3p"])
