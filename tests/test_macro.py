"""Tests of the macro bench's post script."""
import numpy as np
import pytest

from sram_meas import macro, pattern
from sram_meas.waves import MeasurementError

NS = 1e-9
VDD = 1.2
# Q starts at 1010 (Q3..Q0): bits 0 and 2 must fall on the first read, bits 1 and 3 already hold 0.
FIRST_Q = [1, 0, 1, 0]


def synthetic_run(folder, schedule, rise=2.0, fall=2.0, events=None, idd_read=0.25e-3, clock_shift=0.0,
                  wordline=1.2, slow_row=None, clken=0.7, late_clken=None, glitches=(), dips=(), races=None,
                  late_precharge=None, vbn_steps=(), late_data=(), settled=0.6, vbn_start=0.6):
    """Write the files of a run whose reads all come right, unless events say otherwise.

    events maps (cycle, bit) to a list of (ns after the clock's 50% point, Q level).
    CLKEN rises clken ns after the clock, late_clken = (cycle, ns) once later; glitches
    lists (cycle, row, mV) on wordlines, dips (cycle, mV) on v(vdd) below the supply;
    races maps a cycle to WLEN_B's fall less the predecode's settling in ns (else 0.1).
    PRE_N rises 0.3 ns after every access's clock, late_precharge = (cycle, ns) once
    later; VBN sits at 0.6 V, vbn_steps lists (cycle, percent) by which it stands off
    that level from the clock to 0.5 ns before its fall, and the bias's settled level is
    settled V; VBN starts at vbn_start V and steps to 0.6 V at the first clock.
    In every write, DIN moves 0.5 ns after the clock and WEN rises 0.8 ns after it;
    late_data lists (cycle, ns) where DIN moves later.
    """
    bench = schedule.split("_")[0]
    cycles = macro.read_schedule(pattern.CASES / schedule, extra=["ripple"] if bench == "ripple" else [])
    events = events or {}
    stop = cycles[-1].end
    half_edge = 0.05 * NS

    # clock at the scheduled edges
    clock = [(0.0, 0.0)]
    for cycle in cycles:
        begin = cycle.clk_rise - half_edge + clock_shift * NS
        fall_at = begin + (cycle.end - cycle.start) / 2
        clock += [(begin, 0.0), (begin + 0.1 * NS, VDD), (fall_at, VDD), (fall_at + 0.1 * NS, 0.0)]

    # Q edges of every read
    outputs = []
    for bit in range(pattern.BITS):
        level = FIRST_Q[bit]
        points = [(0.0, level * VDD)]
        for cycle in (cycle for cycle in cycles if cycle.op == "read"):
            expected = cycle.word >> bit & 1
            delay = rise if expected else fall
            for after, target in events.get((cycle.index, bit), [(delay, expected)]):
                if target != level:
                    middle = cycle.clk_rise + after * NS
                    points += [(middle - half_edge, level * VDD), (middle + half_edge, target * VDD)]
                    level = target
        outputs.append(points)

    # 1 mA outside pass 1's reads, idd_read inside
    reads = [cycle for cycle in cycles if cycle.op == "read" and cycle.pass_number == 1]
    begin, end = reads[0].clk_rise, reads[-1].end
    current = [(0.0, 1e-3), (begin - 1e-12, 1e-3), (begin, idd_read), (end, idd_read), (end + 1e-12, 1e-3)]

    # CLKEN high from its delay to the clock fall in every read, VDD at the supply with its dips
    enable = [(0.0, 0.0)]
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        after = late_clken[1] if late_clken and late_clken[0] == cycle.index else clken
        middle = cycle.clk_rise + after * NS
        low = cycle.clk_rise + 5 * NS
        enable += [(middle - half_edge, 0.0), (middle + half_edge, VDD), (low, VDD), (low + 0.1 * NS, 0.0)]
    supply = [(0.0, VDD)]
    for index, millivolts in dips:
        middle = cycles[index].clk_rise + 1.5 * NS
        supply += [(middle - 0.2 * NS, VDD), (middle, VDD - millivolts * 1e-3), (middle + 0.2 * NS, VDD)]

    # sample every vector on the union of the corners
    vectors = [clock] + outputs + [current]
    if bench != "ripple":
        vectors += [enable, supply]
    time = np.unique(np.concatenate([[point[0] for point in vector] for vector in vectors] + [[stop]]))
    time = time[time <= stop]
    columns = [np.interp(time, *zip(*vector)) for vector in vectors]
    with open(folder / f"{bench}.dat", "w") as stream:
        stream.write(" ".join(macro.VECTORS if bench == "ripple" else macro.MACRO_VECTORS) + "\n")
        for row in zip(time, *columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")

    # wordline of each read row, high from the given delay to the clock fall
    if bench != "ripple":
        write_wordlines(folder / f"{bench}_wl.dat", cycles, stop, wordline, slow_row, glitches, races or {},
                        late_precharge, vbn_steps, late_data, settled, vbn_start)

    # storage nodes at the start and the end
    ic_name = f"{bench}_ic.spice"
    start = {}
    for line in (pattern.CASES / ic_name).read_text().splitlines()[1:]:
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


def write_wordlines(path, cycles, stop, delay, slow_row=None, glitches=(), races=None, late_precharge=None,
                    vbn_steps=(), late_data=(), settled=0.6, vbn_start=0.6):
    """Wordline vectors: the accessed row rises delay ns after the clock (0.5 ns later on slow_row's reads).

    glitches lists (cycle, row, mV), a triangle peaking 2 ns after that cycle's clock.
    WLEN_B falls 1 ns after the clock of every access, and the predecoded lines of its
    row settle races[cycle] ns (else 0.1 ns) before that.
    """
    half_edge = 0.05 * NS
    lines = {row: [(0.0, 0.0)] for row in range(pattern.ROWS)}
    bumps = {}
    for index, row, millivolts in glitches:
        bumps.setdefault(row, []).append((cycles[index].clk_rise + 2 * NS, millivolts * 1e-3))
    for cycle in (cycle for cycle in cycles if cycle.op in ("read", "write")):
        for when, level in bumps.get(cycle.row, []):
            if cycle.start <= when <= cycle.end:
                raise ValueError("a glitch lands on the row that its cycle selects")
    for row, peaks in bumps.items():
        for when, level in peaks:
            lines[row] += [(when - 0.1 * NS, 0.0), (when, level), (when + 0.1 * NS, 0.0)]
    for cycle in (cycle for cycle in cycles if cycle.op in ("read", "write")):
        extra = 0.5 if cycle.row == slow_row and cycle.op == "read" else 0.0
        middle = cycle.clk_rise + (delay + extra) * NS
        low = cycle.clk_rise + 4.5 * NS
        lines[cycle.row] += [(middle - half_edge, 0.0), (middle + half_edge, VDD), (low, VDD), (low + 0.1 * NS, 0.0)]
    lines = {f"v(xdut.wl{row})": sorted(points) for row, points in lines.items()}

    # enable and active-low predecode of each access, row 0 selected after reset
    races = races or {}
    enable = [(0.0, VDD)]
    selected = {(group, k): k == 0 for group in range(2) for k in range(4)}
    predecode = {key: [(0.0, 0.0 if on else VDD)] for key, on in selected.items()}
    for cycle in (cycle for cycle in cycles if cycle.op in ("read", "write")):
        fall = cycle.clk_rise + 1.0 * NS
        enable += [(fall - half_edge, VDD), (fall + half_edge, 0.0), (fall + 4 * NS, 0.0), (fall + 4.1 * NS, VDD)]
        settle = fall - races.get(cycle.index, 0.1) * NS
        for group in range(2):
            for k in range(4):
                on = (cycle.row >> 2 * group & 3) == k
                if on != selected[(group, k)]:
                    predecode[(group, k)] += [(settle - half_edge, VDD * on), (settle + half_edge, VDD * (not on))]
                    selected[(group, k)] = on
    lines["v(xdut.wlen_b)"] = enable

    # precharge release and tail bias of each access
    release = [(0.0, 0.0)]
    bias = [(0.0, vbn_start), (cycles[0].clk_rise - 1e-12, vbn_start), (cycles[0].clk_rise, 0.6)]
    steps = dict(vbn_steps)
    for cycle in (cycle for cycle in cycles if cycle.op in ("read", "write")):
        after = late_precharge[1] if late_precharge and late_precharge[0] == cycle.index else 0.3
        middle = cycle.clk_rise + after * NS
        low = cycle.clk_rise + 5.5 * NS
        release += [(middle - half_edge, 0.0), (middle + half_edge, VDD), (low, VDD), (low + 0.1 * NS, 0.0)]
        if cycle.index in steps:
            level = 0.6 * (1 + steps[cycle.index] / 100)
            begin, end = cycle.clk_rise, cycle.clk_rise + 4.4 * NS
            bias += [(begin, 0.6), (begin + 0.01 * NS, level), (end, level), (end + 0.01 * NS, 0.6)]
    lines["v(xdut.pre_n)"] = release
    lines["v(xdut.vbn)"] = bias
    lines["v(vbn_ref)"] = [(0.0, settled)]

    # write data and write enable of each write
    moves = dict(late_data)
    enable = [(0.0, 0.0)]
    data = {bit: [(0.0, 0.0)] for bit in range(pattern.BITS)}
    for cycle in (cycle for cycle in cycles if cycle.op == "write"):
        middle = cycle.clk_rise + 0.8 * NS
        low = cycle.clk_rise + 4.5 * NS
        enable += [(middle - half_edge, 0.0), (middle + half_edge, VDD), (low, VDD), (low + 0.1 * NS, 0.0)]
        move = cycle.clk_rise + moves.get(cycle.index, 0.5) * NS
        for bit, points in data.items():
            level = VDD * (cycle.word >> bit & 1)
            if level != points[-1][1]:
                points += [(move - half_edge, points[-1][1]), (move + half_edge, level)]
    lines["v(xdut.wen)"] = enable
    for bit, points in data.items():
        lines[f"v(xdut.din{bit})"] = points

    # clock inside the macro, 0.15 ns after the pin's edge
    inside = [(0.0, 0.0)]
    for cycle in cycles:
        middle = cycle.clk_rise + 0.15 * NS
        low = middle + (cycle.end - cycle.start) / 2
        inside += [(middle - half_edge, 0.0), (middle + half_edge, VDD), (low, VDD), (low + 0.1 * NS, 0.0)]
    lines["v(xdut.clk_i)"] = inside
    for (group, k), points in predecode.items():
        lines[f"v(xdut.xrowdec.p{group}_{k})"] = points

    time = np.unique(np.concatenate([[point[0] for point in line] for line in lines.values()] + [[stop]]))
    columns = [np.interp(time, *zip(*points)) for points in lines.values()]
    with open(path, "w") as stream:
        stream.write("time " + " ".join(lines) + "\n")
        for row in zip(time, *columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_nodes(path, values):
    path.write_text("".join(f"{node} {value:g}\n" for node, value in values.items()))


def run(folder, monkeypatch, module=macro):
    """Run a post script on a folder of run files."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    module.main()


def printed(capsys):
    """Figures printed on stdout and the text on stderr."""
    output = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines()
               if " = " in line}
    return figures, output.err


def read_index(cycles, number):
    """Cycle index of the numbered read (0 first)."""
    return [cycle.index for cycle in cycles if cycle.op == "read"][number]


def test_clean_run(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, "macro_schedule.csv", rise=2.0, fall=1.2)
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["bits_correct"] == 128
    assert figures["reads_change_checked"] == 31
    assert figures["reads_unchanged"] == 0
    assert figures["bits_timed"] == 126
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["access_rise_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["access_fall_ns"] == pytest.approx(1.2, abs=0.005)
    assert figures["idd_read_ma"] == pytest.approx(0.25, rel=1e-3)
    assert figures["cells_disturbed"] == 0
    assert figures["start_margin_v"] == pytest.approx(0.6)


def test_falling_worse_than_rising(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, "macro_schedule.csv", rise=0.9, fall=2.3)
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["access_ns"] == pytest.approx(2.3, abs=0.005)
    assert figures["access_rise_ns"] == pytest.approx(0.9, abs=0.005)
    assert figures["access_fall_ns"] == pytest.approx(2.3, abs=0.005)


@pytest.mark.parametrize("first, second", [(2.6, 3.1), (3.1, 2.6)])
def test_worst_of_two_reads(tmp_path, monkeypatch, capsys, first, second):
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    early, late = read_index(cycles, 5), read_index(cycles, 20)
    word_early = cycles[early].word >> 1 & 1
    word_late = cycles[late].word >> 2 & 1
    events = {(early, 1): [(first, word_early)], (late, 2): [(second, word_late)]}
    synthetic_run(tmp_path, "macro_schedule.csv", rise=1.5, fall=1.5, events=events)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["access_ns"] == pytest.approx(3.1, abs=0.005)


def test_glitch_is_not_access(tmp_path, monkeypatch, capsys):
    # Q crosses early toward the right value, returns, and settles at 2.4 ns
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    index = read_index(cycles, 7)
    expected = cycles[index].word & 1
    events = {(index, 0): [(0.4, expected), (0.8, 1 - expected), (2.4, expected)]}
    synthetic_run(tmp_path, "macro_schedule.csv", rise=1.0, fall=1.0, events=events)
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["access_ns"] == pytest.approx(2.4, abs=0.005)
    assert figures["bits_correct"] == 128


def test_read_that_never_fires(tmp_path, monkeypatch, capsys):
    # a stuck bit is wrong, and the next read's right but unchanged bit is an error too
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    index = read_index(cycles, 9)
    before = cycles[read_index(cycles, 8)].word >> 3 & 1
    synthetic_run(tmp_path, "macro_schedule.csv", events={(index, 3): [(2.0, before)]})
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["bits_correct"] == 126
    assert figures["reads_unchanged"] == 2
    assert figures["access_ns"] == pytest.approx(10.0, abs=0.005)
    assert errors.count("Q unchanged") == 1 and errors.count("wrong value") == 1


def test_wrong_final_value(tmp_path, monkeypatch, capsys):
    # Q comes right at 2 ns and falls back at 6 ns, so it ends unchanged on this read and the next
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    index = read_index(cycles, 25)
    expected = cycles[index].word >> 2 & 1
    events = {(index, 2): [(2.0, expected), (6.0, 1 - expected)]}
    synthetic_run(tmp_path, "macro_schedule.csv", events=events)
    run(tmp_path, monkeypatch)
    figures, errors = printed(capsys)
    assert figures["bits_correct"] == 126
    assert figures["reads_unchanged"] == 2
    assert figures["access_ns"] == pytest.approx(10.0, abs=0.005)
    assert errors.count("wrong value") == 1 and errors.count("Q unchanged") == 1


def test_cells_disturbed(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, "macro_schedule.csv")
    end = macro.read_nodes(tmp_path / "end.txt", pattern.storage_nodes())

    # flip one unwritten cell and leave one written cell at the first checkerboard
    for column in (1, 0):
        q, qb = pattern.CELL_Q.format(row=0, column=column), pattern.CELL_QB.format(row=0, column=column)
        end[q], end[qb] = end[qb], end[q]
    write_nodes(tmp_path / "end.txt", end)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["cells_disturbed"] == 4


def test_start_near_half_supply_fails(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, "macro_schedule.csv")
    start = macro.read_nodes(tmp_path / "start.txt", pattern.storage_nodes())
    start[pattern.latch_pairs()[2][1]] = VDD / 2 + 0.2
    write_nodes(tmp_path / "start.txt", start)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch)
    assert failure.value.code not in (0, None)
    figures, _ = printed(capsys)
    assert figures["start_margin_v"] == pytest.approx(0.2)
    assert figures["bits_correct"] == 128


def test_clock_off_schedule_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, "macro_schedule.csv", clock_shift=1.0)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_negative_current_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, "macro_schedule.csv", idd_read=-0.25e-3)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("name", ["macro.dat", "start.txt", "end.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    synthetic_run(tmp_path, "macro_schedule.csv")
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("name, old, new", [
    ("macro.dat", "idd", "i(vsup)"),
    ("macro.dat", "e-09 ", "e-09x "),
    ("start.txt", " 1.2\n", " 1,2\n"),
    ("start.txt", ".q0_0 ", ".q0_0\n"),
    ("end.txt", ".q3_5 ", ".qq3_5 "),
])
def test_garbled_file_fails(tmp_path, monkeypatch, name, old, new):
    synthetic_run(tmp_path, "macro_schedule.csv")
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_repeated_node_fails(tmp_path):
    synthetic_run(tmp_path, "macro_schedule.csv")
    text = (tmp_path / "end.txt").read_text()
    (tmp_path / "end.txt").write_text(text + text.splitlines()[0] + "\n")
    with pytest.raises(MeasurementError):
        macro.read_nodes(tmp_path / "end.txt", pattern.storage_nodes())


@pytest.mark.parametrize("old, new", [
    ("18,185.05,195,read", "18,185.05,195,raed"),
    ("18,185.05,195,read,0,0,0,1", "18,185.05,195,read,0,0,0"),
    ("18,185.05,195", "19,185.05,195"),
    ("18,185.05,195,read,0,0,0", "18,185.05,195,read,0,0,16"),
    ("cycle,clk_rise_ns", "cycle,clk_ns"),
])
def test_garbled_schedule_fails(tmp_path, old, new):
    text = (pattern.CASES / "macro_schedule.csv").read_text()
    assert old in text
    (tmp_path / "schedule.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        macro.read_schedule(tmp_path / "schedule.csv")
    with pytest.raises(MeasurementError):
        macro.read_schedule(tmp_path / "none.csv")


def test_clock_to_wordline_known(tmp_path, monkeypatch, capsys):
    print("checking clk_to_wl_ns on wordlines 1.2 ns after the clock")
    synthetic_run(tmp_path, "macro_schedule.csv", wordline=1.2)
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["clk_to_wl_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("slow_row", [0, 14])
def test_clock_to_wordline_worst(tmp_path, monkeypatch, capsys, slow_row):
    print(f"checking that the slow wordline of row {slow_row} is the worst")
    synthetic_run(tmp_path, "macro_schedule.csv", wordline=1.0, slow_row=slow_row)
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["clk_to_wl_ns"] == pytest.approx(1.5, abs=0.02)


def test_missing_wordline_fails(tmp_path, monkeypatch):
    print("checking that a missing wordline vector fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro_wl.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.wl15)")
    keep = [" ".join(word for k, word in enumerate(line.split()) if k != column) for line in lines]
    path.write_text("\n".join(keep) + "\n")
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_clken_to_wordline_known(tmp_path, monkeypatch, capsys):
    print("checking clken_to_wl_ns with CLKEN 0.7 ns and wordlines 1.2 ns after the clock")
    synthetic_run(tmp_path, "macro_schedule.csv", wordline=1.2, clken=0.7)
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["clken_to_wl_ns"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("number", [1, 30])
def test_clken_to_wordline_smallest(tmp_path, monkeypatch, capsys, number):
    print(f"checking that a late CLKEN in read {number} sets the smallest spacing")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    synthetic_run(tmp_path, "macro_schedule.csv", wordline=1.2, clken=0.5,
                  late_clken=(read_index(cycles, number), 0.9))
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["clken_to_wl_ns"] == pytest.approx(0.3, abs=0.01)


def test_clken_that_never_rises_fails(tmp_path, monkeypatch):
    print("checking that a CLKEN that never rises fails")
    synthetic_run(tmp_path, "macro_schedule.csv", clken=20.0)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("first, second", [(40.0, -70.0), (-70.0, 40.0)])
def test_wordline_glitch_largest(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking wordline glitches of {first} and {second} mV")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    one, two = read_index(cycles, 3), read_index(cycles, 28)
    rows = [row for row in range(pattern.ROWS) if row not in (cycles[one].row, cycles[two].row)]
    synthetic_run(tmp_path, "macro_schedule.csv", glitches=[(one, rows[0], first), (two, rows[1], second)])
    run(tmp_path, monkeypatch)
    figures, _ = printed(capsys)
    assert figures["wl_glitch_mv"] == pytest.approx(70.0, abs=0.5)


def test_wordline_glitch_in_a_write(tmp_path, monkeypatch, capsys):
    print("checking a 90 mV glitch during a write")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    write = next(cycle for cycle in cycles if cycle.op == "write")
    synthetic_run(tmp_path, "macro_schedule.csv", glitches=[(write.index, (write.row + 1) % pattern.ROWS, 90.0)])
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["wl_glitch_mv"] == pytest.approx(90.0, abs=0.5)


def test_selected_wordline_is_no_glitch(tmp_path, monkeypatch, capsys):
    print("checking that the read rows' own pulses are no glitch")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["wl_glitch_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(25.0, 45.0), (45.0, 25.0)])
def test_read_droop_largest(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking VDD dips of {first} and {second} mV during reads")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    synthetic_run(tmp_path, "macro_schedule.csv",
                  dips=[(read_index(cycles, 2), first), (read_index(cycles, 25), second)])
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["read_droop_mv"] == pytest.approx(45.0, abs=0.5)


def test_droop_outside_the_reads_is_left_out(tmp_path, monkeypatch, capsys):
    print("checking that a dip in a write is not read droop")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    write = next(cycle for cycle in cycles if cycle.op == "write")
    synthetic_run(tmp_path, "macro_schedule.csv", dips=[(write.index, 80.0), (read_index(cycles, 4), 20.0)])
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["read_droop_mv"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("vector", ["v(xdut.clken)", "v(vdd)"])
def test_missing_macro_vector_fails(tmp_path, monkeypatch, vector):
    print(f"checking that a macro run without {vector} fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro.dat"
    text = path.read_text()
    path.write_text(text.replace(vector, "v(other)", 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_enable_race_known(tmp_path, monkeypatch, capsys):
    print("checking wlen_race_ns with the predecode settling 0.1 ns before WLEN_B")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["wlen_race_ns"] == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("first, second", [(-0.15, 0.05), (0.05, -0.15)])
def test_enable_race_smallest(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking races of {first} and {second} ns")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    races = {read_index(cycles, 4): first, read_index(cycles, 27): second}
    synthetic_run(tmp_path, "macro_schedule.csv", races=races)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["wlen_race_ns"] == pytest.approx(-0.15, abs=0.005)


def test_missing_enable_vector_fails(tmp_path, monkeypatch):
    print("checking that a run without WLEN_B fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro_wl.dat"
    path.write_text(path.read_text().replace("v(xdut.wlen_b)", "v(xdut.other)", 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_precharge_lead_known(tmp_path, monkeypatch, capsys):
    print("checking pre_off_lead_ns with PRE_N 0.3 ns and the wordline 1.2 ns after the clock")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    # the wordline's ramp reaches 10 % 0.04 ns before its middle, PRE_N's VDD - 0.3 V 0.025 ns after
    assert printed(capsys)[0]["pre_off_lead_ns"] == pytest.approx(1.2 - 0.3 - 0.065, abs=0.005)


@pytest.mark.parametrize("number", [3, 30])
def test_precharge_lead_smallest(tmp_path, monkeypatch, capsys, number):
    print(f"checking that a late PRE_N in access {number} sets the figure, negative past the wordline")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    index = [cycle.index for cycle in cycles if cycle.op in ("read", "write")][number]
    synthetic_run(tmp_path, "macro_schedule.csv", late_precharge=(index, 1.4))
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["pre_off_lead_ns"] == pytest.approx(1.2 - 1.4 - 0.065, abs=0.005)


def test_bias_error_known(tmp_path, monkeypatch, capsys):
    print("checking vbn_error_pct with VBN settled in every read")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["vbn_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_bias_error_against_the_settled_level(tmp_path, monkeypatch, capsys):
    print("checking vbn_error_pct with VBN held at 0.6 V under a settled level of 0.75 V")
    synthetic_run(tmp_path, "macro_schedule.csv", settled=0.75)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["vbn_error_pct"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-8.0, 4.0), (4.0, -8.0)])
def test_bias_error_largest_either_sign(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking VBN off by {first} and {second} % at two reads' wordline")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    steps = [(read_index(cycles, 2), first), (read_index(cycles, 20), second)]
    synthetic_run(tmp_path, "macro_schedule.csv", vbn_steps=steps)
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["vbn_error_pct"] == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("vector", ["v(xdut.pre_n)", "v(xdut.vbn)", "v(vbn_ref)"])
def test_missing_precharge_or_bias_vector_fails(tmp_path, monkeypatch, vector):
    print(f"checking that a run without {vector} fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro_wl.dat"
    path.write_text(path.read_text().replace(vector, "v(xdut.other)", 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)


def test_write_data_lead_known(tmp_path, monkeypatch, capsys):
    print("checking din_to_wen_ns with DIN 0.5 ns and WEN 0.8 ns after the clock of every write")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["din_to_wen_ns"] == pytest.approx(0.3, abs=0.005)


def data_writes(cycles):
    """Indices of the writes whose word differs from the write before."""
    writes = [cycle for cycle in cycles if cycle.op == "write"]
    return [after.index for before, after in zip(writes, writes[1:]) if after.word != before.word]


@pytest.mark.parametrize("first, second", [(0.6, 1.1), (1.1, 0.6)])
def test_write_data_lead_takes_the_latest_data(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking DIN moving {first} and {second} ns after the clock in two writes, the later past WEN")
    cycles = macro.read_schedule(pattern.CASES / "macro_schedule.csv")
    writes = data_writes(cycles)
    synthetic_run(tmp_path, "macro_schedule.csv", late_data=[(writes[1], first), (writes[5], second)])
    run(tmp_path, monkeypatch)
    assert printed(capsys)[0]["din_to_wen_ns"] == pytest.approx(0.8 - 1.1, abs=0.005)


@pytest.mark.parametrize("vector", ["v(xdut.wen)", "v(xdut.din2)"])
def test_missing_write_vector_fails(tmp_path, monkeypatch, vector):
    print(f"checking that a run without {vector} fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro_wl.dat"
    path.write_text(path.read_text().replace(vector, "v(xdut.other)", 1))
    with pytest.raises(MeasurementError, match="no vector"):
        run(tmp_path, monkeypatch)


def test_clock_path_known(tmp_path, monkeypatch, capsys):
    print("checking the clock path with CLK_I 0.15 ns and WLEN_B 1.0 ns after the pin")
    synthetic_run(tmp_path, "macro_schedule.csv")
    run(tmp_path, monkeypatch)
    figures = printed(capsys)[0]
    assert figures["clk_to_clk_i_ns"] == pytest.approx(0.15, abs=0.005)
    assert figures["clk_to_wlen_b_ns"] == pytest.approx(1.0, abs=0.005)


def test_missing_clock_inside_fails(tmp_path, monkeypatch):
    print("checking that a run without CLK_I fails")
    synthetic_run(tmp_path, "macro_schedule.csv")
    path = tmp_path / "macro_wl.dat"
    path.write_text(path.read_text().replace("v(xdut.clk_i)", "v(xdut.other)", 1))
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch)
