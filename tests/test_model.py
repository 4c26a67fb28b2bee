"""Model bench measurements."""
import numpy as np
import pytest

from sram_meas import macro, model_bench, slice_read
from sram_meas.waves import MeasurementError

HEADER = """* tt_1p20V_27C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_loads_the_mismatch_section_with_the_seed():
    text = model_bench.mismatch_header(HEADER, 17)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_tt\n" in text
    assert "seed=17 method=gear" in text
    assert "seed=1 " not in text


def test_mismatch_header_adds_a_seed_where_none_is_set():
    text = model_bench.mismatch_header(HEADER.replace("seed=1 ", ""), 4)
    assert text.rstrip().endswith(".option seed=4")


def test_mismatch_header_refuses_a_header_without_the_section():
    with pytest.raises(MeasurementError):
        model_bench.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_tt", "nokit.lib mos_tt"), 3)


def test_mismatch_header_refuses_a_second_mismatch():
    with pytest.raises(MeasurementError):
        model_bench.mismatch_header(HEADER.replace("mos_tt\n", "mos_tt_mismatch\n", 1), 3)


def chain(offsets, gains=(4.0, 3.5, 3.0)):
    """A fine sweep of a linear chain with known offsets, INN moved about VDD."""
    vdiff = np.linspace(-0.05, 0.05, 2001)
    inp = np.full_like(vdiff, 1.2)
    inn = 1.2 + vdiff
    s1 = gains[0] * (inp - inn + offsets[0])
    s2 = gains[1] * (s1 + offsets[1])
    s3 = gains[2] * (s2 + offsets[2])
    data = {"v(inp)": inp, "v(inn)": inn}
    for number, out in enumerate((s1, s2, s3), start=1):
        data[f"v(s{number}p)"] = 0.9 + out / 2
        data[f"v(s{number}n)"] = 0.9 - out / 2
    return data


def test_offsets_of_a_known_chain():
    found = model_bench.offsets(chain((0.005, -0.003, 0.002)))
    assert found == pytest.approx([0.005, -0.003, 0.002], abs=2e-5)


def test_offsets_keep_their_sign():
    found = model_bench.offsets(chain((-0.004, 0.006, -0.001)))
    assert found == pytest.approx([-0.004, 0.006, -0.001], abs=2e-5)


def test_offsets_fail_when_a_stage_never_balances():
    data = chain((0.0, 0.0, 0.0))
    data["v(s2p)"] = data["v(s2n)"] + 0.1
    with pytest.raises(MeasurementError):
        model_bench.offsets(data)


def sweep(low, high, points):
    vdiff = np.linspace(low, high, points)
    return {"v(inp)": np.full_like(vdiff, 1.2), "v(inn)": 1.2 + vdiff}


def test_fine_sweep_on_its_grid_passes():
    model_bench.check_fine_sweep(sweep(-0.06, 0.06, 601))


def test_fine_sweep_at_twice_its_step_fails():
    with pytest.raises(MeasurementError):
        model_bench.check_fine_sweep(sweep(-0.06, 0.06, 301))


def test_coarse_sweep_left_by_a_failed_window_fails():
    with pytest.raises(MeasurementError):
        model_bench.check_fine_sweep(sweep(-0.2, 0.2, 201))


def test_fine_sweep_too_short_fails():
    with pytest.raises(MeasurementError):
        model_bench.check_fine_sweep(sweep(-0.01, 0.01, 101))


def test_fine_sweep_without_its_input_fails():
    data = chain((0.0, 0.0, 0.0))
    del data["v(inn)"]
    with pytest.raises(MeasurementError):
        model_bench.check_fine_sweep(data)


def test_pole_of_a_single_pole_response():
    tau = 150e-12
    frequency = np.logspace(6, 11, 101)
    magnitude = 3.7 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert model_bench.pole(frequency, magnitude) == pytest.approx(tau, rel=0.02)


def test_pole_fails_without_a_corner_in_the_sweep():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(MeasurementError):
        model_bench.pole(frequency, np.full_like(frequency, 3.0))


def test_swings_are_half_peak_to_peak():
    vdiff = np.linspace(-0.3, 0.3, 301)
    data = {"v(inp)": np.full_like(vdiff, 1.2), "v(inn)": 1.2 + vdiff}
    for number, half in zip((1, 2, 3), (0.4, 0.8, 0.9)):
        out = -half * np.tanh(vdiff / 0.02)
        data[f"v(s{number}p)"] = 0.8 + out / 2
        data[f"v(s{number}n)"] = 0.8 - out / 2
    assert model_bench.swings(data) == pytest.approx([0.4, 0.8, 0.9], rel=1e-3)


def test_sensitivity_per_volt():
    deltas = [-0.05, 0.0, 0.05]
    assert model_bench.sensitivity([0.9, 1.0, 1.1], deltas) == pytest.approx(2.0)
    assert model_bench.sensitivity([1.1, 1.0, 0.9], deltas) == pytest.approx(-2.0)


def test_sigma_of_known_samples_and_too_few():
    draws = np.random.default_rng(5).normal(0.0, 0.004, 4000)
    assert model_bench.sigma(draws) == pytest.approx(0.004, rel=0.05)
    with pytest.raises(MeasurementError):
        model_bench.sigma(draws[:5])


def test_access_error_in_both_directions():
    assert model_bench.access_error(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error(1.8, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error(2.0, 1.8) == pytest.approx(100 * 0.2 / 1.8)


def test_access_error_refuses_a_missing_access():
    with pytest.raises(MeasurementError):
        model_bench.access_error(2.0, 0.0)
    with pytest.raises(MeasurementError):
        model_bench.access_error(-1.0, 2.0)


def test_split_slope_of_a_ramp_for_both_values():
    t = np.linspace(0, 2e-9, 2001)
    ramp = np.clip((t - 0.3e-9) * 0.5e9, 0, None)
    slope, zero = model_bench.split_slope(t, np.full_like(t, 1.2), 1.2 - ramp, 0.0, 2e-9, 1)
    assert slope == pytest.approx(0.5e9, rel=1e-3)
    assert zero == pytest.approx(0.3e-9, abs=2e-12)
    slope, zero = model_bench.split_slope(t, 1.2 - ramp, np.full_like(t, 1.2), 0.0, 2e-9, 0)
    assert slope == pytest.approx(0.5e9, rel=1e-3)


def test_split_slope_fails_on_the_wrong_value():
    t = np.linspace(0, 2e-9, 2001)
    ramp = np.clip((t - 0.3e-9) * 0.5e9, 0, None)
    with pytest.raises(MeasurementError):
        model_bench.split_slope(t, np.full_like(t, 1.2), 1.2 - ramp, 0.0, 2e-9, 0)


def enable_events(q_rise=4.7e-9, q_fall=9.45e-9):
    """SAE pulsed low twice; S3 crosses its trip points 0.3 and 0.25 ns after SAE rises."""
    t = np.linspace(0, 11e-9, 11001)
    low = ((t > 1.0e-9) & (t < 4.0e-9)) | ((t > 6.0e-9) & (t < 9.0e-9))
    sae = np.where(low, 0.0, 1.2)
    third = np.where(t < 4.3e-9, -0.5, np.where(t < 9.25e-9, 0.5, -0.5))
    third = np.where(low, 0.0, third)
    q = np.where((t > q_rise) & (t < q_fall), 1.2, 0.0)
    return {"time": t, "v(s3p)": 0.8 + third / 2, "v(s3n)": 0.8 - third / 2, "v(q)": q, "v(sae)": sae}


def test_latch_delays_rise_and_fall_apart():
    figures = model_bench.latch_delays(enable_events(), 0.07, -0.06, 1.2)
    assert figures["latch_delay_rise"] == pytest.approx(0.4e-9, abs=3e-12)
    assert figures["latch_delay_fall"] == pytest.approx(0.2e-9, abs=3e-12)
    assert figures["sae_to_q_rise"] == pytest.approx(0.7e-9, abs=3e-12)
    assert figures["sae_to_q_fall"] == pytest.approx(0.45e-9, abs=3e-12)


def test_latch_delays_fail_when_q_misses_its_window():
    with pytest.raises(MeasurementError):
        model_bench.latch_delays(enable_events(q_rise=6.5e-9), 0.07, -0.06, 1.2)


def test_latch_delays_fail_when_q_leads_the_trip():
    with pytest.raises(MeasurementError):
        model_bench.latch_delays(enable_events(q_rise=4.2e-9), 0.07, -0.06, 1.2)


def test_clken_step_leads_and_trails_each_sae_rise():
    # a 0.6 ns lead puts CLKEN's 50 % rises at 3.44 and 8.44 ns, against SAE's at 4.04 and
    # 9.04 ns, and a 0.3 ns tail its falls at 4.34 and 9.34 ns
    text = model_bench.clken_step_text(0.6e-9, "-1.2000", 0.3e-9)
    assert text.startswith("PWL(0 0 0.5n 0 0.58n -1.2000 3.4000n -1.2000 3.4800n 0 4.3000n 0 4.3800n -1.2000")
    assert "8.4000n -1.2000 8.4800n 0 9.3000n 0 9.3800n -1.2000)" in text


def test_clken_step_refuses_a_lag_a_fall_before_sae_or_too_short_a_low():
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(-0.1e-9, "-1.2000", 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(0.6e-9, "-1.2000", -0.1e-9)
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(3.2e-9, "-1.2000", 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(2.0e-9, "-1.2000", 3.0e-9)


def test_cell_currents_flow_into_the_cell():
    data = {"i(vblb0)": np.array([-30e-6]), "i(vblb1)": np.array([-34e-6]), "i(vblb2)": np.array([-38e-6])}
    assert model_bench.cell_currents(data, [-0.05, 0, 0.05]) == pytest.approx([30e-6, 34e-6, 38e-6])
    data["i(vblb1)"] = np.array([34e-6])
    with pytest.raises(MeasurementError):
        model_bench.cell_currents(data, [-0.05, 0, 0.05])


def test_read_figures_and_a_garbled_one():
    assert model_bench.read_figures("model_access_ns = 1.25\nnoise\n") == {"model_access_ns": 1.25}
    with pytest.raises(MeasurementError):
        model_bench.read_figures("model_access_ns = 1.2.5\n")



def test_split_reached_and_its_bounds():
    assert model_bench.split_reached(60e-6, 50e-15, 20e-12, 220e-12, 1.2) == pytest.approx(0.24)
    assert model_bench.split_reached(60e-6, 50e-15, 20e-12, 25e-12, 1.2) == pytest.approx(0.02)
    assert model_bench.split_reached(60e-6, 50e-15, 20e-12, 2e-9, 1.2) == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        model_bench.split_reached(0.0, 50e-15, 20e-12, 220e-12, 1.2)


# clock gate delays of the short run

DELAYS = {"clk_to_wl": 0.50e-9, "clk_to_rwl": 0.45e-9, "rwl_to_sae": 0.20e-9, "clk_to_pre": 0.30e-9,
          "clk_to_clken": 0.15e-9, "sae_high": 2.5e-9, "clk_fall_to_wen": 0.12e-9, "sae_to_clken_fall": 0.25e-9,
          "clk_fall_to_wl": 0.35e-9, "clk_fall_to_rwl": 0.40e-9, "rwl_fall_to_pre": 0.25e-9}


def step(t, rise, fall):
    """A logic level of 1.2 V between rise and fall, with 20 ps ramps centred on them."""
    up = np.clip((t - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((t - fall) / 20e-12 + 0.5, 0, 1)
    return 1.2 * (up - down)


def short_run(delays=DELAYS):
    """A write and two reads of rows 5 and 10 with the clock gates at known delays from the clock.

    SAE falls sae_high after its rise or clk_fall_to_wen after the clock's fall, whichever
    comes first, and WEN clk_fall_to_wen after the clock's fall.
    """
    cycles = [macro.Cycle(index=k, start=k * 10e-9 + 4.95e-9, clk_rise=k * 10e-9 + 5e-9, end=k * 10e-9 + 14.95e-9, op=op,
                          row=row, ca=0, word=0, pass_number=1, ripple=0)
              for k, (op, row) in enumerate([("write", 5), ("read", 5), ("read", 10)])]
    t = np.linspace(0, 40e-9, 40001)
    data = {"time": t, "v(clk)": sum(step(t, c.clk_rise, c.clk_rise + 5e-9) for c in cycles)}
    reads = [c for c in cycles if c.op == "read"]
    for name in ("sae", "wen", "clken", "pre_n", "rwl"):
        data[f"v(xdut.{name})"] = np.zeros_like(t)
    for row in (5, 10):
        data[f"v(xdut.wl{row})"] = np.zeros_like(t)
    for c in reads:
        rise, fall = c.clk_rise, c.clk_rise + 5e-9
        rwl = (rise + delays["clk_to_rwl"], fall + delays["clk_fall_to_rwl"])
        data[f"v(xdut.wl{c.row})"] += step(t, rise + delays["clk_to_wl"], fall + delays["clk_fall_to_wl"])
        data["v(xdut.rwl)"] += step(t, *rwl)
        sae = rwl[0] + delays["rwl_to_sae"]
        data["v(xdut.sae)"] += step(t, sae, min(sae + delays["sae_high"], fall + delays["clk_fall_to_wen"]))
        data["v(xdut.clken)"] += step(t, rise + delays["clk_to_clken"], sae + delays["sae_to_clken_fall"])
        data["v(xdut.pre_n)"] += step(t, rise + delays["clk_to_pre"], rwl[1] + delays["rwl_fall_to_pre"])
    for c in (c for c in cycles if c.op == "write"):
        data["v(xdut.wen)"] += step(t, c.clk_rise + 0.6e-9, c.clk_rise + 5e-9 + delays["clk_fall_to_wen"])
    return data, cycles



def test_edge_delays_of_known_clock_gates():
    data, cycles = short_run()
    found = model_bench.edge_delays(data, cycles, 1.2)
    for name, value in DELAYS.items():
        assert found[name] == pytest.approx(value, abs=2e-12), name
    assert found["wl_to_sae"] == pytest.approx(0.15e-9, abs=2e-12)
    assert found["clken_to_wl"] == pytest.approx(0.35e-9, abs=2e-12)
    assert found["clken_to_sae"] == pytest.approx(0.50e-9, abs=2e-12)
    assert found["clk_fall_to_pre"] == pytest.approx(0.65e-9, abs=2e-12)
    assert found["sae_to_clken_fall"] == pytest.approx(0.25e-9, abs=2e-12)


def test_edge_delays_keep_the_replica_apart_from_the_wordline():
    delays = dict(DELAYS, clk_to_rwl=0.60e-9, clk_fall_to_rwl=0.20e-9)
    found = model_bench.edge_delays(*short_run(delays), 1.2)
    assert found["clk_to_rwl"] == pytest.approx(0.60e-9, abs=2e-12)
    assert found["clk_to_wl"] == pytest.approx(0.50e-9, abs=2e-12)
    assert found["wl_to_sae"] == pytest.approx(0.30e-9, abs=2e-12)
    assert found["clk_fall_to_rwl"] == pytest.approx(0.20e-9, abs=2e-12)
    assert found["clk_fall_to_pre"] == pytest.approx(0.45e-9, abs=2e-12)
    assert found["sae_to_clken_fall"] == pytest.approx(0.25e-9, abs=2e-12)
    assert found["clken_to_sae"] == pytest.approx(0.65e-9, abs=2e-12)


def test_sae_ended_by_the_clock_before_its_pulse():
    # a pulse longer than the clock's high phase: SAE falls 0.12 ns after the clock, 5 ns
    # after the clock's rise, against its rise 0.65 ns after it
    delays = dict(DELAYS, sae_high=6e-9)
    found = model_bench.edge_delays(*short_run(delays), 1.2)
    assert found["sae_high"] == pytest.approx(5.12e-9 - 0.65e-9, abs=2e-12)
    assert found["clk_fall_to_wen"] == pytest.approx(0.12e-9, abs=2e-12)


def test_edge_delays_fail_without_a_write():
    data, cycles = short_run()
    with pytest.raises(MeasurementError):
        model_bench.edge_delays(data, [c for c in cycles if c.op == "read"], 1.2)
    data, cycles = short_run()
    del data["v(xdut.wen)"]
    with pytest.raises(MeasurementError):
        model_bench.edge_delays(data, cycles, 1.2)


def test_edge_delays_fail_without_the_replica_or_a_read():
    data, cycles = short_run()
    del data["v(xdut.rwl)"]
    with pytest.raises(MeasurementError):
        model_bench.edge_delays(data, cycles, 1.2)
    data, cycles = short_run()
    with pytest.raises(MeasurementError):
        model_bench.edge_delays(data, cycles[:1], 1.2)


# SAE timing deck

def test_timing_plan_reads_a_one_and_a_zero_at_each_timing():
    plan = model_bench.timing_plan()
    assert [lag for _, lag, _ in plan] == [1000, 0, 0, 250, 250, 500, 500, 750, 750, 1000, 1000]
    assert plan[0][2] == 0 and plan[1][2] == 1
    assert all(plan[k][2] != plan[k + 1][2] for k in range(len(plan) - 1))
    assert {bit for _, _, bit in plan} == {0, 1}


def test_lead_in_whole_picoseconds_and_its_bounds():
    assert model_bench.lead_ps(0.4004e-9, "CLKEN") == 400
    for bad in (0.0, -0.1e-9, 2e-9, float("nan")):
        with pytest.raises(MeasurementError):
            model_bench.lead_ps(bad, "CLKEN")


def pwl_points(text, source):
    """(time in ps, level) points of one PWL source of a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{source} "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(int(words[k].rstrip("p")), words[k + 1]) for k in range(0, len(words), 2)]


