#!/usr/bin/env python3
"""Phase margin of the averaged regulation loop, from gains that block simulations give at this corner."""
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import ngspice  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COUT = 200e-12
SETTINGS = {9.0: (1, 75 / 10), 5.0: (0, 75 / 18)}  # range bit and VOUT/VREF
LOADS = [0.1e-3, 1e-3]
VCTL = [0.40, 0.45, 0.50, 0.55, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.40]
SLOT_RATES = [120e6, 240e6]
STAGE_PERIODS = 16  # per pump run; the mean is taken over the second half

# stage clocks by slot: CKA, CKB, GA, GB
SLOTS = {"cka": "111111100000", "ckb": "100000111111", "ga": "000000001110", "gb": "001110000000"}


class LoopError(Exception):
    pass


def run(folder, name, lines):
    return ngspice.run(folder, name, "\n".join([f"* loop: {name}", *lines]))


def common(env):
    return [f".include {env['header']}", f".include {env['cells']}", f".param vdd={env['vdd']} vddh={env['vddh']}",
            "vcore vdd 0 {vdd}", "vhigh vddh 0 {vddh}"]


def frequency(time, clock, threshold, start):
    """Mean rate of rising crossings after start, or 0 with fewer than three."""
    above = clock > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0] + 1
    times = time[rising][time[rising] > start]
    if times.size < 3:
        return 0.0
    return (times.size - 1) / (times[-1] - times[0])


def vco_curve(folder, env):
    rates = []
    for index, vctl in enumerate(VCTL):
        lines = common(env) + [
            "ibias vdd ibias 5u", "vrefsrc vref 0 1.2", "ven en 0 pwl(0 0 5n 0 5.2n {vdd})", f"vctlsrc vctl 0 {vctl}",
            "vboost boost 0 0",
            "* bias diode sits in the amplifier", "xamp vref vref spare ibias en vdd 0 error_amp", "cspare spare 0 1p",
            "xvco vctl boost en ibias clk vdd 0 vco", "cclk clk 0 20f",
            ".save v(clk)", ".tran 20p 1.2u",
            ".control", "set filetype=binary", "run", f"write vco{index}.raw", "quit", ".endc"]
        data = rawfile.read(run(folder, f"vco{index}", lines))
        rates.append(frequency(data["time"], data["v(clk)"], env["vdd"] / 2, 0.35e-6))
    return np.array(VCTL), np.array(rates)


def clock_pwl(pattern, stage, slot_time, periods, vdd):
    """A stage pin's PWL: the slot table one slot later for each later stage, inverted as the sequencer's inverters give it."""
    points, edge = [], 50e-12
    for slot in range(12 * periods):
        bit = int(pattern[(slot - stage) % 12] if slot >= stage else pattern[0])
        level, time = vdd * (1 - bit), slot * slot_time
        points += [f"{time + edge:.6e} {level:.4g}" if slot else f"0 {level:.4g}", f"{time + slot_time:.6e} {level:.4g}"]
    return "pwl(" + " ".join(points) + ")"


def pump_current(folder, env, vset, range_bit, slot_rate, vout):
    slot_time = 1 / slot_rate
    lines = common(env) + [f"vout vout 0 {vout}"]
    for stage in range(3):
        pins = []
        segment = {name: "".join(str(int(bit) & range_bit) for bit in SLOTS[name]) for name in ("cka", "ckb")}
        for name, pattern in (("cka", SLOTS["cka"]), ("ckb", SLOTS["ckb"]), ("sega", segment["cka"]), ("segb", segment["ckb"]),
                              ("ga", SLOTS["ga"]), ("gb", SLOTS["gb"])):
            node = f"{name}{stage}"
            lines += [f"v{node} {node}_src 0 {clock_pwl(pattern, stage, slot_time, STAGE_PERIODS, env['vdd'])}",
                      f"r{node} {node}_src {node} 100"]
            pins.append(node)
        lines.append(f"xstage{stage} {['vddh', 'pump1', 'pump2'][stage]} {['pump1', 'pump2', 'vout'][stage]} {' '.join(pins)} vdd vddh 0 pump_stage")
    stop = 12 * STAGE_PERIODS * slot_time
    name = f"pump_{vset:g}v_{slot_rate / 1e6:.0f}mhz_{vout:.3f}v".replace(".", "p")
    lines += [(ROOT / "spice/pump_stage.spice").read_text(), "cwire1 pump1 0 100f", "cwire2 pump2 0 100f",
              ".save i(vout)", f".tran 20p {stop:.6e}", ".control", "set filetype=binary", "run", f"write {name}.raw", "quit", ".endc"]
    data = rawfile.read(run(folder, name, lines))
    # the source sinks what the pump delivers, which ngspice counts positive into its + node
    time, current = data["time"], data["i(vout)"]
    inside = time >= stop / 2
    if inside.sum() < 10:
        raise LoopError("the pump run has too few samples to average")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def amplifier(folder, env, vctl_op, frequencies):
    """Gain from the tap to the VCO control, biased where the control sits at vctl_op."""
    base = common(env) + ["ibias vdd ibias 5u", "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k", "ven en 0 {vdd}",
                          "xamp vref tap vctl ibias en vdd 0 error_amp", "vboost boost 0 0", "xvco vctl boost 0 ibias clk vdd 0 vco",
                          "cclk clk 0 20f"]
    sweep = run(folder, "amp_dc", base + ["vtap tap 0 1.2", ".dc vtap 1.17 1.23 0.05m",
                                          ".control", "set filetype=binary", "run", "write amp_dc.raw", "quit", ".endc"])
    data = rawfile.read(sweep)
    tap, out = data["v(tap)"], data["v(vctl)"]
    order = np.argsort(out)
    if not out.min() <= vctl_op <= out.max():
        raise LoopError(f"the amplifier can't hold its output at {vctl_op:.3f} V (range {out.min():.3f} to {out.max():.3f} V)")
    tap_op = float(np.interp(vctl_op, out[order], tap[order]))
    result = run(folder, "amp_ac", base + [f"vtap tap 0 dc {tap_op:.6f} ac 1",
                                          f".ac dec 40 {frequencies[0]:g} {frequencies[-1]:g}",
                                          ".control", "set filetype=ascii", "run", "wrdata amp_ac.txt v(vctl)", "quit", ".endc"])
    rows = np.loadtxt(folder / "amp_ac.txt")
    gain = rows[:, 1] + 1j * rows[:, 2]
    return rows[:, 0], gain


