#!/usr/bin/env python3
"""Phase margin and crossover of the averaged regulation loop, from gains that block simulations give at this corner."""
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import ngspice  # noqa: E402
import rawfile  # noqa: E402

COUT = 200e-12
LOADS = [0.1e-3, 1e-3]
SLOTS_PER_STAGE = 12

# range bit, VOUT/VREF, a slot rate near the 1 mA point
SETTINGS = {9.0: (1, 75 / 10, 300e6), 5.0: (0, 75 / 18, 160e6)}

# pump runs: stage periods, of which the mean takes the second half
STAGE_PERIODS = 8
RAISED = 0.01

# VCO control grid, swept down from the top until the rate is below the lightest point
VCTL_TOP, VCTL_STEP, VCTL_BOTTOM = 1.30, 0.05, 0.40
WAKE_MAX = 500e-9
SETTLE = 60e-9

# stage clocks by slot; the segment clocks rise three slots after their main clock
SLOTS = {"cka": "111111100000", "ckb": "100000111111", "cka2": "000111100000", "ckb2": "100000000111",
         "ga": "000000001110", "gb": "001110000000"}
PINS = ("cka", "ckb", "cka2", "ckb2", "ga", "gb")


class LoopError(Exception):
    pass


def run(folder, name, lines):
    return ngspice.run(folder, name, "\n".join([f"* loop: {name}", *lines]))


def run_raw(folder, name, lines):
    return rawfile.read(ngspice.run_raw(folder, name, [f"* loop: {name}", *lines]))


def common(env):
    return [f".include {env['header']}", f".include {env['cells']}", f".param vdd={env['vdd']} vddh={env['vddh']}",
            "vcore vdd 0 {vdd}", "vhigh vddh 0 {vddh}"]


