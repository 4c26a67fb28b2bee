"""Model bench measurements."""
import numpy as np
import pytest

from sram_meas import model_bench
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


def test_clken_step_leads_each_sae_rise():
    # a 0.6 ns lead puts CLKEN's 50 % at 3.44 and 8.44 ns, against SAE's at 4.04 and 9.04 ns
    text = model_bench.clken_step_text(0.6e-9, "-1.2000")
    assert "3.4000n -1.2000 3.4800n 0" in text and "8.4000n -1.2000 8.4800n 0" in text
    assert text.startswith("PWL(0 0 1.1n 0 1.18n -1.2000")


def test_clken_step_refuses_a_lag_or_too_long_a_lead():
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(-0.1e-9, "-1.2000")
    with pytest.raises(MeasurementError):
        model_bench.clken_step_text(1.5e-9, "-1.2000")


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
