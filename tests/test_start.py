"""Tests of the whole-macro start node sets."""
import pytest

from sram_meas import start
from sram_meas.waves import MeasurementError

# an ngspice log's table as signoff's run.log holds it, at 1.08 V
LOG = """Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_src                                   1.08
vdd_pkg                                   1.08
vdd                                       1.08
clk                                9.13748e-10
xdut.sae                           2.1e-07
xdut.wlen_b                              1.079
xdut.xctrl.xsan.mid                      0.054
xdut.xrowdec.xsel1.m1                    0.972
xdut.xarray.q0_0                          1.08
xdut.xslice0.xs1_tail                    0.05
xdut.xslice0.qb                           1.08
xdut.xdecap.mid                           1.08
xdut.xctrl.xsad.xck.1                     1.08
xdut.pre_n_d                                 0
vbn_ref                                  0.601
xbiasref.kn1                             0.253
xbiasref.kp2                             1.079
xbiasref.kn7.1                           0.162
lsup#branch                        1.81638e-08

No. of Data Rows : 59
"""


def test_known_levels():
    print("rails, three levels between them, and the nodes that are left out")
    lines = start.nodeset_lines(start.operating_point(LOG), "a test table")
    assert lines[0].startswith("* Whole-macro start node sets")
    assert lines[1:] == [
        ".nodeset v(vdd_pkg)={vdd}",
        ".nodeset v(vdd)={vdd}",
        ".nodeset v(xdut.sae)=0",
        ".nodeset v(xdut.wlen_b)={vdd}",
        ".nodeset v(xdut.xctrl.xsan.mid)={0.050*vdd}",
        ".nodeset v(xdut.xrowdec.xsel1.m1)={0.900*vdd}",
        ".nodeset v(xdut.xslice0.xs1_tail)={0.046*vdd}",
    ]


def test_instance_copy_alone():
    print("the bias copy's own nodes, without the supply, the macro or its top-level port")
    lines = start.nodeset_lines(start.operating_point(LOG), "a test table", "xbiasref")
    assert lines[0].startswith("* Start node sets of the instance xbiasref")
    assert lines[1:] == [
        ".nodeset v(xbiasref.kn1)={0.234*vdd}",
        ".nodeset v(xbiasref.kp2)={vdd}",
    ]


def test_missing_instance_fails():
    print("an instance that the table does not hold")
    with pytest.raises(MeasurementError):
        start.nodeset_lines(start.operating_point(LOG), "a test table", "xbiasre")


def test_level_is_relative_to_the_supply():
    print("a level halfway up at 1.2 V and at 1.08 V")
    assert start.level(0.6, 1.2) == "{0.500*vdd}"
    assert start.level(0.54, 1.08) == "{0.500*vdd}"
    assert start.level(0.3, 1.2) == "{0.250*vdd}"
    assert start.level(0.004, 1.2) == "0"
    assert start.level(1.196, 1.2) == "{vdd}"


def test_missing_table_fails():
    print("a log without the operating point")
    with pytest.raises(MeasurementError):
        start.operating_point("Note: Starting dynamic gmin stepping\n")


def test_garbled_row_fails():
    print("a row that is not a node and a number")
    with pytest.raises(MeasurementError):
        start.operating_point(LOG.replace("xdut.sae                           2.1e-07", "xdut.sae  nan?"))


def test_missing_supply_fails():
    print("a table without vdd")
    with pytest.raises(MeasurementError):
        start.operating_point(LOG.replace("vdd                                       1.08\n", ""))