def logic(name, level):
    """A held logic input through a source impedance, so that no port floats."""
    return [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 1k"]


def crossings(time, signal, threshold):
    """Times of rising crossings, interpolated between samples."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    before, after = signal[index - 1], signal[index]
    return time[index - 1] + (threshold - before) * (time[index] - time[index - 1]) / (after - before)


def frequency(time, clock_signal, threshold, start):
    """Mean rate of rising crossings after start, or 0 with fewer than three."""
    times = crossings(time, clock_signal, threshold)
    times = times[times > start]
    if times.size < 3:
        return 0.0
    return (times.size - 1) / (times[-1] - times[0])


def vco_rate(folder, env, index, vctl, expected):
    """Slot rate at a held control voltage, in a window of about twelve expected periods after the wake delay."""
    window = min(max(12 / expected, 100e-9), 2e-6)
    step = min(max(1 / (50 * expected), 50e-12), 1e-9)
    stop = WAKE_MAX + SETTLE + window
    lines = common(env) + [
        "ibias vdd ibias 5u", "ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})", "ren en_src en 1k", f"vctlsrc vctl 0 {vctl}",
        *logic("boost", 0), *logic("stop", 0), *logic("rangeq", "{vdd}"),
        "* the bias diode sits in the amplifier", "vrefsrc vref 0 1.2",
        "xamp vref vref spare boost stop rangeq ibias en vdd 0 error_amp", "cspare spare 0 1p",
        "xvco vctl boost stop rangeq en ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
        ".save v(clk) v(wake)", f".tran {step:.3e} {stop:.4e}"]
    data = run_raw(folder, f"vco{index}", lines)
    awake = crossings(data["time"], data["v(wake)"], env["vdd"] / 2)
    if awake.size == 0:
        raise LoopError(f"the VCO's wake never rose at vctl = {vctl:.2f} V")
    return frequency(data["time"], data["v(clk)"], env["vdd"] / 2, awake[0] + SETTLE)


def vco_curve(folder, env, lowest):
    """Slot rate against control, from the top down to below the lowest rate the loop needs."""
    points, expected, index = [], 600e6, 0
    for vctl in np.arange(VCTL_TOP, VCTL_BOTTOM - 1e-9, -VCTL_STEP):
        rate = vco_rate(folder, env, index, round(float(vctl), 3), expected)
        index += 1
        points.append((float(vctl), rate))
        if rate < 0.5 * lowest:
            break
        expected = rate / 2.5
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def rising_part(vctl, rates):
    """The curve from its lowest running point up to where the rate stops rising at the top clamp."""
    running = rates > 0
    first = int(np.argmax(running))
    if not running[first:].all():
        raise LoopError("the VCO stops inside its control range (a dead zone above the lowest running point)")
    last = first
    while last + 1 < rates.size and rates[last + 1] > rates[last]:
        last += 1
    if last - first < 1:
        raise LoopError("the VCO's rate does not rise with its control")
    return vctl[first:last + 1], rates[first:last + 1]


def law(vctl, rates, rate):
    """Control voltage and Kvco (Hz/V) at a rate, from log-linear interpolation of the rising curve."""
    volts, rising = rising_part(vctl, rates)
    logs = np.log(rising)
    target = math.log(rate)
    if not logs[0] <= target <= logs[-1]:
        raise LoopError(f"the VCO can't give {rate / 1e6:.1f} MHz (it rises from {rising[0] / 1e6:.1f} to {rising[-1] / 1e6:.1f} MHz)")
    segment = min(max(int(np.searchsorted(logs, target)) - 1, 0), logs.size - 2)
    slope = (logs[segment + 1] - logs[segment]) / (volts[segment + 1] - volts[segment])
    at = volts[segment] + (target - logs[segment]) / slope
    return float(at), float(rate * slope)


def clock_pwl(pattern, stage, slot_time, periods, vdd):
    """A stage pin's PWL: the slot table one slot later for each later stage, inverted as the sequencer's inverters give it."""
    points, edge = [], 50e-12
    for slot in range(SLOTS_PER_STAGE * periods):
        bit = int(pattern[(slot - stage) % SLOTS_PER_STAGE] if slot >= stage else pattern[0])
        level, start = vdd * (1 - bit), slot * slot_time
        points += [f"{start + edge:.6e} {level:.4g}" if slot else f"0 {level:.4g}", f"{start + slot_time:.6e} {level:.4g}"]
    return "pwl(" + " ".join(points) + ")"


def mean_after_half(time, current, stop):
    inside = time >= stop / 2
    if inside.sum() < 10:
        raise LoopError("the pump run has too few samples to average")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def chain_lines(vdd, slot_time, periods, stagger=True):
    """The three stages with their clocks from sources with real edges; with stagger each later stage runs one slot behind."""
    lines = []
    inputs, outputs = ["vddh", "pump1", "pump2"], ["pump1", "pump2", "vout"]
    for stage in range(3):
        offset = stage if stagger else 0
        pins = []
        for name in PINS:
            node = f"{name}{stage}"
            lines += [f"v{node} {node}_src 0 {clock_pwl(SLOTS[name], offset, slot_time, periods, vdd)}",
                      f"r{node} {node}_src {node} 100"]
            pins.append(node)
        lines.append(f"xstage{stage + 1} {inputs[stage]} {outputs[stage]} {' '.join(pins)} vdd vddh 0 pump_stage")
    return lines + ["cwire1 pump1 0 100f", "cwire2 pump2 0 100f"]


def pump_current(folder, env, vset, slot_rate, vout):
    """Mean current the three-stage chain delivers into a held output."""
    slot_time = 1 / slot_rate
    stop = SLOTS_PER_STAGE * STAGE_PERIODS * slot_time
    name = f"pump_{vset:g}v_{slot_rate / 1e6:.0f}mhz_{vout:.3f}v".replace(".", "p")
    lines = common(env) + [f"vout vout 0 {vout}"] + chain_lines(env["vdd"], slot_time, STAGE_PERIODS) + [
        ".save i(vout)", f".tran 1n {stop:.6e}"]
    data = run_raw(folder, name, lines)
    # the source sinks what the pump delivers, which ngspice counts positive into its + node
    return mean_after_half(data["time"], data["i(vout)"], stop)


def pump_gains(folder, env, vset, rate):
    """Charge per slot at two rates and its change with VOUT, at the setting."""
    fast = pump_current(folder, env, vset, rate, vset) / rate
    slow = pump_current(folder, env, vset, rate / 2, vset) / (rate / 2)
    raised = pump_current(folder, env, vset, rate, vset * (1 + RAISED)) / rate
    if fast <= 0 or slow <= 0:
        raise LoopError(f"the pump delivers no charge at {vset:g} V")
    return PumpLine(rate / 2, slow, rate, fast, max(-(raised - fast) / (vset * RAISED), 0.0))


class PumpLine:
    """Charge per slot, linear in the slot rate between two runs and held below the slower one, where every transfer completes."""

    def __init__(self, slow_rate, slow_charge, fast_rate, fast_charge, charge_per_volt):
        if not 0 < slow_rate < fast_rate:
            raise LoopError("the pump runs need two rising slot rates")
        self.slow_rate, self.slow_charge = slow_rate, slow_charge
        self.slope = (fast_charge - slow_charge) / (fast_rate - slow_rate)
        self.charge_per_volt = charge_per_volt

    def charge(self, rate):
        return self.slow_charge + self.slope * max(rate - self.slow_rate, 0.0)

    def current(self, rate):
        return rate * self.charge(rate)

    def rate_for(self, current):
        """The slot rate that delivers a current, by bisection on the rising current."""
        low, high = 0.0, self.slow_rate
        while self.current(high) < current:
            high *= 2
            if high > 1e11:
                raise LoopError(f"the pump line never reaches {current * 1e3:g} mA")
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.current(middle) < current else (low, middle)
        return (low + high) / 2

    def gain(self, rate):
        """dI/df at a slot rate."""
        slope = self.slope if rate > self.slow_rate else 0.0
        kpump = self.charge(rate) + rate * slope
        if kpump <= 0:
            raise LoopError("the pump's current does not rise with its clock")
        return kpump

    def conductance(self, rate):
        """dI/dVOUT at a slot rate, taken as proportional to the rate."""
        return rate * self.charge_per_volt


def amplifier_dc(folder, env, range_bit, name):
    """Output against tap around VREF, and the tap that holds each output."""
    lines = common(env) + ["ibias vdd ibias 5u", "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k", *logic("en", "{vdd}"),
                           *logic("boost", 0), *logic("stop", 0), *logic("rangeq", "{vdd}" if range_bit else "0"),
                           "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp", "cwire vctl 0 30f",
                           "xvco vctl boost stop rangeq 0 ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
                           "vtap tap 0 1.2", ".dc vtap 1.15 1.25 0.2m"]
    data = run_raw(folder, name, lines)
    return data["v(tap)"], data["v(vctl)"]


def dc_figures(tap, out):
    """Largest gain and the output span over which the gain holds 40 dB."""
    gain = -np.gradient(out, tap)
    strong = gain >= 100
    if not strong.any():
        raise LoopError(f"the amplifier's gain never reaches 40 dB (at most {gain.max():.1f})")
    return float(gain.max()), float(out[strong].min()), float(out[strong].max())


def amplifier_ac(folder, env, range_bit, tap, out, vctl_op, name):
    """Gain from the tap to the VCO control, biased where the control sits at vctl_op."""
    order = np.argsort(out)
    if not out.min() <= vctl_op <= out.max():
        raise LoopError(f"the amplifier can't hold its output at {vctl_op:.3f} V (range {out.min():.3f} to {out.max():.3f} V)")
    tap_op = float(np.interp(vctl_op, out[order], tap[order]))
    lines = common(env) + ["ibias vdd ibias 5u", "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k", *logic("en", "{vdd}"),
                           *logic("boost", 0), *logic("stop", 0), *logic("rangeq", "{vdd}" if range_bit else "0"),
                           "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp", "cwire vctl 0 30f",
                           "xvco vctl boost stop rangeq 0 ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
                           f"vtap tap 0 dc {tap_op:.6f} ac 1", ".ac dec 40 1e3 1e9",
                           ".control", "set filetype=ascii", "run", f"wrdata {name}.txt v(vctl)", "quit", ".endc"]
    run(folder, name, lines)
    return read_wrdata(folder / f"{name}.txt")


def read_wrdata(path):
    """Frequency and complex value from an ngspice wrdata file of one complex vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"can't read {path}: {error}")
    if rows.shape[1] < 3 or rows.shape[0] < 2:
        raise LoopError(f"{path}: expected frequency, real and imaginary columns")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def phase_margin(frequency_axis, gain):
    """Crossover and phase margin of a loop gain sampled over frequency, negative feedback taken as a minus sign."""
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0:
        raise LoopError("the loop gain never reaches 1")
    if above[-1] == magnitude.size - 1:
        raise LoopError("the loop gain is still above 1 at the highest frequency")
    index = above[-1]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossover = frequency_axis[index] * (frequency_axis[index + 1] / frequency_axis[index]) ** share
    phase = np.unwrap(np.angle(gain))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    margin = (180 + math.degrees(at) + 180) % 360 - 180
    return float(crossover), float(margin)