def test_timing_deck_places_clken_and_precharge_before_the_wordline():
    text = model_bench.timing_deck_text("header.spice", "netlist.spice", model_bench.timing_plan(), 0.4e-9, 0.1e-9)
    # the warm-up read's wordline aims at 26000 + 1300 + 40 + 105 = 27445 ps, the first
    # compared read's at 32500 + 1445 = 33945 ps
    clken = pwl_points(text, "CLKEN")
    assert clken[1:5] == [(300, "0"), (380, "{vdd}"), (25_500, "{vdd}"), (25_580, "0")]
    assert (27_005, "0") in clken and (33_505, "0") in clken and (33_585, "{vdd}") in clken
    precharge = pwl_points(text, "PRE")
    assert (27_305, "0") in precharge and (33_805, "0") in precharge
    sense = pwl_points(text, "SAE")
    assert (27_445 + 1_000 - 240, "0") in sense and (33_705, "0") in sense
    # the last read, SAE 1 ns late
    assert (91_000 + 1_445 + 1_000 - 200 - 40, "0") in sense
    assert ".ic v(vbn)=0" in text and "XBIAS CLKEN VBN VDD 0 bias" in text
    assert text.count(" bitcell") == 4 * slice_read.ROWS + slice_read.OTHER_CELLS


