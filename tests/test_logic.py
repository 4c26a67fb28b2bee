"""Tests of the logic bench's runner."""
import shutil
import subprocess
from pathlib import Path

import pytest

from sram_meas import logic
from sram_meas.logic import Bench
from sram_meas.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def write_bench(folder, top, body):
    path = folder / f"{top}.sv"
    path.write_text(f"module {top};\n    initial begin\n{body}\n    end\nendmodule\n")
    return Bench(top, top, [path.name])


def test_known_count_is_read():
    print("reading a count of 3 among other lines")
    assert logic.parse_count("step: one\nFAIL at 1.0 ns: SAE high in a write\nfailures = 3\n", "tb") == 3


def test_zero_count_is_read():
    print("reading a count of 0")
    assert logic.parse_count("failures = 0", "tb") == 0


def test_missing_count_fails():
    print("checking that a bench without a count fails")
    with pytest.raises(MeasurementError, match="no failure count"):
        logic.parse_count("step: one\n476 clock rises\n", "tb")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = ", "failures = 1.5",
                                  "failures = x"])
def test_garbled_count_fails(line):
    print(f"checking that {line!r} fails")
    with pytest.raises(MeasurementError, match="not a whole number"):
        logic.parse_count(f"step: one\n{line}\n", "tb")


def test_two_counts_fail():
    print("checking that two counts fail")
    with pytest.raises(MeasurementError, match="2 failure counts"):
        logic.parse_count("failures = 0\nfailures = 4\n", "tb")


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_counts_are_summed(tmp_path, monkeypatch, capsys, first, second):
    print(f"summing counts of {first} and {second}")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = [write_bench(tmp_path, "first_tb", f'        $display("failures = {first}");'),
               write_bench(tmp_path, "second_tb", f'        $display("failures = {second}");')]
    assert logic.main(benches, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"first_tb_failures = {first}" in lines
    assert f"second_tb_failures = {second}" in lines
    assert [line for line in lines if line.startswith("failures = ")] == ["failures = 7"]


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    print("checking that a compile error fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = [write_bench(tmp_path, "broken_tb", '        $display("failures = 0")')]
    assert logic.main(benches, tmp_path) == 1
    captured = capsys.readouterr()
    assert "failures = " not in captured.out
    assert "iverilog failed" in captured.err


def test_fatal_stop_fails(tmp_path, monkeypatch, capsys):
    print("checking that a bench stopped by its cycle limit fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = [write_bench(tmp_path, "runaway_tb", '        $fatal(1, "cycle limit");')]
    assert logic.main(benches, tmp_path) == 1
    captured = capsys.readouterr()
    assert "failures = " not in captured.out
    assert "exit status 1" in captured.err


def test_silent_bench_fails(tmp_path, monkeypatch, capsys):
    print("checking that a bench that finishes without a count fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = [write_bench(tmp_path, "quiet_tb", '        $display("step: one");'),
               write_bench(tmp_path, "good_tb", '        $display("failures = 0");')]
    assert logic.main(benches, tmp_path) == 1
    captured = capsys.readouterr()
    assert "good_tb_failures = 0" in captured.out
    assert not [line for line in captured.out.splitlines() if line.startswith("failures = ")]
    assert "quiet_tb: printed no failure count" in captured.err


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    print("checking that a missing source fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = [Bench("model", "sram64x4_model_tb", ["model/sram64x4_model.sv"])]
    assert logic.main(benches, tmp_path) == 1
    assert "no source" in capsys.readouterr().err


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    print("checking that a missing iverilog fails")
    bench = write_bench(tmp_path, "any_tb", '        $display("failures = 0");')
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MeasurementError, match="iverilog is not installed"):
        logic.run_bench(bench, tmp_path, tmp_path)


def test_missing_input_fails(tmp_path, monkeypatch, capsys):
    print("checking that a bench whose SDF is missing fails")
    monkeypatch.chdir(tmp_path)
    bench = write_bench(tmp_path, "tb_sdf", '        $display("failures = 0");')
    bench.inputs = ["missing.sdf"]
    assert logic.main([bench], root=tmp_path) == 1
    assert "failures = " not in capsys.readouterr().out


def test_kit_path_without_pdk_root_fails(monkeypatch):
    print("checking that the kit's cell Verilog needs PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasurementError, match="PDK_ROOT"):
        logic.expand("{kit}/sg13g2_udp.v", ".")


def test_flags_reach_the_compiler(tmp_path, monkeypatch, capsys):
    print("checking that a define given as a flag reaches the bench")
    monkeypatch.chdir(tmp_path)
    bench = write_bench(tmp_path, "tb_define", '        $display("failures = %0d", `COUNT);')
    bench.flags = ["-DCOUNT=4"]
    assert logic.main([bench], root=tmp_path) == 0
    assert "failures = 4" in capsys.readouterr().out


def test_benches_cover_sequencer_reset_model_and_glitches():
    print("checking the logic bench's list")
    names = {bench.name: bench for bench in logic.BENCHES}
    assert set(names) == {"sequencer", "reset", "model", "glitch_slow", "glitch_fast"}
    assert "rtl/sram_seq.sv" in names["sequencer"].sources
    assert "model/sram64x4_model.sv" in names["model"].sources
    for corner in ("slow", "fast"):
        assert names[f"glitch_{corner}"].inputs == [f"build/flow/sram_seq_{corner}.sdf"]
        assert "build/flow/6_final.v" in names[f"glitch_{corner}"].sources


def copy_sequencer(root, target):
    """The sequencer's RTL and its bench in a fresh project folder."""
    for name in ("rtl/sram_seq.sv", "tb/sram_seq_tb.sv"):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, target / name)
    return [bench for bench in logic.BENCHES if bench.name == "sequencer"]


def test_sequencer_bench_passes_the_rtl(tmp_path, monkeypatch, capsys):
    print("running the sequencer bench on the RTL")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = copy_sequencer(ROOT, tmp_path)
    assert logic.main(benches, tmp_path) == 0
    assert "failures = 0" in capsys.readouterr().out.splitlines()


def test_sequencer_bench_counts_the_planted_fault(tmp_path, monkeypatch, capsys):
    print("running the sequencer bench on the RTL with tests/faults/sae_on_write.patch")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    benches = copy_sequencer(ROOT, tmp_path)
    with open(ROOT / "tests" / "faults" / "sae_on_write.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)
    assert logic.main(benches, tmp_path) == 0
    counts = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures = ")]
    assert len(counts) == 1 and int(counts[0].split(" = ")[1]) > 0
