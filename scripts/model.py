#!/usr/bin/env python3
"""Start-up of the real-number model against the transistors, the model's parameters from block simulations at this corner."""
import math
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import loop  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import ngspice  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model/stimpump.sv", ROOT / "model/stimpump_tb.sv"]

# start-up as benches/startup.sp runs it
SETTING = 9.0
LOAD_RESISTANCE = 9e3
EN_TIME = 10e-9
BAND_PCT = 2.0
# the deck's stop rule: to 2.3 us, then on by 100 ns until VOUT has held the band for 300 ns, to 3.3 us at most
RULE_FIRST, RULE_STEP, RULE_HOLD, RULE_LAST, STOP = 2.3e-6, 100e-9, 300e-9, 3.25e-6, 3.3e-6

# VCO control points, from the top down until the rate is below the lowest; log-linear
# interpolation over 0.1 V steps put the fast_hot 1 mA rate 5% low
VCO_CONTROLS = [1.30, 1.20, 1.10, 1.05, 1.00, 0.95, 0.90, 0.85, 0.80, 0.75, 0.70, 0.65, 0.60, 0.50]
VCO_LOWEST = 30e6

# pump runs at the top rate and held VOUT, and one more at half the rate at the setting
PUMP_VOUTS = [2.0, 5.0, 8.0, 9.3]
MAIN_SHARE = 10 / 22

# Stage k of three has its top plates on average (2k - 1)/6 of the way up to VOUT, so a rise of
# VOUT stores 1.5 times a stage's flying capacitance in the chain.
CHAIN_SHARE = 1.5
MAIN_NODES = ("pa", "pb")

# At the end of a 9.0 V start-up the tap rises about 1.5 mV/ns from far below the boost
# threshold, and boost then falls 3 to 6 ns later than after the window bench's small step.
RELEASE_RAMP = 1.5e6

# amplifier sweeps: the output against the tap around the regulation point, and the output
# current with the output held at mid-supply, from far below the point (a start-up) to above it
AMP_SPAN, AMP_STEP = 0.05, 0.2e-3
CURRENT_BELOW, CURRENT_ABOVE, CURRENT_STEP = 0.6, 0.3, 2e-3

# steering runs, boost released at the end of the steering so that the VCO's release shows
STEER_STOP, BOOST_RELEASE = 0.8e-6, 0.6e-6
STEER_GRID = 0.01

# 5.0 V kick run: boost rises after the wake, and the run ends this long after
KICK_WINDOW = 200e-9

# stop-side sink run: the node falls from SINK_FROM while stop is held from SINK_START
SINK_FROM, SINK_START, SINK_STOP = 1.3, 20e-9, 1.5e-6

# integrator runs: the compensation node held and swept, the amplifier output held INTEGRATOR_STEP above and below it
INTEGRATOR_LOW, INTEGRATOR_HIGH, INTEGRATOR_STEP = 0.3, 1.4, 5e-3

# parked chain, VOUT swept
PARK_TOP, PARK_STEP = 4.0, 0.05

# compensation and output capacitor devices
COMPENSATION = {"comp_resistance_low": "xrz5", "comp_resistance_nine": "xrz9", "comp_capacitance": "xcc"}
OUTPUT_MIM = ("sky130_fd_pr__cap_mim_m3_1 w=100 l=100", 10)
OUTPUT_WIRE = 200e-15


# ngspice failures, less the pauses of the stop rule
STARTUP_FAILED = re.compile(r"(?im)^\s*error\b|singular matrix|timestep too small|no such vector")


class ModelError(Exception):
    pass


def env_of():
    env = loop.corner_env()
    env["folder"] = env["dir"]
    return env


# blocks

def vco_points(env):
    """Rate against control on the rising part."""
    folder, controls, rates = env["folder"], [], []
    expected = 600e6
    for index, control in enumerate(VCO_CONTROLS):
        rate = loop.vco_rate(folder, env, index, control, expected)
        controls.append(control)
        rates.append(rate)
        if rate < VCO_LOWEST:
            break
        expected = rate / 2
    order = np.argsort(controls)
    return loop.rising_part(np.array(controls)[order], np.array(rates)[order])


