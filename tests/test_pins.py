"""Tests of the pins bench's post script."""
import numpy as np
import pytest

from sram_meas import macro, pattern, pins
from sram_meas.waves import MeasurementError

NS = 1e-9
VDD = 1.2
HALF_EDGE = 0.05 * NS
# WLEN_B falls this long after each access's clock, and the latched levels settle this long
# after the pins move, so the levels lead WLEN_B by 0.5 + 1.5 - 1.2 = 0.8 ns at the limit.
WLEN_DELAY = 0.5
SETTLE_DELAY = 1.2


def edge(points, middle, before, after):
    """Add a 100 ps edge centred on middle to a list of (time, value) points."""
    if before != after:
        points += [(middle - HALF_EDGE, before), (middle + HALF_EDGE, after)]


def write_table(path, vectors, stop):
    """A wrdata file of named vectors given as (time, value) points."""
    time = np.unique(np.concatenate([[point[0] for point in points] for points in vectors.values()] + [[stop]]))
    time = time[time <= stop]
    columns = [np.interp(time, *zip(*sorted(points))) for points in vectors.values()]
    with open(path, "w") as stream:
        stream.write("time " + " ".join(vectors) + "\n")
        for row in zip(time, *columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def synthetic_run(folder, access=1.5, moved=None, settle=None, glitches=(), wrong=None):
    """Write the files of a pins run whose reads come right and whose pins follow the schedule.

    moved maps (pin, cycle) to ns added to that pin's edge into the cycle, settle maps a
    cycle to the levels' settling in ns after its pin change (else SETTLE_DELAY), glitches
    lists (cycle, row, mV) peaking 3 ns after that cycle's clock, and wrong = (cycle, bit)
    leaves one read bit at its old value. The schedule is pins.SCHEDULE.
    """
    cycles = macro.read_schedule(pins.SCHEDULE, pins.SCHEDULE_EXTRA)
    setups = pins.read_setups(pins.SCHEDULE, cycles)
    moved, settle = moved or {}, settle or {}
    levels = pattern.pins_levels(pattern.pins_cycles())
    stop = cycles[-1].end
    vectors = {}

    # clock, then A, WE and D moving at each cycle's setup before its rise
    clock = [(0.0, 0.0)]
    for cycle in cycles:
        fall = cycle.clk_rise + (cycle.end - cycle.start) / 2
        edge(clock, cycle.clk_rise, 0.0, VDD)
        edge(clock, fall, VDD, 0.0)
    vectors["v(clk)"] = clock
    for pin in pattern.PINS_TIMED:
        points = [(0.0, levels[0][pin] * VDD)]
        for cycle, before, after in zip(cycles[1:], levels, levels[1:]):
            middle = cycle.clk_rise - setups[cycle.index] + moved.get((pin, cycle.index), 0.0) * NS
            edge(points, middle, before[pin] * VDD, after[pin] * VDD)
        vectors[f"v({pin.lower()})"] = points

    # Q of every read access ns after the clock, starting opposite to the first read
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    for bit in range(pattern.BITS):
        level = 1 - (reads[0].word >> bit & 1)
        points = [(0.0, level * VDD)]
        for cycle in reads:
            target = cycle.word >> bit & 1
            if wrong == (cycle.index, bit):
                continue
            edge(points, cycle.clk_rise + access * NS, level * VDD, target * VDD)
            level = target
        vectors[f"v(q{bit})"] = points
    vectors["idd"] = [(0.0, 0.2e-3)]

    # wordlines, WLEN_B and the latched levels of every access
    lines = {row: [(0.0, 0.0)] for row in range(pattern.ROWS)}
    enable = [(0.0, VDD)]
    predecode = {(group, k): [(0.0, VDD * (k != 0))] for group in range(2) for k in range(4)}
    column = {k: [(0.0, 0.0)] for k in range(2)}
    read_level, write_level = [(0.0, 0.0)], [(0.0, 0.0)]
    state = {"row": 0, "ca": 0, "rd": 0, "wr": 0}
    for cycle in (cycle for cycle in cycles if cycle.op in ("read", "write")):
        fall = cycle.clk_rise + (cycle.end - cycle.start) / 2
        edge(lines[cycle.row], cycle.clk_rise + 1.0 * NS, 0.0, VDD)
        edge(lines[cycle.row], fall + 0.3 * NS, VDD, 0.0)
        edge(enable, cycle.clk_rise + WLEN_DELAY * NS, VDD, 0.0)
        edge(enable, fall + 0.2 * NS, 0.0, VDD)

        when = cycle.clk_rise - setups[cycle.index] + settle.get(cycle.index, SETTLE_DELAY) * NS
        for group in range(2):
            for k in range(4):
                selected = (state["row"] >> 2 * group & 3) == k
                now = (cycle.row >> 2 * group & 3) == k
                edge(predecode[(group, k)], when, VDD * (not selected), VDD * (not now))
        for k in range(2):
            edge(column[k], when, VDD * (state["ca"] >> k & 1), VDD * (cycle.ca >> k & 1))
        rd, wr = int(cycle.op == "read"), int(cycle.op == "write")
        edge(read_level, when, VDD * state["rd"], VDD * rd)
        edge(write_level, when, VDD * state["wr"], VDD * wr)
        state = {"row": cycle.row, "ca": cycle.ca, "rd": rd, "wr": wr}
    for index, row, millivolts in glitches:
        peak = cycles[index].clk_rise + 3 * NS
        lines[row] += [(peak - 0.1 * NS, 0.0), (peak, millivolts * 1e-3), (peak + 0.1 * NS, 0.0)]

    wordlines = {f"v(xdut.wl{row})": points for row, points in lines.items()}
    wordlines["v(xdut.wlen_b)"] = enable
    for (group, k), points in predecode.items():
        wordlines[f"v(xdut.xrowdec.p{group}_{k})"] = points
    wordlines["v(xdut.ca0)"], wordlines["v(xdut.ca1)"] = column[0], column[1]
    wordlines["v(xdut.xctrl.rd)"], wordlines["v(xdut.xctrl.wr)"] = read_level, write_level
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)] + ["idd"] + pins.PIN_VECTORS
    write_table(folder / "pins.dat", {name: vectors[name] for name in names}, stop)
    write_table(folder / "pins_wl.dat", wordlines, stop)

    # storage nodes at the start and with every write done at the end
    start = {}
    for line in (pattern.CASES / "pins_ic.spice").read_text().splitlines()[1:]:
        node, level = line[len(".ic v("):].split(")=")
        start[node] = VDD if level == "{vdd}" else 0.0
    end = dict(start)
    for cycle in cycles:
        if cycle.op == "write":
            for bit in range(pattern.BITS):
                place = {"row": cycle.row, "column": pattern.column(bit, cycle.ca)}
                value = cycle.word >> bit & 1
                end[pattern.CELL_Q.format(**place)] = value * VDD
                end[pattern.CELL_QB.format(**place)] = (1 - value) * VDD
    write_nodes(folder / "start.txt", start)
    write_nodes(folder / "end.txt", end)
    return cycles