def phase_margin(frequency, gain):
    """Crossover and phase margin of a loop gain sampled over frequency, negative feedback taken as a minus sign."""
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0:
        raise LoopError("the loop gain never reaches 1")
    if above[-1] == magnitude.size - 1:
        raise LoopError("the loop gain is still above 1 at the highest frequency")
    index = above[-1]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase = np.unwrap(np.angle(gain))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    margin = (180 + math.degrees(at) + 180) % 360 - 180
    return float(crossover), float(margin)


def loop_gain(frequency, amp_gain, ratio, kvco, kpump, gpump, slot_rate):
    """Tap to VOUT and back: amplifier, VCO, pump as a current per slot rate with half a stage period of delay, output node."""
    s = 2j * np.pi * frequency
    delay = 6 / slot_rate
    plant = kpump * np.exp(-s * delay) / (s * COUT + gpump)
    return -amp_gain * kvco * plant / ratio


def corner_env():
    try:
        return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"], "cells": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "vddh": float(os.environ["SIGNOFF_VDDH"])}
    except (KeyError, ValueError) as error:
        raise LoopError(f"the signoff environment is incomplete ({error})")


def main():
    try:
        env = corner_env()
        folder = env["dir"]
        vctl, rates = vco_curve(folder, env)
        print("note: VCO slot rate by control, MHz: " + ", ".join(f"{v:.2f} V {r / 1e6:.1f}" for v, r in zip(vctl, rates)))
        margins = {}
        for vset, (range_bit, ratio) in SETTINGS.items():
            low, high = (pump_current(folder, env, vset, range_bit, rate, vset) for rate in SLOT_RATES)
            raised = pump_current(folder, env, vset, range_bit, SLOT_RATES[0], vset * 1.02)
            kpump = (high - low) / (SLOT_RATES[1] - SLOT_RATES[0])
            if kpump <= 0:
                raise LoopError(f"the pump's current does not rise with its clock at {vset:g} V")
            per_volt = -(raised - low) / (vset * 0.02) / SLOT_RATES[0]
            for load in LOADS:
                slot_rate = SLOT_RATES[0] + (load - low) / kpump
                if not rates.min() < slot_rate < rates.max():
                    raise LoopError(f"the VCO can't give the {slot_rate / 1e6:.1f} MHz that {load * 1e3:g} mA at {vset:g} V needs")
                increasing = np.argsort(rates)
                vctl_op = float(np.interp(slot_rate, rates[increasing], vctl[increasing]))
                step = 0.05
                kvco = (np.interp(vctl_op + step, vctl, rates) - np.interp(vctl_op - step, vctl, rates)) / (2 * step)
                frequency, gain = amplifier(folder, env, vctl_op, (1e3, 1e9))
                total = loop_gain(frequency, gain, ratio, kvco, kpump, max(per_volt * slot_rate, 0.0), slot_rate)
                crossover, margin = phase_margin(frequency, total)
                key = f"{vset:g}v_{load * 1e3:g}ma".replace(".", "p")
                margins[key] = margin
                print(f"note: {key}: slot {slot_rate / 1e6:.1f} MHz, control {vctl_op:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
                      f"Kpump {kpump * 1e12:.2f} pA/Hz, crossover {crossover / 1e3:.0f} kHz")
                print(f"pm_{key}_deg = {margin:.2f}")
    except (LoopError, rawfile.RawError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
