import math

import numpy as np
import pytest

import loop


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


def test_clock_pattern_stagger_and_inversion():
    text = loop.clock_pwl("111111100000", 1, 1e-9, 1, 1.8)
    levels = [float(word) for word in text[4:-1].split()[1::2]]
    # stage 2 holds park (CKA high, pin low) through slot 0 and 7 slots, then rises
    assert levels[:2] == [0, 0] and levels[14:16] == [0, 0] and levels[16] == 1.8
