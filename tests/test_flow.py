"""Tests of the flow bench's report parsing."""
import json
import shutil
import sys
from pathlib import Path

import pytest

from sram_meas import flow
from sram_meas.waves import MeasurementError

FIXTURES = Path(__file__).parent / "fixtures" / "flow"


def make_folder(folder):
    """A flow work folder holding the reports of a real run (tests/fixtures/flow)."""
    for name, place in (("5_2_route.json", flow.ROUTE_METRICS), ("6_report.json", flow.FINAL_METRICS),
                        ("slacks.rpt", flow.SLACKS), ("holds.rpt", flow.HOLDS), ("outputs.rpt", flow.OUTPUTS)):
        target = folder / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(FIXTURES / name, target)
    return folder


def write_slacks(folder, lines):
    (folder / flow.SLACKS).write_text("\n".join(lines) + "\n")


def write_report(folder, place, lines):
    (folder / place).write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", str(folder)])
    flow.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_known_reports(tmp_path, monkeypatch, capsys):
    print("reading the reports of a real run")
    figures = run(make_folder(tmp_path), monkeypatch, capsys)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.0775)
    assert figures["hold_slack_ns"] == pytest.approx(0.0740)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.3533)
    assert figures["pin_to_output_slow_ns"] == pytest.approx(0.6348)
    assert figures["open_to_output_typ_ns"] == pytest.approx(0.6242)
    assert figures["clock_to_din_fast_ns"] == pytest.approx(0.1873)
    assert figures["latched_delay_slow_ns"] == pytest.approx(0.9896)
    assert figures["latched_delay_fast_ns"] == pytest.approx(0.4023)
    # the hold at the sequencer plus the clock buffer's lag of 0.12 ns
    assert figures["pin_hold_a_slow_ns"] == pytest.approx(0.2251)
    assert figures["pin_hold_d_fast_ns"] == pytest.approx(0.1210)
    assert figures["pin_hold_ns"] == pytest.approx(0.2260)
    assert figures["cells"] == 33
    assert figures["cell_area_um2"] == pytest.approx(640.5, abs=0.1)


def test_typical_hold_is_not_judged(tmp_path, monkeypatch, capsys):
    print("checking that a pin hold at the typical Liberty alone does not set the worst")
    folder = make_folder(tmp_path)
    write_report(folder, flow.HOLDS, ["corner slow a_ns 0.1000 we_ns 0.0500 d_ns 0.0000 rst_n_ns 0.0200",
                                      "corner typ a_ns 0.9000 we_ns 0.9000 d_ns 0.9000 rst_n_ns 0.9000",
                                      "corner fast a_ns 0.0300 we_ns 0.0400 d_ns -0.1000 rst_n_ns 0.0100"])
    figures = run(folder, monkeypatch, capsys)
    assert figures["pin_hold_ns"] == pytest.approx(0.1000 + flow.INBUF_LAG_NS)
    assert "pin_hold_a_typ_ns" not in figures


@pytest.mark.parametrize("slow, fast", [((0.1, 0.3), (0.2, 0.0)), ((0.2, 0.0), (0.1, 0.3))])
def test_worst_pin_hold_in_either_order(tmp_path, monkeypatch, capsys, slow, fast):
    print(f"worst pin hold of WE {slow} at slow and {fast} at fast (A, WE)")
    folder = make_folder(tmp_path)
    write_report(folder, flow.HOLDS, [f"corner slow a_ns {slow[0]} we_ns {slow[1]} d_ns 0.0 rst_n_ns 0.0",
                                      f"corner fast a_ns {fast[0]} we_ns {fast[1]} d_ns 0.0 rst_n_ns 0.0"])
    figures = run(folder, monkeypatch, capsys)
    assert figures["pin_hold_ns"] == pytest.approx(0.3 + flow.INBUF_LAG_NS)
    assert figures["pin_hold_we_slow_ns"] == pytest.approx(slow[1] + flow.INBUF_LAG_NS)
    assert figures["pin_hold_a_fast_ns"] == pytest.approx(fast[0] + flow.INBUF_LAG_NS)