def loop_gain(frequency_axis, amp_gain, ratio, kvco, kpump, gpump, slot_rate):
    """Tap to VOUT and back: amplifier, VCO, pump as a current per slot rate with half a stage period of delay, output node."""
    s = 2j * np.pi * frequency_axis
    delay = (SLOTS_PER_STAGE / 2) / slot_rate
    plant = kpump * np.exp(-s * delay) / (s * COUT + gpump)
    return -amp_gain * kvco * plant / ratio


def least(figures):
    """The smallest figure and its name; a missing or non-numeric figure fails."""
    if not figures:
        raise LoopError("no loop point was computed")
    for key, value in figures.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise LoopError(f"{key} is not a number")
    key = min(figures, key=figures.get)
    return key, figures[key]


def corner_env():
    try:
        return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"], "cells": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "vddh": float(os.environ["SIGNOFF_VDDH"])}
    except (KeyError, ValueError) as error:
        raise LoopError(f"the signoff environment is incomplete ({error})")


def main():
    started = clock.process_time()
    children = os.times()
    try:
        env = corner_env()
        folder = env["dir"]

        # pump
        points = {}
        for vset, (range_bit, ratio, rate) in SETTINGS.items():
            line = pump_gains(folder, env, vset, rate)
            print(f"note: pump at {vset:g} V: {line.slow_charge * SLOTS_PER_STAGE * 1e12:.1f} pC per stage period at "
                  f"{rate / 2e6:.0f} MHz slot, {line.charge(rate) * SLOTS_PER_STAGE * 1e12:.1f} pC at {rate / 1e6:.0f} MHz, "
                  f"{line.charge_per_volt * SLOTS_PER_STAGE * 1e12:.1f} pC/V")
            for load in LOADS:
                slot_rate = line.rate_for(load)
                points[(vset, load)] = (range_bit, ratio, slot_rate, line.gain(slot_rate), line.conductance(slot_rate))

        # VCO
        lowest = min(point[2] for point in points.values())
        vctl, rates = vco_curve(folder, env, lowest)
        print("note: VCO slot rate by control, MHz: " + ", ".join(f"{v:.2f} V {r / 1e6:.1f}" for v, r in zip(vctl, rates)))
        print(f"vco_top_mhz = {rates.max() / 1e6:.1f}")

        # amplifier and loop
        margins, ratios = {}, {}
        for vset, range_bit in ((9.0, 1), (5.0, 0)):
            tap, out = amplifier_dc(folder, env, range_bit, f"amp_dc_{vset:g}v")
            gain, low, high = dc_figures(tap, out)
            print(f"note: amplifier at {vset:g} V: DC gain {20 * math.log10(gain):.1f} dB, 40 dB from {low:.3f} to {high:.3f} V")
            for load in LOADS:
                range_bit, ratio, slot_rate, kpump, gpump = points[(vset, load)]
                vctl_op, kvco = law(vctl, rates, slot_rate)
                key = f"{vset:g}v_{load * 1e3:g}ma".replace(".", "p")
                frequency_axis, amp = amplifier_ac(folder, env, range_bit, tap, out, vctl_op, f"amp_ac_{key}")
                total = loop_gain(frequency_axis, amp, ratio, kvco, kpump, gpump, slot_rate)
                crossover, margin = phase_margin(frequency_axis, total)
                stage_clock = slot_rate / SLOTS_PER_STAGE
                margins[f"pm_{key}_deg"] = margin
                ratios[f"crossover_{key}_ratio"] = crossover / stage_clock
                print(f"note: {key}: slot {slot_rate / 1e6:.1f} MHz, control {vctl_op:.3f} V, "
                      f"Kvco {kvco / 1e6:.0f} MHz/V ({1e3 * slot_rate * math.log(10) / kvco:.0f} mV/decade), "
                      f"amplifier {abs(amp[0]):.0f} at 1 kHz, crossover {crossover / 1e3:.0f} kHz")
                print(f"pm_{key}_deg = {margin:.2f}")
                print(f"crossover_{key}_ratio = {crossover / stage_clock:.4f}")
        worst, margin = least(margins)
    except (LoopError, rawfile.RawError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    spent = os.times()
    cpu = (spent.children_user - children.children_user) + (spent.children_system - children.children_system)
    print(f"note: worst point {worst}; CPU {cpu + clock.process_time() - started:.0f} s")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