def test_timing_deck_refuses_a_clken_after_the_wordline():
    with pytest.raises(MeasurementError):
        model_bench.timing_deck_text("h", "n", model_bench.timing_plan(), -0.05e-9, 0.1e-9)


def charge(t, rise=0.34e-9, fall=5.54e-9, level=0.67, t90=1.2e-9):
    """CLKEN through the charge, and VBN rising as one pole to 90 % in t90."""
    tau = t90 / np.log(10)
    vbn = np.where(t > rise, level * (1 - np.exp(-(t - rise) / tau)), 0.0)
    return step(t, rise, fall), vbn


def test_bias_start_of_a_known_rise():
    t = np.linspace(0, 6.5e-9, 6501)
    clken, vbn = charge(t)
    level, rise = model_bench.bias_start({"time": t, "v(clken)": clken, "v(vbn)": vbn}, 1.2)
    assert level == pytest.approx(0.67, rel=1e-3)
    assert rise == pytest.approx(1.2e-9, abs=3e-12)
    clken, vbn = charge(t, t90=0.6e-9)
    assert model_bench.bias_start({"time": t, "v(clken)": clken, "v(vbn)": vbn}, 1.2)[1] == \
        pytest.approx(0.6e-9, abs=3e-12)


def test_bias_start_fails_when_vbn_has_not_settled_or_starts_high():
    t = np.linspace(0, 6.5e-9, 6501)
    clken, vbn = charge(t, t90=4e-9)
    with pytest.raises(MeasurementError):
        model_bench.bias_start({"time": t, "v(clken)": clken, "v(vbn)": vbn}, 1.2)
    clken, vbn = charge(t, level=0.17)
    with pytest.raises(MeasurementError):
        model_bench.bias_start({"time": t, "v(clken)": clken, "v(vbn)": vbn + 0.5}, 1.2)


