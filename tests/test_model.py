import numpy as np
import pytest

import model


def ramp_then(level, ripple=0.0, stop=3.3e-6):
    time = np.arange(0, stop + 1e-12, 1e-9)
    vout = np.minimum(time / 0.8e-6, 1.0) * level + ripple * np.sin(2 * np.pi * time / 60e-9)
    return time, vout


def test_stop_rule_ends_at_2p3_us_inside_the_band():
    time, vout = ramp_then(9.0)
    assert model.stop_rule(time, vout) == pytest.approx(2.3e-6, abs=1e-12)


def test_stop_rule_goes_on_until_300_ns_inside():
    # riding above 2% until 2.45 us, so the first check that looks back 300 ns inside is at 2.8 us
    time, vout = ramp_then(9.17, ripple=0.03)
    vout[time > 2.45e-6] = 9.0
    assert model.stop_rule(time, vout) == pytest.approx(2.8e-6, abs=1e-12)


def test_stop_rule_runs_to_the_end_outside_the_band():
    time, vout = ramp_then(9.17, ripple=0.03)
    assert model.stop_rule(time, vout) == time[-1]


def test_startup_time_from_the_enable_edge():
    time, vout = ramp_then(9.0)
    entry = 0.8e-6 * 8.82 / 9.0
    assert model.startup_time(time, vout) == pytest.approx((entry - model.EN_TIME) * 1e6, abs=2e-3)


def test_startup_outside_at_the_end_fails():
    time, vout = ramp_then(9.0)
    vout[-1] = 9.5
    with pytest.raises(model.measure.MeasureError):
        model.startup_time(time, vout)


def test_startup_inside_only_at_the_end_fails():
    time, vout = ramp_then(9.17, ripple=0.03)
    vout[time > 3.28e-6] = 9.0
    with pytest.raises(model.measure.MeasureError, match="under the 300 ns"):
        model.startup_time(time, vout)


def test_parameters_file_lists_scalars_then_tables(tmp_path):
    path = tmp_path / "stimpump_parameters.svh"
    model.write_parameters(path, {"scalars": {"vreg": 1.1672, "amp_count": 2}, "tables": {"amp_out": [1.5, 0.5]}})
    lines = path.read_text().split("\n")
    assert lines[1] == "initial begin"
    assert "  vreg = 1.167200000e+00;" in lines
    assert "  amp_count = 2;" in lines
    assert "  amp_out[1] = 5.000000000e-01;" in lines


def test_sink_table_from_a_steady_fall():
    # 20 uA out of 40 pF is 0.5 V/us, from 1.3 V once stop is held
    time = np.arange(0, model.SINK_STOP, 0.5e-9)
    comp = 1.3 - 0.5e6 * np.clip(time - model.SINK_START, 0, None)
    table = model.sink_table({"time": time, "v(xamp.comp)": comp}, 40e-12)
    grid = np.arange(0, 1.8 + model.STEER_GRID / 2, model.STEER_GRID)
    reached = (grid > comp[-1] + 0.02) & (grid < 1.28)
    assert table[reached] == pytest.approx(20e-6, rel=1e-3)
    # held at its ends outside the levels reached
    assert table[0] == pytest.approx(20e-6, rel=1e-3) and table[-1] == pytest.approx(20e-6, rel=1e-3)


def test_sink_table_of_a_node_that_holds_fails():
    time = np.arange(0, model.SINK_STOP, 0.5e-9)
    with pytest.raises(model.ModelError, match="did not fall"):
        model.sink_table({"time": time, "v(xamp.comp)": np.full(time.size, 1.3)}, 40e-12)


def test_integrator_table_from_two_sweeps():
    # 50 uS at 1 V, rising 5 uS per 0.1 V, with a systematic 20 nA that cancels
    level = np.arange(0.3, 1.4 + 1e-9, 0.01)
    gain = 50e-6 + (level - 1.0) * 50e-6
    above = 20e-9 + gain * model.INTEGRATOR_STEP
    below = 20e-9 - gain * model.INTEGRATOR_STEP
    table = model.integrator_table(level, above, below)
    assert table[100] == pytest.approx(50e-6, rel=1e-6)
    assert table[80] == pytest.approx(40e-6, rel=1e-6)
    # held at the sweep's ends
    assert table[0] == pytest.approx(gain[0], rel=1e-6) and table[-1] == pytest.approx(gain[-1], rel=1e-6)


def test_integrator_table_with_swapped_sweeps_fails():
    level = np.arange(0.3, 1.4 + 1e-9, 0.01)
    above = np.full(level.size, 1e-9)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.integrator_table(level, -above, above)


def test_integrator_table_clips_the_amplifier_conductance():
    # off below 0.6 V, where the amplifier's own conductance leaves -0.3 uS
    level = np.arange(0.3, 1.4 + 1e-9, 0.01)
    gain = np.where(level < 0.6, -0.3e-6, 60e-6)
    table = model.integrator_table(level, gain * model.INTEGRATOR_STEP, -gain * model.INTEGRATOR_STEP)
    assert table.min() == 0 and table.max() == pytest.approx(60e-6, rel=1e-6)


def clock_record(fall_periods):
    """EN at 5 ns, wake at 300 ns, 500 MHz under boost until 600 ns, then falling to 200 MHz over the given periods."""
    edges, time, rate = [], 300e-9, 500e6
    while time < 0.8e-6:
        edges.append(time)
        if time > 0.6e-6:
            rate = max(200e6, rate * (0.6 ** (1 / fall_periods)) if fall_periods else 200e6)
        time += 1 / rate
    time = np.arange(0, 0.8e-6, 0.02e-9)
    clock = np.zeros(time.size)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 0.8e-9)] = 1.8
    step = lambda at: np.where(time >= at, 1.8, 0.0)
    return {"time": time, "v(clk)": clock, "v(wake)": step(300e-9), "v(en)": step(5e-9), "v(boost)": 1.8 - step(0.6e-6)}


def test_boost_top_and_an_immediate_fall():
    rate, wake, tau = model.boost_top(clock_record(0), 1.8)
    assert rate == pytest.approx(500e6, rel=0.01)
    assert wake == pytest.approx(295e-9, abs=1e-9)
    assert tau == 0.0


def test_boost_top_fall_over_several_periods_is_fitted():
    _, _, tau = model.boost_top(clock_record(3), 1.8)
    assert 1e-9 < tau < 20e-9