@pytest.mark.parametrize("line", ["corner slow a_ns 0.1 we_ns 0.1 d_ns 0.1",
                                  "corner slow we_ns 0.1 a_ns 0.1 d_ns 0.1 rst_n_ns 0.1",
                                  "corner slow a_ns 0.1 we_ns 0.1 d_ns 0.1 rst_n_ns 1e30",
                                  "corner slow a_ns 0.1 we_ns 0.1 d_ns NaN rst_n_ns 0.1"])
def test_garbled_holds_fail(tmp_path, monkeypatch, capsys, line):
    print(f"checking that the hold line {line!r} fails")
    folder = make_folder(tmp_path)
    write_report(folder, flow.HOLDS, [line, "corner fast a_ns 0.1 we_ns 0.1 d_ns 0.1 rst_n_ns 0.1"])
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


def test_corner_given_twice_fails(tmp_path, monkeypatch, capsys):
    print("checking that a corner given twice fails")
    folder = make_folder(tmp_path)
    write_slacks(folder, ["corner slow setup_slack_ns 0.2000 hold_slack_ns 0.9000",
                          "corner fast setup_slack_ns 0.7000 hold_slack_ns 0.0500",
                          "corner slow setup_slack_ns -0.2000 hold_slack_ns 0.9000"])
    with pytest.raises(MeasurementError, match="twice"):
        run(folder, monkeypatch, capsys)