def timing_run(delays, lags=None, wrong=None):
    """A run of the SAE timing deck whose reads take known wordline-to-Q delays in s."""
    plan = model_bench.timing_plan()
    period = model_bench.TIMING_PERIOD * 1e-12
    t = np.linspace(0, (len(plan) + model_bench.TIMING_CHARGE_CYCLES) * period, 100001)
    clken, vbn = charge(t)
    data = {"time": t, "v(clken)": clken, "v(vbn)": vbn + 0.0, "v(wl)": np.zeros_like(t),
            "v(sae)": np.zeros_like(t), "v(pre_n)": np.zeros_like(t)}
    level = 1.2 * (1 - plan[0][2])
    q = np.full_like(t, level)
    for k, ((_, lag, bit), delay) in enumerate(zip(plan, delays)):
        start = model_bench.read_start(k) * 1e-12
        wl = start + 1.445e-9
        sae = wl + (lags[k] if lags else lag * 1e-12)
        data["v(wl)"] += step(t, wl, start + 4.5e-9)
        data["v(sae)"] += step(t, sae, start + 4.3e-9)
        data["v(clken)"] += step(t, wl - 0.4e-9, sae + 0.3e-9)
        data["v(pre_n)"] += step(t, wl - 0.1e-9, start + 4.7e-9)
        target = 1.2 * bit if k != wrong else level
        q = np.where(t >= wl + delay - 10e-12, level + (target - level) * np.clip((t - wl - delay) / 20e-12 + 0.5, 0, 1), q)
        level = target
    data["v(q)"] = q
    return data, plan


