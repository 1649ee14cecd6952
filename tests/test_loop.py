import math

import numpy as np
import pytest

import loop
from conftest import CASES


def test_phase_margin_of_an_integrator_with_delay():
    frequency = np.logspace(3, 9, 2000)
    crossover, delay = 300e3, 0.2e-6
    gain = (crossover / (1j * frequency)) * np.exp(-2j * np.pi * frequency * delay)
    found, margin = loop.phase_margin(frequency, gain)
    assert found == pytest.approx(crossover, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * crossover * delay, abs=0.2)


def test_negative_feedback_sign():
    # the amplifier inverts, so a negative gain from tap to control closes a stable loop: an integrator, 90 degrees
    frequency = np.logspace(3, 8, 500)
    stable = loop.loop_gain(frequency, np.full(500, -100.0), 7.5, 200e6, 5e-12, 0.0, 1e15)
    _, margin = loop.phase_margin(frequency, stable)
    assert margin == pytest.approx(90, abs=0.5)
    unstable = loop.loop_gain(frequency, np.full(500, 100.0), 7.5, 200e6, 5e-12, 0.0, 1e15)
    assert loop.phase_margin(frequency, unstable)[1] == pytest.approx(-90, abs=0.5)


def test_loop_gain_scales_with_each_block():
    frequency = np.array([1e5])
    base = loop.loop_gain(frequency, np.array([-100]), 7.5, 200e6, 5e-12, 0.0, 200e6)
    double = loop.loop_gain(frequency, np.array([-100]), 7.5, 400e6, 5e-12, 0.0, 200e6)
    assert abs(double[0]) == pytest.approx(2 * abs(base[0]))
    divided = loop.loop_gain(frequency, np.array([-100]), 15, 200e6, 5e-12, 0.0, 200e6)
    assert abs(divided[0]) == pytest.approx(abs(base[0]) / 2)


def test_pump_delay_is_half_a_stage_period():
    # 6 slots at 60 MHz is 100 ns, which costs 36 degrees at 1 MHz
    frequency = np.array([1e6])
    late = loop.loop_gain(frequency, np.array([-1.0]), 1.0, 1.0, 1.0, 0.0, 60e6)
    assert math.degrees(np.angle(late[0])) == pytest.approx(-90 - 36, abs=0.01)


def test_gain_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(loop.LoopError, match="never reaches 1"):
        loop.phase_margin(frequency, np.full(10, 0.5 + 0j))
    with pytest.raises(loop.LoopError, match="still above 1"):
        loop.phase_margin(frequency, np.full(10, 2 + 0j))


def test_frequency_of_a_square_wave():
    time = np.arange(0, 1e-6, 10e-12)
    clock = 1.8 * (np.sin(2 * math.pi * 100e6 * time) > 0)
    assert loop.frequency(time, clock, 0.9, 0.1e-6) == pytest.approx(100e6, rel=1e-3)
    assert loop.frequency(time, np.zeros(time.size), 0.9, 0) == 0


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert loop.crossings(time, ramp, 0.75) == pytest.approx([0.75, 3.25])


def test_clock_pattern_stagger_and_inversion():
    text = loop.clock_pwl("111111100000", 1, 1e-9, 1, 1.8)
    levels = [float(word) for word in text[4:-1].split()[1::2]]
    # stage 2 holds park (CKA high, pin low) through slot 0 and 7 slots, then rises
    assert levels[:2] == [0, 0] and levels[14:16] == [0, 0] and levels[16] == 1.8


def test_segment_clocks_rise_three_slots_after_their_main_clock():
    for main, segment in (("cka", "cka2"), ("ckb", "ckb2")):
        rises = [slot for slot in range(12) if loop.SLOTS[main][slot] == "1" and loop.SLOTS[main][slot - 1] == "0"]
        segment_rises = [slot for slot in range(12) if loop.SLOTS[segment][slot] == "1" and loop.SLOTS[segment][slot - 1] == "0"]
        falls = [slot for slot in range(12) if loop.SLOTS[main][slot] == "0" and loop.SLOTS[main][slot - 1] == "1"]
        segment_falls = [slot for slot in range(12) if loop.SLOTS[segment][slot] == "0" and loop.SLOTS[segment][slot - 1] == "1"]
        assert segment_rises == [(rises[0] + 3) % 12] and segment_falls == falls
    assert loop.SLOTS["cka2"] == "000111100000" and loop.SLOTS["ckb2"] == "100000000111"


def test_law_of_an_exponential_curve():
    # a decade per 125 mV: Kvco = f ln(10) / 0.125 V
    vctl = np.round(np.arange(0.5, 1.01, 0.05), 3)
    rates = 10e6 * 10 ** ((vctl - 0.5) / 0.125)
    at, kvco = loop.law(vctl, rates, 50e6)
    assert at == pytest.approx(0.5 + 0.125 * math.log10(5), abs=1e-6)
    assert kvco == pytest.approx(50e6 * math.log(10) / 0.125, rel=1e-6)