def kick(env):
    """The VCO under boost in the 5.0 V range with its control at 0 V, where the kick alone runs it: its rate and how long it lasts."""
    rise = loop.WAKE_MAX + loop.SETTLE
    lines = loop.common(env) + [
        "ibias vdd ibias 5u", "ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})", "ren en_src en 1k", "vctlsrc vctl 0 0",
        f"vboost boost_src 0 pwl(0 0 {rise:.4e} 0 {rise + 0.2e-9:.4e} {{vdd}})", "rboost boost_src boost 1k",
        *loop.logic("stop", 0), *loop.logic("rangeq", 0),
        "* the bias diode sits in the amplifier", "vrefsrc vref 0 1.2",
        "xamp vref vref spare boost stop rangeq ibias en vdd 0 error_amp", "cspare spare 0 1p",
        "xvco vctl boost stop rangeq en ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
        ".save v(clk) v(boost)", f".tran 20p {rise + KICK_WINDOW:.4e}"]
    data = loop.run_raw(env["folder"], "kick_5v", lines)
    edges = loop.crossings(data["time"], data["v(clk)"], env["vdd"] / 2)
    edges = edges[edges > rise]
    if edges.size < 3:
        raise ModelError("the VCO did not run on the 5.0 V kick")
    if edges[-1] > rise + KICK_WINDOW - 20e-9:
        raise ModelError("the 5.0 V kick had not ended when its run did")
    rate = (edges.size - 1) / (edges[-1] - edges[0])
    return float(rate), float(edges[-1] - rise + 0.5 / rate)


def window(env):
    """Thresholds, delays and the regulation point from the window bench's circuit."""
    text = (ROOT / "benches/window.sp").read_text().split("\n")
    lines = ["* model: window comparator", f".include {env['header']}", f".include {env['cells']}",
             f".param vdd={env['vdd']} vddh={env['vddh']}", *text[1:]]
    ngspice.run(env["folder"], "window", "\n".join(lines))
    log = (env["folder"] / "window.log").read_text()
    found = {}
    for name in ("vreg_dc", "boost_threshold_pct", "stop_threshold_pct", "boost_delay_ns", "stop_delay_ns"):
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise ModelError(f"the window run printed no {name}")
        found[name] = float(match[1])
    return found


def boost_release(env, vreg, threshold_pct):
    """Delay of boost's fall after the tap, rising as at the end of a start-up, crosses the boost threshold."""
    start, low, high = 200e-9, 0.3, 1.2
    lines = loop.common(env) + [
        "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k",
        "vbiassupply bias_supply 0 {vdd}", "bbias bias_supply ibias i = {5u/vdd} * min(max(v(en_src), 0), {vdd})",
        "xbiasdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "ven en_src 0 pwl(0 0 10n 0 10.2n {vdd})", "ren en_src en 200",
        "vwake wake_src 0 pwl(0 0 150n 0 150.2n {vdd})", "rwake wake_src wake 200",
        f"vfb fb_src 0 pwl(0 {low} {start:.4e} {low} {start + (high - low) / RELEASE_RAMP:.4e} {high})", "rfb fb_src fb 1k",
        "xwindow vref vreg fb boost stop wake en ibias vdd 0 window_comp",
        "camp vreg 0 100f", "cboost boost 0 60f", "cstop stop 0 60f",
        f".tran 0.2n {start + (high - low) / RELEASE_RAMP:.4e}"]
    data = loop.run_raw(env["folder"], "boost_release", lines)
    crossing = loop.crossings(data["time"], data["v(fb)"], vreg * (1 + threshold_pct / 100))
    fall = loop.crossings(data["time"], -data["v(boost)"], -0.8)
    fall = fall[fall > crossing[0]] if crossing.size else fall
    if crossing.size == 0 or fall.size == 0:
        raise ModelError("boost did not fall in the release run")
    return float(fall[0] - crossing[0])