TIMING_DELAYS = [1.36e-9, 0.49e-9, 0.39e-9, 0.67e-9, 0.63e-9, 0.91e-9, 0.87e-9, 1.15e-9, 1.11e-9, 1.40e-9, 1.36e-9]


def test_timing_reads_of_known_delays():
    data, plan = timing_run(TIMING_DELAYS)
    reads = model_bench.timing_reads(data, plan, 1.2)
    assert [read["wl_to_q"] for read in reads] == pytest.approx(TIMING_DELAYS, abs=2e-12)
    assert reads[5]["sae_rise"] - reads[5]["wl_rise"] == pytest.approx(0.5e-9, abs=2e-12)
    assert reads[0]["wl_rise"] - reads[0]["clken_rise"] == pytest.approx(0.4e-9, abs=2e-12)
    assert reads[0]["pre_n_fall"] - reads[0]["pre_n_rise"] == pytest.approx(3.355e-9, abs=2e-12)
    assert reads[0]["vbn_at_sae"] == pytest.approx(0.67, rel=1e-3)


def test_timing_reads_fail_on_a_wrong_read_or_a_misplaced_sae():
    data, plan = timing_run(TIMING_DELAYS, wrong=3)
    with pytest.raises(MeasurementError):
        model_bench.timing_reads(data, plan, 1.2)
    lags = [lag * 1e-12 for _, lag, _ in model_bench.timing_plan()]
    lags[6] += 0.1e-9
    data, plan = timing_run(TIMING_DELAYS, lags=lags)
    with pytest.raises(MeasurementError):
        model_bench.timing_reads(data, plan, 1.2)
    data, plan = timing_run(TIMING_DELAYS)
    del data["v(pre_n)"]
    with pytest.raises(MeasurementError):
        model_bench.timing_reads(data, plan, 1.2)