def test_law_accepts_a_stopped_tail_below_the_curve_only():
    vctl = np.array([0.5, 0.55, 0.6, 0.65])
    assert loop.law(vctl, np.array([0.0, 1e6, 3e6, 9e6]), 2e6)[0] == pytest.approx(0.55 + 0.05 * math.log(2) / math.log(3))
    with pytest.raises(loop.LoopError, match="dead zone"):
        loop.law(vctl, np.array([1e6, 0.0, 3e6, 9e6]), 5e6)
    with pytest.raises(loop.LoopError, match="does not rise"):
        loop.law(vctl, np.array([3e6, 2e6, 2e6, 1e6]), 2.5e6)
    with pytest.raises(loop.LoopError, match="can't give"):
        loop.law(vctl, np.array([1e6, 2e6, 3e6, 9e6]), 20e6)


def test_law_ends_where_the_top_clamp_flattens_the_curve():
    vctl = np.array([0.5, 0.55, 0.6, 0.65, 0.7])
    rates = np.array([1e6, 3e6, 9e6, 8.9e6, 9.5e6])
    assert loop.law(vctl, rates, 5e6)[0] == pytest.approx(0.55 + 0.05 * math.log(5 / 3) / math.log(3))
    with pytest.raises(loop.LoopError, match="can't give"):
        loop.law(vctl, rates, 9.2e6)


def test_pump_line_held_below_the_slow_run():
    # 5 pC per slot at 100 MHz, 4 pC at 200 MHz
    line = loop.PumpLine(100e6, 5e-12, 200e6, 4e-12, 1e-12)
    assert line.rate_for(0.1e-3) == pytest.approx(20e6, rel=1e-6)
    assert line.gain(20e6) == pytest.approx(5e-12)
    # above the slow run: I = f (5p - 1e-20 (f - 100M)), so dI/df = 5p - 1e-20 (2 f - 100M)
    assert line.current(150e6) == pytest.approx(150e6 * 4.5e-12)
    assert line.gain(150e6) == pytest.approx(5e-12 - 1e-20 * (300e6 - 100e6))
    assert line.conductance(20e6) == pytest.approx(20e6 * 1e-12)


def test_pump_line_needs_rising_rates():
    with pytest.raises(loop.LoopError, match="two rising"):
        loop.PumpLine(200e6, 5e-12, 100e6, 4e-12, 0.0)


def test_least_picks_the_smallest_in_either_order():
    assert loop.least({"pm_a": 50.0, "pm_b": 47.0}) == ("pm_b", 47.0)
    assert loop.least({"pm_b": 47.0, "pm_a": 50.0}) == ("pm_b", 47.0)
    with pytest.raises(loop.LoopError, match="not a number"):
        loop.least({"pm_a": 50.0, "pm_b": float("nan")})
    with pytest.raises(loop.LoopError, match="no loop point"):
        loop.least({})


def test_dc_figures_of_a_known_amplifier():
    # gain 200 between 0.45 and 1.5 V of output, flat outside
    tap = np.linspace(1.19, 1.21, 2001)
    out = np.clip(1.0 - 200 * (tap - 1.2), 0.45, 1.5)
    gain, low, high = loop.dc_figures(tap, out)
    assert gain == pytest.approx(200, rel=1e-6)
    assert low == pytest.approx(0.45, abs=0.01) and high == pytest.approx(1.5, abs=0.01)
    with pytest.raises(loop.LoopError, match="never reaches 40 dB"):
        loop.dc_figures(tap, 1.0 - 50 * (tap - 1.2))


def test_mean_after_half_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 5e-3, 1e-3)
    assert loop.mean_after_half(time, current, 1e-6) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(loop.LoopError, match="too few"):
        loop.mean_after_half(time[:12], current[:12], 1e-6)


def test_wrdata_known_and_garbled(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 0.5 -0.5\n1e4 0.25 -0.1\n")
    frequency, value = loop.read_wrdata(path)
    assert frequency.tolist() == [1e3, 1e4] and value[1] == pytest.approx(0.25 - 0.1j)
    with pytest.raises(loop.LoopError, match="can't read"):
        loop.read_wrdata(CASES / "garbled_wrdata.txt")
    with pytest.raises(loop.LoopError, match="can't read"):
        loop.read_wrdata(tmp_path / "missing.txt")
    path.write_text("1e3 0.5\n1e4 0.25\n")
    with pytest.raises(loop.LoopError, match="columns"):
        loop.read_wrdata(path)