def amplifier_lines(env, vreg, held):
    lines = loop.common(env) + ["ibias vdd ibias 5u", f"vrefsrc vref_src 0 {vreg:.6f}", "rref vref_src vref 1k",
                                *loop.logic("en", "{vdd}"), *loop.logic("boost", 0), *loop.logic("stop", 0),
                                *loop.logic("rangeq", "{vdd}"),
                                "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp", "cwire vctl 0 30f",
                                "xvco vctl boost stop rangeq 0 ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
                                f"vtap tap 0 {vreg:.6f}"]
    if held:
        return lines + [f"vhold vctl 0 {env['vdd'] / 2:.4f}",
                        f".dc vtap {vreg - CURRENT_BELOW:.6f} {vreg + CURRENT_ABOVE:.6f} {CURRENT_STEP}"]
    return lines + [f".dc vtap {vreg - AMP_SPAN:.6f} {vreg + AMP_SPAN:.6f} {AMP_STEP}"]


def amplifier(env, vreg):
    """Output against tap, and output current against tap with the output held, with the tap where that current is zero."""
    plain = loop.run_raw(env["folder"], "amp_dc", amplifier_lines(env, vreg, False))
    held = loop.run_raw(env["folder"], "amp_current", amplifier_lines(env, vreg, True))
    tap, out = plain["v(tap)"], plain["v(vctl)"]
    gain, _, _ = loop.dc_figures(tap, out)
    # the source sinks what the amplifier sources
    taps, current = held["v(tap)"], held["i(vhold)"]
    if not current[0] > 0 > current[-1]:
        raise ModelError("the amplifier's output current does not change sign over the tap sweep")
    zero = float(loop.crossings(taps, -current, 0.0)[0])
    return tap, out, gain, taps, current, zero


def steering(env, range_bit, vreg, name):
    """Compensation node with boost from just after EN, so the steering runs from 0 V; in the 9.0 V range the VCO wakes into its boost top.
    The tap sits at the regulation point, where the amplifier's own current is negligible, so the node moves by the steering
    alone and the VCO slows to the rate that the steering set once boost falls."""
    lines = loop.common(env) + [
        "ibias vdd ibias 5u", "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k",
        "ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})", "ren en_src en 1k",
        f"vboost boost_src 0 pwl(0 0 20n 0 20.2n {{vdd}} {BOOST_RELEASE:.4e} {{vdd}} {BOOST_RELEASE + 0.2e-9:.4e} 0)",
        "rboost boost_src boost 1k", *loop.logic("stop", 0), *loop.logic("rangeq", "{vdd}" if range_bit else "0"),
        f"vtap tap 0 {vreg:.5f}", "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp", "cwire vctl 0 30f",
        f"xvco vctl boost stop rangeq {'en' if range_bit else '0'} ibias clk wake vdd 0 vco", "cclk clk 0 20f", "cwake wake 0 20f",
        ".save v(xamp.comp) v(vctl) v(clk) v(wake) v(en) v(boost)", f".tran 40p {STEER_STOP:.3e}"]
    return loop.run_raw(env["folder"], name, lines)


def steer_table(data, capacitance):
    """Steering current against the compensation node, from its slew."""
    steered = data["time"] < BOOST_RELEASE
    time, comp = data["time"][steered], data["v(xamp.comp)"][steered]
    grid = np.arange(0, 1.8 + STEER_GRID / 2, STEER_GRID)
    rising = np.maximum.accumulate(comp)
    keep = np.concatenate(([True], np.diff(rising) > 1e-6))
    slope = np.gradient(rising[keep], time[keep])
    current = np.clip(capacitance * slope, 0, None)
    table = np.interp(grid, rising[keep], current, right=0.0)
    table[grid > rising.max()] = 0.0
    return grid, table