def test_timing_sequence_holds_each_edge_in_ns():
    data, plan = timing_run(TIMING_DELAYS)
    reads = model_bench.timing_reads(data, plan, 1.2)
    text = model_bench.timing_sequence_text((0.34e-9, 5.54e-9), reads)
    assert "charge_rise = 0.34000; charge_fall = 5.54000;" in text
    assert "wl_rise[0] = 27.44500;" in text and "sae_rise[3] = 47.19500;" in text
    assert "bits[2] = 0;" in text and "reads = 11;" in text


def test_model_timing_delays_and_a_wrong_or_missing_read():
    text = "wl_to_q_1_ns = 0.4500\nwl_to_q_2_ns = 0.3000\n"
    assert model_bench.model_timing_delays(text, 2) == pytest.approx([0.45e-9, 0.30e-9])
    with pytest.raises(MeasurementError):
        model_bench.model_timing_delays(text, 3)
    with pytest.raises(MeasurementError):
        model_bench.model_timing_delays(text + "read 3 wrong: Q 0, expected 1\n", 2)
    with pytest.raises(MeasurementError):
        model_bench.model_timing_delays("wl_to_q_1_ns = 0.4.5\n", 1)


def test_worst_by_timing_in_both_orders():
    assert model_bench.worst_by_timing([0, 0, 250, 250], [0.4, 0.5, 0.7, 0.6]) == {0: 0.5, 250: 0.7}
    assert model_bench.worst_by_timing([250, 250, 0, 0], [0.6, 0.7, 0.5, 0.4]) == {0: 0.5, 250: 0.7}
    with pytest.raises(MeasurementError):
        model_bench.worst_by_timing([0, 250], [0.5])
    with pytest.raises(MeasurementError):
        model_bench.worst_by_timing([0, 250], [0.5, None])