def test_violations_add_drc_errors_and_antenna_nets(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    path = folder / flow.ROUTE_METRICS
    metrics = json.loads(path.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    path.write_text(json.dumps(metrics))
    assert run(folder, monkeypatch, capsys)["route_violations"] == 4


def test_worst_slack_in_either_order(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    write_slacks(folder, ["corner slow setup_slack_ns 0.2000 hold_slack_ns 0.9000",
                          "corner typ setup_slack_ns -1.0000 hold_slack_ns -1.0000",
                          "corner fast setup_slack_ns 0.7000 hold_slack_ns 0.0500"])
    figures = run(folder, monkeypatch, capsys)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (pytest.approx(0.2), pytest.approx(0.05))
    write_slacks(folder, ["corner fast setup_slack_ns 0.9000 hold_slack_ns 0.3000",
                          "corner slow setup_slack_ns -0.3000 hold_slack_ns 0.6000"])
    figures = run(folder, monkeypatch, capsys)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (pytest.approx(-0.3), pytest.approx(0.3))


@pytest.mark.parametrize("place", [flow.ROUTE_METRICS, flow.FINAL_METRICS, flow.SLACKS, flow.HOLDS, flow.OUTPUTS])
def test_missing_report_fails(tmp_path, monkeypatch, capsys, place):
    folder = make_folder(tmp_path)
    (folder / place).unlink()
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    write_slacks(folder, ["corner slow setup_slack_ns 0.2000 hold_slack_ns 0.9000"])
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


def test_missing_output_corner_fails(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    (folder / flow.OUTPUTS).write_text("corner fast pin_ns 0.2663 open_ns 0.4023 din_ns 0.1873\n")
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


def test_missing_metric_fails(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    path = folder / flow.ROUTE_METRICS
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


@pytest.mark.parametrize("line", ["corner slow setup_slack_ns 0.2 hold_slack_ns",
                                  "corner slow setup_slack_ns 0.2 hold_slack_ns 0.9x",
                                  "corner slow setup_slack_ns INF hold_slack_ns 0.9",
                                  "corner slow setup_slack_ns 0.2 hold_slack_ns 1e30",
                                  "worst slack max 0.20"])
def test_garbled_slacks_fail(tmp_path, monkeypatch, capsys, line):
    folder = make_folder(tmp_path)
    write_slacks(folder, [line, "corner fast setup_slack_ns 0.7000 hold_slack_ns 0.0500"])
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


def test_garbled_metrics_fail(tmp_path, monkeypatch, capsys):
    folder = make_folder(tmp_path)
    (folder / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": "N/A",')
    with pytest.raises(MeasurementError):
        run(folder, monkeypatch, capsys)


DECK = """\
ASEQ [clk_dig] [acc_seq din0_dig] null sram_seq
ALACC acc_seq acc_dig seq_latched
.if (vdd < 1.14)
.model sram_seq d_cosim simulation="ivlng" sim_args=["gate.vvp"] delay={sd}n
.model seq_latched d_buffer rise_delay={sb}n fall_delay={sb}n
.elseif (vdd > 1.26)
.model sram_seq d_cosim simulation="ivlng" sim_args=["gate.vvp"] delay={fd}n
.model seq_latched d_buffer rise_delay={fb}n fall_delay={fb}n
.else
.model sram_seq d_cosim simulation="ivlng" sim_args=["gate.vvp"] delay={td}n
.model seq_latched d_buffer rise_delay={tb}n fall_delay={tb}n
.endif
"""
# the fixture's clock-to-DIN delays, and the latched levels' latest less those
GOOD = dict(sd=0.45, sb=0.54, fd=0.19, fb=0.21, td=0.28, tb=0.34)


def test_deck_delays_by_branch():
    print("reading the write data's and the latched levels' delays of each branch")
    delays = flow.deck_delays(DECK.format(**GOOD))
    assert delays["slow"] == pytest.approx((0.45, 0.99))
    assert delays["fast"] == pytest.approx((0.19, 0.40))
    assert delays["typ"] == pytest.approx((0.28, 0.62))


def test_deck_matching_the_flow_passes(tmp_path):
    print("checking the fixture's delays, DIN 0.4454, 0.2808 and 0.1873 ns and latched 0.9896, 0.6242 and "
          "0.4023 ns, against the deck")
    folder = make_folder(tmp_path)
    netlist = tmp_path / "sram64x4.spice"
    netlist.write_text(DECK.format(**GOOD))
    flow.check_deck(netlist, folder)


@pytest.mark.parametrize("change", [dict(sd=0.99, sb=0.0), dict(sb=0.0), dict(sb=1.08), dict(fd=0.28, td=0.19),
                                    dict(tb=0.21, fb=0.34), dict(td=0.62, tb=0.0)])
def test_deck_off_the_flow_fails(tmp_path, change):
    print(f"checking that the deck with {change} fails")
    folder = make_folder(tmp_path)
    netlist = tmp_path / "sram64x4.spice"
    netlist.write_text(DECK.format(**{**GOOD, **change}))
    with pytest.raises(MeasurementError):
        flow.check_deck(netlist, folder)


@pytest.mark.parametrize("latest", ["pin", "open"])
def test_deck_takes_the_latest_latched_output(tmp_path, latest):
    print(f"checking that the latched levels take the latest of the pin and opening delays, here {latest}")
    folder = make_folder(tmp_path)
    values = {"pin": 0.3, "open": 0.3, "din": 0.2}
    values[latest] = 0.8
    line = " ".join(f"{name}_ns {value}" for name, value in values.items())
    write_report(folder, flow.OUTPUTS, [f"corner {corner} {line}" for corner in ("slow", "typ", "fast")])
    netlist = tmp_path / "sram64x4.spice"
    same = dict(sd=0.2, sb=0.6, fd=0.2, fb=0.6, td=0.2, tb=0.6)
    netlist.write_text(DECK.format(**same))
    flow.check_deck(netlist, folder)
    netlist.write_text(DECK.format(**{**same, "sb": 0.1}))
    with pytest.raises(MeasurementError):
        flow.check_deck(netlist, folder)


def test_deck_missing_a_branch_fails():
    print("checking that a deck without the typical branch fails")
    text = DECK.format(**GOOD)
    text = text[:text.index(".else\n")] + ".endif\n"
    with pytest.raises(MeasurementError):
        flow.deck_delays(text)


def test_deck_missing_the_buffer_fails():
    print("checking that a branch without the latched-level buffer fails")
    text = DECK.format(**GOOD).replace(".model seq_latched d_buffer rise_delay=0.21n fall_delay=0.21n\n", "")
    with pytest.raises(MeasurementError, match="lacks"):
        flow.deck_delays(text)


def test_deck_without_a_delay_fails():
    print("checking that a delay not in ns fails")
    with pytest.raises(MeasurementError):
        flow.deck_delays(DECK.format(**GOOD).replace("delay=0.45n", "delay=1e-9"))


def test_deck_buffer_with_unequal_edges_fails():
    print("checking that a buffer whose rise and fall delays differ fails")
    with pytest.raises(MeasurementError):
        flow.deck_delays(DECK.format(**GOOD).replace("fall_delay=0.54n", "fall_delay=0.50n"))