def sinking(env, vreg, range_bit, name):
    """Compensation node falling from SINK_FROM with stop held, the tap at the regulation point, so the node moves by the stop
    side's sink alone."""
    lines = loop.common(env) + [
        "ibias vdd ibias 5u", "vrefsrc vref_src 0 1.2", "rref vref_src vref 1k",
        "ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})", "ren en_src en 1k",
        f"vstop stop_src 0 pwl(0 0 {SINK_START:.3e} 0 {SINK_START + 0.2e-9:.4e} {{vdd}})", "rstop stop_src stop 1k",
        *loop.logic("boost", 0), *loop.logic("rangeq", "{vdd}" if range_bit else "0"),
        f"vtap tap 0 {vreg:.5f}", "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp", "cwire vctl 0 30f",
        f".ic v(xamp.comp)={SINK_FROM} v(vctl)={SINK_FROM}", ".save v(xamp.comp)", f".tran 40p {SINK_STOP:.3e}"]
    return loop.run_raw(env["folder"], name, lines)


def sink_table(data, capacitance):
    """Sink current against the compensation node, from its fall while stop is held."""
    held = data["time"] > SINK_START + 2e-9
    time, comp = data["time"][held], data["v(xamp.comp)"][held]
    falling = np.minimum.accumulate(comp)
    keep = np.concatenate(([True], np.diff(falling) < -1e-6))
    if keep.sum() < 10 or falling[0] - falling[-1] < 0.2:
        raise ModelError("the compensation node did not fall while stop was held")
    current = np.clip(-capacitance * np.gradient(falling[keep], time[keep]), 0, None)
    grid = np.arange(0, 1.8 + STEER_GRID / 2, STEER_GRID)
    # below the lowest level reached the sink is held at its last figure, above the start at its first
    return np.interp(grid, falling[keep][::-1], current[::-1])


def integrator(env, vreg):
    """Transconductance of the 9.0 V range's integrator from the output-to-node voltage into the compensation node, against the node,
    from two DC sweeps with the output held above and below the node. Everything else that the node sees cancels in the difference."""
    currents = []
    for sign in (1, -1):
        lines = loop.common(env) + [
            "ibias vdd ibias 5u", f"vrefsrc vref 0 {vreg:.5f}", *loop.logic("en", "{vdd}"), *loop.logic("boost", 0),
            *loop.logic("stop", 0), *loop.logic("rangeq", "{vdd}"), f"vtap tap 0 {vreg:.5f}",
            "xamp vref tap vctl boost stop rangeq ibias en vdd 0 error_amp",
            f"vcomp xamp.comp 0 {INTEGRATOR_LOW}", f"voffset vctl xamp.comp {sign * INTEGRATOR_STEP}",
            ".save v(xamp.comp) i(vcomp)", f".dc vcomp {INTEGRATOR_LOW} {INTEGRATOR_HIGH} {STEER_GRID}"]
        data = loop.run_raw(env["folder"], f"integrator_{'above' if sign > 0 else 'below'}", lines)
        # the source takes what flows into the node
        currents.append(data["i(vcomp)"])
    return integrator_table(data["v(xamp.comp)"], *currents)


def integrator_table(level, above, below):
    """Transconductance on the steering grid from the node currents with the output above and below the node."""
    gain = (above - below) / (2 * INTEGRATOR_STEP)
    if level.size < 2 or above.size != level.size or below.size != level.size:
        raise ModelError("the integrator sweeps do not match")
    # Where the integrator is off, the amplifier's own output conductance leaves a small negative difference.
    if gain.max() <= 0 or gain.min() < -0.1 * gain.max():
        raise ModelError("the integrator's current does not rise with the output above the node")
    grid = np.arange(0, 1.8 + STEER_GRID / 2, STEER_GRID)
    return np.interp(grid, level, np.clip(gain, 0, None))


