"""The read path model in Icarus."""
import shutil

import numpy as np
import pytest

from sram_meas import model_bench, pattern, records
from sram_meas.waves import MeasurementError

CASES = model_bench.ROOT / "tests" / "cases" / "model"


def short_run(tmp_path, case):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on the PATH"
    print(f"running the model's access bench on {case}")
    figures, _ = model_bench.run_model(tmp_path, CASES / case, model_bench.short_cycles(),
                                       presets=[model_bench.PRESET])
    return figures


def test_fast_chain_access_is_the_sum_of_its_delays(tmp_path):
    figures = short_run(tmp_path, "fast_chain.svh")
    assert figures["model_bits_correct"] == 4 * len(model_bench.SHORT_READS)
    # clock to WL 1.0, SAE 0.1 later, latch 0.3 rising and 0.2 falling
    assert figures["model_access_rise_ns"] == pytest.approx(1.4, abs=0.02)
    assert figures["model_access_fall_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["model_access_ns"] == pytest.approx(1.4, abs=0.02)


def test_slow_split_adds_the_time_to_reach_the_trip_point(tmp_path):
    figures = short_run(tmp_path, "slow_split.svh")
    assert figures["model_bits_correct"] == 4 * len(model_bench.SHORT_READS)
    # 1 mV at 1 mV/ns after the wordline, times the chain's gain of 64, reaches 64 mV
    assert figures["model_access_rise_ns"] == pytest.approx(2.3, abs=0.03)
    assert figures["model_access_fall_ns"] == pytest.approx(2.2, abs=0.03)


def test_march_on_the_model_reads_every_bit(tmp_path):
    cycles, _ = records.march_cycles()
    assert shutil.which("iverilog"), "Icarus Verilog is not on the PATH"
    figures, _ = model_bench.run_model(tmp_path, CASES / "fast_chain.svh", cycles, name="march",
                                       require_change=False)
    assert figures["model_reads"] == 5 * 64
    assert figures["model_bits_wrong"] == 0


def test_unwritten_word_reads_unknown(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not on the PATH"
    figures, text = model_bench.run_model(tmp_path, CASES / "fast_chain.svh", model_bench.short_cycles())
    assert figures["model_bits_wrong"] == 4
    assert "Q x" in text


def test_model_without_parameters_fails(tmp_path):
    empty = tmp_path / "empty.svh"
    empty.write_text(CASES.joinpath("fast_chain.svh").read_text().replace("SENSE_CAPACITANCE = 50e-15",
                                                                          "SENSE_CAPACITANCE = 0.0"))
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, empty, model_bench.short_cycles())


def test_model_with_a_missing_parameter_fails(tmp_path):
    broken = tmp_path / "broken.svh"
    broken.write_text("\n".join(line for line in CASES.joinpath("fast_chain.svh").read_text().splitlines()
                                if "STAGE2_GAIN" not in line))
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, broken, model_bench.short_cycles())


def test_sequence_refuses_an_unknown_cycle():
    with pytest.raises(MeasurementError):
        model_bench.sequence_text([pattern.Cycle(0, "abort_read", 9, 0, 15)])


# SAE timing bench: the model on the slice deck's edges

def timing_events(charge_end=5.54):
    """The SAE timing deck's plan at its aimed edges: CLKEN 0.6 ns and precharge 0.1 ns
    before the wordline, charge from 0.34 ns."""
    reads = []
    for k, (_, lag, bit) in enumerate(model_bench.timing_plan()):
        start = (k + 1) * 6.5
        wl = start + 1.445
        reads.append({"bit": bit, "clken_rise": (wl - 0.6) * NS, "clken_fall": (start + 4.3) * NS,
                      "pre_n_rise": (wl - 0.1) * NS, "pre_n_fall": (start + 4.7) * NS, "wl_rise": wl * NS,
                      "wl_fall": (start + 4.5) * NS, "sae_rise": (wl + lag / 1e3) * NS,
                      "sae_fall": (start + 4.3) * NS, "judge": (start + 6.4) * NS})
    return (0.34 * NS, charge_end * NS), reads


NS = 1e-9