def test_timing_errors_pick_the_worst_timing_in_both_directions():
    slice_delays = {0: 1.0, 250: 1.2, 500: 1.5}
    errors, worst = model_bench.timing_errors(slice_delays, {0: 1.05, 250: 1.08, 500: 1.5})
    assert errors == pytest.approx({0: 5.0, 250: 10.0, 500: 0.0})
    assert worst == pytest.approx(10.0)
    errors, worst = model_bench.timing_errors(slice_delays, {0: 0.5, 250: 1.26, 500: 1.5})
    assert worst == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        model_bench.timing_errors(slice_delays, {0: 1.0, 250: 1.2})


def test_driver_delays_scale_with_the_clock_to_wordline():
    assert model_bench.driver_delays(0.498e-9) == (105, 200)
    assert model_bench.driver_delays(0.996e-9) == (210, 400)
    with pytest.raises(MeasurementError):
        model_bench.driver_delays(0.0)


def test_check_leads_against_the_short_run():
    data, plan = timing_run(TIMING_DELAYS)
    reads = model_bench.timing_reads(data, plan, 1.2)
    model_bench.check_leads(reads, 0.4e-9, 0.1e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.check_leads(reads, 0.45e-9, 0.1e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.check_leads(reads, 0.4e-9, 0.15e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.check_leads(reads, 0.1e-9, 0.4e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        model_bench.check_leads(reads, 0.4e-9, 0.1e-9, 0.6e-9)


def test_timing_deck_drops_clken_its_tail_after_sae_rises():
    text = model_bench.timing_deck_text("h", "n", model_bench.timing_plan(), 0.4e-9, 0.1e-9, (105, 155), 0.5e-9)
    # the warm-up read's SAE aims at 27445 + 1000 ps, the first compared read's at 33945 ps;
    # CLKEN falls 0.5 ns after each
    clken = pwl_points(text, "CLKEN")
    assert (27_445 + 1_000 + 500 - 40, "{vdd}") in clken and (27_445 + 1_000 + 500 + 40, "0") in clken
    assert (33_945 + 500 - 40, "{vdd}") in clken
    for bad in (0.0, -0.1e-9, 2.5e-9):
        with pytest.raises(MeasurementError):
            model_bench.timing_deck_text("h", "n", model_bench.timing_plan(), 0.4e-9, 0.1e-9, (105, 155), bad)