def boost_top(data, vdd):
    """The VCO's rate under boost, the wake delay from EN, and the time constant of its fall from the top after boost falls."""
    time = data["time"]
    wake = loop.crossings(time, data["v(wake)"], vdd / 2)
    en = loop.crossings(time, data["v(en)"], vdd / 2)
    if wake.size == 0 or en.size == 0:
        raise ModelError("the steering run has no EN edge or its wake never rose")
    boosted = time < BOOST_RELEASE
    rate = loop.frequency(time[boosted], data["v(clk)"][boosted], vdd / 2, wake[0] + loop.SETTLE)
    if rate <= 0:
        raise ModelError("the VCO did not run under boost")

    # The boost gate is discharged when boost falls, so the rate should leave the top
    # within a period, which the model takes as an immediate fall (a time constant of 0).
    # Where it falls over several periods, the time constant is fitted through the top at
    # boost's fall, over the periods still well above the rate that the steering set.
    released = loop.crossings(time, -data["v(boost)"], -vdd / 2)
    edges = loop.crossings(time, data["v(clk)"], vdd / 2)
    if released.size == 0:
        raise ModelError("boost never fell in the steering run")
    edges = edges[edges > released[0]]
    if edges.size < 6:
        raise ModelError("the VCO stopped after boost fell")
    periods = np.diff(edges)
    falling = 1 / periods > 1.3 / periods[-3:].mean()
    falling = falling & (np.cumsum(~falling) == 0)
    if falling.sum() < 2:
        return rate, float(wake[0] - en[0]), 0.0
    after = (edges[:-1][falling] + periods[falling] / 2) - released[0]
    drop = np.log(1 / periods[falling]) - math.log(rate)
    slope = float(np.sum(after * drop) / np.sum(after ** 2))
    if slope >= 0:
        raise ModelError("the VCO's rate did not fall after boost fell")
    return rate, float(wake[0] - en[0]), -1 / slope


def passives(env):
    """Compensation resistors and capacitor, and the output MIM, at the corner, from the devices as the cells netlist draws them."""
    cells = Path(env["cells"]).read_text()
    amp = re.search(r"(?ims)^\.subckt error_amp .*?^\.ends", cells)
    if not amp:
        raise ModelError("the cells netlist has no error_amp")
    lines = ["* model: passives", f".include {env['header']}"]
    for key, device in COMPENSATION.items():
        match = re.search(rf"(?im)^{device}\s+(\S+)\s+(\S+)\s+(.*)$", amp[0])
        if not match:
            raise ModelError(f"error_amp has no {device}")
        rest = match[3].split()
        if key.startswith("comp_resistance"):
            # the third node is the body
            lines += [f"v{key} {key} 0 1", f"x{key} {key} 0 0 {' '.join(rest[1:])}"]
        else:
            lines += [f"v{key} {key} 0 pwl(0 0 1u 1)", f"x{key} {key} 0 {' '.join(rest)}"]
    lines += ["vmim mim 0 pwl(0 0 1u 1)", f"xmim mim 0 {OUTPUT_MIM[0]}"]

    # flying capacitors of one stage, each unit measured on its own
    stage = re.search(r"(?ims)^\.subckt pump_stage (\S+) (\S+) .*?^\.ends", Path(env["cells"]).read_text())
    if not stage:
        raise ModelError("the cells netlist has no pump_stage")
    flying = [line.split() for line in netlist.logical_lines(stage[0])
              if "cap_mim" in line and set(line.split()[1:3]) & set(MAIN_NODES)]
    if not flying:
        raise ModelError("pump_stage has no MIM on its main nodes")
    for index, words in enumerate(flying):
        lines += [f"vfly{index} fly{index} 0 pwl(0 0 1u 1)", f"xfly{index} fly{index} 0 {' '.join(words[3:])}"]
    lines.append(".tran 10n 1u")
    data = loop.run_raw(env["folder"], "passives", lines)
    value = {}
    for key in COMPENSATION:
        current = abs(float(data[f"i(v{key})"][-1]))
        value[key] = 1 / current if key.startswith("comp_resistance") else current / 1e6
    value["mim"] = OUTPUT_MIM[1] * abs(float(data["i(vmim)"][-1])) / 1e6
    value["flying"] = sum(abs(float(data[f"i(vfly{index})"][-1])) / 1e6 for index in range(len(flying)))

    # the stage's extracted capacitance at its output
    output, extra = stage[2].lower(), 0.0
    for line in netlist.logical_lines(stage[0]):
        words = line.split()
        if words[0].startswith("c") and len(words) >= 4 and output in words[1:3]:
            extra += float(words[3])
    value["stage"] = extra
    return value