def test_sae_timing_bench_adds_the_latch_to_each_timing(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not on the PATH"
    print("running the SAE timing bench on fast_chain.svh")
    charge, reads = timing_events()
    delays = model_bench.run_timing_model(tmp_path, CASES / "fast_chain.svh", charge, reads)
    # SAE at the timing, then the latch's 0.3 ns rising (a 1) or 0.2 ns falling (a 0)
    expected = [lag / 1e3 + (0.3 if bit else 0.2) for _, lag, bit in model_bench.timing_plan()]
    assert [delay / NS for delay in delays] == pytest.approx(expected, abs=0.012)


def test_sae_timing_bench_waits_for_a_bias_started_late_and_then_holds_it(tmp_path):
    slow = tmp_path / "slow_bias.svh"
    slow.write_text(CASES.joinpath("fast_chain.svh").read_text().replace("BIAS_RISE_NS = 0.5", "BIAS_RISE_NS = 2.0"))
    print("running the SAE timing bench with a bias that the charge leaves at a sixth of its level")
    charge, reads = timing_events(charge_end=0.5)
    delays = model_bench.run_timing_model(tmp_path, slow, charge, reads)
    # VBN at 1 - exp(-0.16 / 0.869) of its level after the charge reaches 90 % 1.84 ns after
    # the warm-up read's CLKEN, 1.24 ns after its wordline, where SAE rose at 1 ns and the
    # latch's fall takes 0.2 ns; the later reads find VBN held
    assert delays[0] / NS == pytest.approx(1.24 + 0.2, abs=0.012)
    assert delays[1] / NS == pytest.approx(0.3, abs=0.012)
    assert delays[10] / NS == pytest.approx(1.2, abs=0.012)


def test_sae_timing_bench_fails_on_a_wrong_read(tmp_path):
    charge, reads = timing_events()
    reads[3]["sae_rise"] = reads[3]["sae_fall"] + 0.1 * NS
    reads[3]["sae_fall"] = reads[3]["sae_rise"] + 0.1 * NS
    with pytest.raises(MeasurementError):
        model_bench.run_timing_model(tmp_path, CASES / "fast_chain.svh", charge, reads)


def test_sense_enable_waits_for_the_replica(tmp_path):
    late = tmp_path / "late_replica.svh"
    late.write_text(CASES.joinpath("fast_chain.svh").read_text().replace("CLK_TO_RWL_NS = 0.95", "CLK_TO_RWL_NS = 1.2"))
    figures = short_run(tmp_path, late)
    # the replica 1.2 ns after the clock, SAE 0.15 ns later, latch 0.3 rising and 0.2 falling
    assert figures["model_access_rise_ns"] == pytest.approx(1.65, abs=0.02)
    assert figures["model_access_fall_ns"] == pytest.approx(1.55, abs=0.02)


def test_model_without_a_bias_fails(tmp_path):
    broken = tmp_path / "no_bias.svh"
    broken.write_text(CASES.joinpath("fast_chain.svh").read_text().replace("BIAS_RISE_NS = 0.5", "BIAS_RISE_NS = 0.0"))
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, broken, model_bench.short_cycles(), presets=[model_bench.PRESET])


# record benches on the model

def test_offset_yield_bench_reads_at_each_timing(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "PARAMETERS", CASES)
    print("running the offset-yield bench, two draws on fast_chain.svh")
    _, folder = records.simulate("offset_yield", "offset_yield_bench", records.YIELD_SOURCES, "fast_chain",
                                 ["-Poffset_yield_bench.DRAWS=2"], folder=tmp_path)
    reads = records.read_table(folder / "offset_yield_reads.txt", records.YIELD_COLUMNS)
    assert reads["error"].sum() == 0 and len(reads["error"]) == 2 * 10
    # wordline to Q is the SAE timing plus the latch, within the 10 ps step and the offsets
    expected = reads["timing_ns"] + np.where(reads["value"] == 1, 0.3, 0.2)
    assert reads["wl_to_q_ns"] == pytest.approx(expected, abs=0.025)


def test_ripple_bench_on_a_supply_blind_chain(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "PARAMETERS", CASES)
    print("running the ripple bench at 200 MHz on fast_chain.svh")
    text, _ = records.simulate("ripple", "ripple_sweep_bench", records.RIPPLE_SOURCES, "fast_chain",
                               folder=tmp_path)
    figures = model_bench.read_figures(text)
    assert figures["errors_with_ripple"] == 0 and figures["errors_without_ripple"] == 0
    # clock to wordline 1.0 ns, SAE 0.1 ns after it, latch 0.3 ns; no figure moves with the supply
    assert figures["access_without_ripple_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["access_growth_pct"] == pytest.approx(0.0, abs=0.1)