def write_nodes(path, values):
    path.write_text("".join(f"{node} {value:g}\n" for node, value in values.items()))


def run(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pins.main()


def printed(capsys):
    output = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines()
               if " = " in line}
    return figures, output.err


def early_read():
    """Index of the read whose pins move right after the write's CLK fall."""
    return 2 + [access[4] for access in pattern.PINS_ACCESSES].index(True)


def test_clean_run(tmp_path, monkeypatch, capsys):
    print("checking a clean run's figures")
    synthetic_run(tmp_path)
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["setup_ns"] == pytest.approx(1.5, abs=1e-9)
    assert figures["bits_correct"] == 16
    assert figures["cells_disturbed"] == 0
    assert figures["wl_glitch_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.005)
    assert figures["settle_lead_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["pin_to_level_ns"] == pytest.approx(1.2, abs=0.005)
    assert figures["start_margin_v"] == pytest.approx(0.6)
    assert errors == ""


def test_setup_read_from_the_schedule(tmp_path, monkeypatch, capsys):
    # every access at 3 ns, and the early read's pins where they were
    print("checking that setup_ns follows a schedule at 3 ns")
    text = pins.SCHEDULE.read_text().replace(",1.5\n", ",3\n")
    (tmp_path / "schedule.csv").write_text(text)
    monkeypatch.setattr(pins, "SCHEDULE", tmp_path / "schedule.csv")
    synthetic_run(tmp_path)
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["setup_ns"] == pytest.approx(3.0, abs=1e-9)
    assert figures["settle_lead_ns"] == pytest.approx(0.5 + 3.0 - 1.2, abs=0.005)


def test_schedule_setups_known():
    print("checking the schedule's setups")
    cycles = macro.read_schedule(pins.SCHEDULE, pins.SCHEDULE_EXTRA)
    setups = [setup / NS for setup in pins.read_setups(pins.SCHEDULE, cycles)]
    assert setups[:2] == pytest.approx([5.05, 15.05])
    assert setups[early_read()] == pytest.approx(4.9)
    others = [setup for index, setup in enumerate(setups) if index not in (0, 1, early_read())]
    assert others == pytest.approx([1.5] * (len(cycles) - 3))
    assert pins.setup_limit(cycles, pins.read_setups(pins.SCHEDULE, cycles)) == pytest.approx(1.5 * NS)


@pytest.mark.parametrize("pin, cycle, shift", [("A3", 3, 0.1), ("WE", 4, -1.5), ("D1", 6, 1.5), ("A0", 7, 0.2)])
def test_pin_off_schedule_fails(tmp_path, monkeypatch, pin, cycle, shift):
    print(f"checking that {pin} moving {shift} ns off the schedule into cycle {cycle} fails")
    synthetic_run(tmp_path, moved={(pin, cycle): shift})
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_pin_at_double_setup_fails(tmp_path, monkeypatch):
    print("checking that pins at twice the setup fail against the schedule")
    cycles = macro.read_schedule(pins.SCHEDULE, pins.SCHEDULE_EXTRA)
    moved = {(pin, cycle.index): -1.5 for pin in pattern.PINS_TIMED for cycle in cycles
             if cycle.index not in (0, early_read())}
    synthetic_run(tmp_path, moved=moved)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_pins_at_the_clock_fall_fail(tmp_path, monkeypatch):
    # every edge at the limit before the CLK fall in place of the rise
    print("checking that pins timed from the CLK fall fail")
    cycles = macro.read_schedule(pins.SCHEDULE, pins.SCHEDULE_EXTRA)
    moved = {(pin, cycle.index): -5.0 for pin in pattern.PINS_TIMED for cycle in cycles
             if cycle.index not in (0, early_read())}
    synthetic_run(tmp_path, moved=moved)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("first, second", [(150.0, 40.0), (40.0, 150.0)])
def test_worst_wordline_glitch(tmp_path, monkeypatch, capsys, first, second):
    # the next read's row during the write before it, and the written row during that read
    print(f"checking the worst of glitches of {first} and {second} mV")
    index = early_read()
    cycles = macro.read_schedule(pins.SCHEDULE, pins.SCHEDULE_EXTRA)
    glitches = [(index - 1, cycles[index].row, first), (index, cycles[index - 1].row, second)]
    synthetic_run(tmp_path, glitches=glitches)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["wl_glitch_mv"] == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("late, later", [(3, 8), (8, 3)])
def test_smallest_settle_lead(tmp_path, monkeypatch, capsys, late, later):
    print(f"checking that the latest settling of cycles {late} and {later} sets settle_lead_ns")
    synthetic_run(tmp_path, settle={late: 1.6, later: 1.9})
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["settle_lead_ns"] == pytest.approx(0.5 + 1.5 - 1.9, abs=0.005)
    assert figures["pin_to_level_ns"] == pytest.approx(1.9, abs=0.005)


def test_level_after_wlen_is_a_negative_lead(tmp_path, monkeypatch, capsys):
    print("checking that a level settling after WLEN_B's fall gives a negative lead")
    synthetic_run(tmp_path, settle={5: 2.3})
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["settle_lead_ns"] == pytest.approx(0.5 + 1.5 - 2.3, abs=0.005)
    assert figures["pin_to_level_ns"] == pytest.approx(2.3, abs=0.005)


def test_early_read_is_not_a_setup_case(tmp_path, monkeypatch, capsys):
    # levels that settle late in the read after the address change do not count
    print("checking that the early read's levels are not held to the limit")
    synthetic_run(tmp_path, settle={early_read(): 4.5})
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["settle_lead_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["pin_to_level_ns"] == pytest.approx(1.2, abs=0.005)


def test_wrong_bit(tmp_path, monkeypatch, capsys):
    print("checking that a read bit left at its old value is counted")
    synthetic_run(tmp_path, wrong=(early_read(), 2))
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    # the bit is wrong, and right but unchanged on the read after it
    assert figures["bits_correct"] == 14
    assert "wrong value" in errors


def test_write_landing_on_the_next_row(tmp_path, monkeypatch, capsys):
    # the write before the address change reaching the row read next
    print("checking a write that also lands on the next read's row")
    cycles = synthetic_run(tmp_path)
    index = early_read()
    end = macro.read_nodes(tmp_path / "end.txt", pattern.storage_nodes())
    for bit in range(pattern.BITS):
        place = {"row": cycles[index].row, "column": pattern.column(bit, cycles[index - 1].ca)}
        value = cycles[index - 1].word >> bit & 1
        end[pattern.CELL_Q.format(**place)] = value * VDD
        end[pattern.CELL_QB.format(**place)] = (1 - value) * VDD
    write_nodes(tmp_path / "end.txt", end)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["cells_disturbed"] == 2 * pattern.BITS


def test_start_near_half_supply_fails(tmp_path, monkeypatch, capsys):
    print("checking that a start near VDD/2 fails")
    synthetic_run(tmp_path)
    start = macro.read_nodes(tmp_path / "start.txt", pattern.storage_nodes())
    start[pattern.latch_pairs()[1][0]] = VDD / 2 + 0.1
    write_nodes(tmp_path / "start.txt", start)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch)
    assert failure.value.code not in (0, None)


@pytest.mark.parametrize("name", ["pins.dat", "pins_wl.dat", "start.txt", "end.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    print(f"checking that a missing {name} fails")
    synthetic_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("name, vector", [("pins.dat", "v(we)"), ("pins.dat", "v(d3)"),
                                          ("pins_wl.dat", "v(xdut.wl12)"), ("pins_wl.dat", "v(xdut.xctrl.wr)"),
                                          ("pins_wl.dat", "v(xdut.wlen_b)")])
def test_missing_vector_fails(tmp_path, monkeypatch, name, vector):
    print(f"checking that {name} without {vector} fails")
    synthetic_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    column = lines[0].split().index(vector)
    path.write_text("\n".join(" ".join(word for k, word in enumerate(line.split()) if k != column)
                              for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_garbled_wave_fails(tmp_path, monkeypatch):
    print("checking that a garbled number fails")
    synthetic_run(tmp_path)
    path = tmp_path / "pins.dat"
    text = path.read_text()
    path.write_text(text.replace("e-09 ", "e-09x ", 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("old, new", [
    (",pass,setup_ns", ",pass"),
    (",pass,setup_ns", ",pass,setup"),
    ("read,5,1,5,1,1.5", "read,5,1,5,1,fast"),
    ("read,5,1,5,1,1.5", "read,5,1,5,1,-1.5"),
    ("read,5,1,5,1,1.5", "read,5,1,5,1,0"),
    ("read,5,1,5,1,1.5", "read,5,1,5,1,45.1"),
])
def test_garbled_schedule_fails(tmp_path, old, new):
    print(f"checking that a schedule with {new!r} for {old!r} fails")
    text = pins.SCHEDULE.read_text()
    assert old in text
    path = tmp_path / "schedule.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        cycles = macro.read_schedule(path, pins.SCHEDULE_EXTRA)
        pins.read_setups(path, cycles)