def divider(env):
    """Tap ratio and the string's resistance in each range, closed."""
    lines = loop.common(env) + ["ven en 0 {vdd}", "vrangehigh high 0 {vdd}", "vrangelow low 0 0",
                                "vout9 out9 0 9", "vout5 out5 0 5",
                                "xdivider9 out9 tap9 high en vddh vdd 0 divider", "xdivider5 out5 tap5 low en vddh vdd 0 divider",
                                "ctap9 tap9 0 50f", "ctap5 tap5 0 50f", ".op"]
    data = loop.run_raw(env["folder"], "divider", lines)
    ratio9, ratio5 = float(data["v(tap9)"][0]) / 9, float(data["v(tap5)"][0]) / 5
    current9, current5 = abs(float(data["i(vout9)"][0])), abs(float(data["i(vout5)"][0]))
    return ratio9, ratio5, 9 / current9, 5 / current5


def park(env):
    """Current through the parked chain into VOUT."""
    lines = loop.common(env) + ["vout vout 0 0"] + loop.chain_lines(env["vdd"], 2e-9, 1) + [
        f".dc vout 0 {PARK_TOP} {PARK_STEP}"]
    data = loop.run_raw(env["folder"], "park", lines)
    # the source sinks what the chain delivers
    return float(data["v(vout)"][0]), data["i(vout)"]


def pump(env, top):
    """Charge per slot at the top rate over VOUT, the line in rate at the setting, and the transfer time constant."""
    folder = env["folder"]
    charges = [loop.pump_current(folder, env, SETTING, top, vout) / top for vout in PUMP_VOUTS]
    slow = loop.pump_current(folder, env, SETTING, top / 2, SETTING) / (top / 2)
    line = loop.PumpLine(top / 2, slow, top, float(np.interp(SETTING, PUMP_VOUTS, charges)), 0.0)
    highest = PUMP_VOUTS[-1]
    name = f"pump_{SETTING:g}v_{top / 1e6:.0f}mhz_{highest:.3f}v".replace(".", "p")
    data = rawfile.read(folder / f"{name}.raw")
    time, current = data["time"], data["i(vout)"]
    late = time >= time[-1] / 2
    packets = 4 * (time[-1] - time[-1] / 2) * top / loop.SLOTS_PER_STAGE
    packet = np.trapezoid(current[late], time[late]) / packets
    peak = float(np.percentile(current[late], 99.5))
    if packet <= 0 or peak <= 0:
        raise ModelError("the pump run at the top rate delivered no charge")
    return charges, line, packet / peak


# model

def svh_table(name, values):
    return [f"  {name}[{index}] = {value:.9e};" for index, value in enumerate(values)]


def write_parameters(path, found):
    lines = ["// Generated by scripts/model.py from block simulations at one corner", "initial begin"]
    for key, value in found["scalars"].items():
        lines.append(f"  {key} = {value:.9e};" if isinstance(value, float) else f"  {key} = {value};")
    for key, values in found["tables"].items():
        lines += svh_table(key, values)
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, vddh, range_bit, setting, stop, out, load_resistance=0.0, load_current=0.0, sample=0.1e-9):
    folder, out = Path(folder).resolve(), Path(out).resolve()
    binary = folder / "stimpump_model.vvp"
    if not binary.exists():
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, MODEL)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()[:400]}")
    arguments = ["vvp", "-n", str(binary), f"+vddh={vddh}", f"+range={range_bit}", f"+setting={setting}",
                 f"+en={EN_TIME}", f"+stop={stop}", f"+out={out}", f"+load_resistance={load_resistance}",
                 f"+load_current={load_current}", f"+sample={sample}"]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / (Path(out).stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "error" in (done.stdout + done.stderr).lower():
        raise ModelError(f"the model run failed; see {Path(out).stem}.log")
    return measure.read_wrdata(out, vectors=3)


def stop_rule(time, vout):
    """End of the record where benches/startup.sp would stop."""
    low, high = SETTING * (1 - BAND_PCT / 100), SETTING * (1 + BAND_PCT / 100)
    for check in range(int((RULE_LAST - RULE_FIRST) / RULE_STEP) + 1):
        now = RULE_FIRST + check * RULE_STEP
        inside = (time >= now - RULE_HOLD) & (time <= now)
        if now <= time[-1] and vout[inside].min() > low and vout[inside].max() < high:
            return now
    return time[-1]


def startup_time(time, vout):
    return measure.startup_time(time, vout, EN_TIME, SETTING, band_pct=BAND_PCT, hold=RULE_HOLD)


# transistors

def transistor_startup(env):
    """The whole circuit from benches/startup.sp, its own includes replaced by the cells and our subcircuits."""
    folder = env["folder"]
    texts = stress.prepare(folder)
    body = [line for line in (ROOT / "benches/startup.sp").read_text().split("\n")[1:] if not line.lower().startswith(".include")]
    deck = ["* model bench: transistor start-up", f".include {env['header']}", f".include {env['cells']}", *texts,
            (ROOT / "benches/harness.spice").read_text(), f".param vdd={env['vdd']} vddh={env['vddh']}", *body]
    # The stop rule pauses the run every 100 ns, and ngspice reports each pause as an
    # interrupted simulation, which ngspice.run counts as a failure, so this deck runs here.
    (folder / "startup.sp").write_text("\n".join(deck) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "startup.log").write_text(output)
    if done.returncode != 0 or STARTUP_FAILED.search(output):
        raise ModelError(f"ngspice failed on {folder / 'startup.sp'}; see startup.log")
    time, (vout, _) = measure.read_wrdata(folder / "startup_vout.txt", vectors=2)
    return time, vout


def corner_parameters(env):
    folder = env["folder"]
    # every run in the folder takes the configuration's ngspice settings (one thread)
    init = tomllib.loads((ROOT / "signoff/stimpump.toml").read_text())["spice"]["init"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    controls, rates = vco_points(env)
    comparator = window(env)
    vreg = comparator["vreg_dc"]
    tap, out, gain, current_taps, current, current_zero = amplifier(env, vreg)
    values = passives(env)
    compensation_high = values["comp_resistance_low"] + values["comp_resistance_nine"]
    nine, five = steering(env, 1, vreg, "steer_9v"), steering(env, 0, vreg, "steer_5v")
    release_delay = boost_release(env, vreg, comparator["boost_threshold_pct"])
    grid, steer_high = steer_table(nine, values["comp_capacitance"])
    _, steer_low = steer_table(five, values["comp_capacitance"])
    sink_high = sink_table(sinking(env, vreg, 1, "sink_9v"), values["comp_capacitance"])
    sink_low = sink_table(sinking(env, vreg, 0, "sink_5v"), values["comp_capacitance"])
    integrator_high = integrator(env, vreg)
    top, wake, release = boost_top(nine, env["vdd"])
    kick_rate, kick_time = kick(env)
    ratio9, ratio5, string9, string5 = divider(env)
    park_first, park_current = park(env)
    charges, line, tau = pump(env, top)
    scalars = {
        "vddh_corner": env["vddh"], "wake_delay": wake,
        "vreg": vreg, "tap_ratio_high": ratio9, "tap_ratio_low": ratio5,
        "divider_resistance_high": string9, "divider_resistance_low": string5,
        "boost_pct": comparator["boost_threshold_pct"], "stop_pct": comparator["stop_threshold_pct"],
        "boost_delay": comparator["boost_delay_ns"] * 1e-9, "stop_delay": comparator["stop_delay_ns"] * 1e-9,
        "boost_release_delay": release_delay,
        "amp_tap_first": float(tap[0]), "amp_tap_step": float(tap[1] - tap[0]), "amp_count": len(tap),
        "amp_current_first": float(current_taps[0]), "amp_current_step": CURRENT_STEP, "amp_current_count": len(current),
        "amp_current_zero": current_zero,
        "comp_resistance_high": compensation_high, "comp_resistance_low": values["comp_resistance_low"],
        "comp_capacitance": values["comp_capacitance"],
        "steer_first": float(grid[0]), "steer_step": STEER_GRID, "steer_count": len(grid),
        "vco_count": len(controls), "vco_top": float(rates.max()), "vco_boost_top": top, "vco_release_tau": release,
        "vco_kick_rate": kick_rate, "vco_kick_time": kick_time,
        "pump_slow_rate": line.slow_rate, "pump_slow_charge": line.slow_charge, "pump_rate_slope": line.slope,
        "pump_line_vout": SETTING, "pump_count": len(PUMP_VOUTS),
        "main_share": MAIN_SHARE, "transfer_tau": tau,
        "chain_capacitance": CHAIN_SHARE * values["flying"], "chain_tau": loop.SLOTS_PER_STAGE / top,
        "park_first": park_first, "park_step": PARK_STEP, "park_count": len(park_current),
        "output_capacitance": values["mim"] + values["stage"] + OUTPUT_WIRE,
    }
    tables = {"amp_out": out, "amp_current_table": current, "steer_high": steer_high, "steer_low": steer_low, "sink_high": sink_high, "sink_low": sink_low, "integrator_high": integrator_high, "vco_control": controls, "vco_rate": rates,
              "pump_vout": PUMP_VOUTS, "pump_top_charge": charges, "park_current": park_current}
    write_parameters(folder / "stimpump_parameters.svh", {"scalars": scalars, "tables": tables})
    print(f"note: VCO {', '.join(f'{c:.2f} V {r / 1e6:.1f}' for c, r in zip(controls, rates))} MHz, boost top "
          f"{top / 1e6:.1f} MHz falling with {release * 1e9:.1f} ns after boost, 5.0 V kick {kick_rate / 1e6:.1f} MHz for {kick_time * 1e9:.1f} ns, wake {wake * 1e9:.1f} ns")
    print(f"note: pump at the top rate {', '.join(f'{v:g} V {q * 12e12:.1f}' for v, q in zip(PUMP_VOUTS, charges))} pC per "
          f"stage period, {line.slow_charge * 12e12:.1f} pC at half the rate, transfer {tau * 1e9:.2f} ns")
    print(f"note: window {comparator['boost_threshold_pct']:.2f}% / {comparator['stop_threshold_pct']:.2f}%, boost falls "
          f"{release_delay * 1e9:.1f} ns after a start-up's tap crosses, amplifier "
          f"{20 * math.log10(gain):.1f} dB, {current.max() * 1e6:.2f} uA at most, compensation "
          f"{compensation_high / 1e3:.0f} kohm and {values['comp_capacitance'] * 1e12:.1f} pF, flying "
          f"{values['flying'] * 1e12:.1f} pF a stage, output "
          f"{scalars['output_capacitance'] * 1e12:.1f} pF, tap {ratio9:.5f}, park {park_current[0] * 1e3:.2f} mA at 0 V")
    return scalars


def main():
    started = clock.process_time()
    children = os.times()
    try:
        env = env_of()
        folder = env["folder"]
        corner_parameters(env)

        # model
        time, (vout, _, _) = run_model(folder, env["vddh"], 1, SETTING, STOP, folder / "model_vout.txt",
                                       load_resistance=LOAD_RESISTANCE)
        end = stop_rule(time, vout)
        model = startup_time(time[time <= end + 1e-12], vout[time <= end + 1e-12])

        # transistors
        time, vout = transistor_startup(env)
        transistors = startup_time(time, vout)
        if transistors <= 0:
            raise ModelError("the transistor start-up time is not positive")
    except (ModelError, loop.LoopError, measure.MeasureError, rawfile.RawError, ngspice.SimulationError,
            stress.StressError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    spent = os.times()
    cpu = (spent.children_user - children.children_user) + (spent.children_system - children.children_system)
    print(f"note: CPU {cpu + clock.process_time() - started:.0f} s")
    print(f"model_startup_us = {model:.4f}")
    print(f"transistor_startup_us = {transistors:.4f}")
    print(f"startup_agreement_pct = {100 * abs(model - transistors) / transistors:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
