#!/usr/bin/env python3
"""The three-stage pump chain at this corner: output current, peak supply current, packets, efficiency and start-up stress."""
import math
import sys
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
COUT = 200e-12
SETTINGS = [5.0, 9.0]
STAGE_CLOCKS = [7.5e6, 10e6, 12.5e6, 20e6, 30e6, 40e6]
PERIODS = 8  # per run from the initial condition; figures come from the second half
TARGETS = {5.0: [1.0e-3, 1.1e-3], 9.0: [1.0e-3]}

RISING = {"cka": 0, "cka2": 3, "ckb": 6, "ckb2": 9}  # slot of each bottom plate's rising edge

# start-up from a discharged output, at the oxide check's supply
STARTUP_VDDH = 3.6
STARTUP_CLOCK = 40e6
STARTUP_STOP = 1e-6
STARTUP_LOAD = 9e3
STARTUP_CEILING = 9.0 * 1.03  # the window comparator stops the clock about here


class StageError(Exception):
    pass


def header(env, vddh):
    return [f".include {env['header']}", f".include {env['cells']}", f".param vdd={env['vdd']} vddh={vddh}",
            "vcore vdd 0 {vdd}",
            "* VDDH through its package",
            "vsupply vddh_src 0 {vddh}", "lsupply vddh_src vddh_pkg 2n", "rsupply vddh_pkg vddh 0.5"]


def clocks(env, slot_time, periods, stagger):
    return loop.chain_lines(env["vdd"], slot_time, periods, stagger) + [(ROOT / "spice/pump_stage.spice").read_text()]


def chain_devices(env):
    subcircuits = netlist.read_subcircuits([Path(env["cells"]).read_text(), (ROOT / "spice/pump_stage.spice").read_text()])
    tops = []
    for stage in range(3):
        nodes = [["vddh", "pump1", "pump2"][stage], ["pump1", "pump2", "vout"][stage]]
        nodes += [f"{name}{stage}" for name in loop.PINS] + ["vdd", "vddh", "0"]
        tops.append((f"xstage{stage + 1}", nodes, "pump_stage"))
    devices = netlist.flatten(subcircuits, tops)
    if not devices:
        raise StageError("no MOS found in the chain")
    return devices


def simulate(env, name, lines):
    deck = [f"* stage: {name}", *lines, ".control", "set filetype=binary", "run", f"write {name}.raw", "quit", ".endc"]
    return rawfile.read(ngspice.run(env["dir"], name, "\n".join(deck)))


def initial(vout, vddh):
    """Stage nodes at their share of the rise, main nodes at slot 0 (segment A low, the rest high)."""
    step = (vout - vddh) / 3
    levels = [vddh, vddh + step, vddh + 2 * step]
    found = [f"v(pump1)={levels[1]:.3f}", f"v(pump2)={levels[2]:.3f}"]
    for stage, level in enumerate(levels, 1):
        found += [f"v(xstage{stage}.pa)={level + vddh * 10 / 22:.3f}", f"v(xstage{stage}.pb)={level + vddh:.3f}"]
    return ".ic " + " ".join(found)


def held(env, vout, stage_clock, stagger=True, nodes=()):
    """The chain into an output held at vout, from near its operating point."""
    slot_time = 1 / (12 * stage_clock)
    stop = 12 * PERIODS * slot_time
    name = f"{'stagger' if stagger else 'align'}_{vout:g}v_{stage_clock / 1e6:g}mhz".replace(".", "p")
    saves = {"i(vout)", "i(vsupply)", "i(vcore)", "v(xstage3.plate_a)", "v(vddh)"} | {f"v({node})" for node in nodes}
    lines = header(env, env["vddh"]) + clocks(env, slot_time, PERIODS, stagger) + [
        f"vout vout 0 {vout}", initial(vout, env["vddh"]),
        ".save " + " ".join(sorted(saves)), f".tran {slot_time / 10:.4e} {stop:.6e}"]
    data = simulate(env, name, lines)
    return data, slot_time, stop


def second_half(data, stop):
    time = data["time"]
    inside = time >= stop / 2
    if inside.sum() < 50:
        raise StageError("too few samples in the second half of a run")
    return inside


def mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def output_current(data, stop):
    inside = second_half(data, stop)
    return mean(data["time"][inside], data["i(vout)"][inside])


def crossing(clocks, currents, target):
    """Stage clock at which the current reaches target, from the sweep, or nan outside it."""
    for index in range(len(clocks) - 1):
        low, high = currents[index], currents[index + 1]
        if low <= target <= high and high > low:
            return clocks[index] + (target - low) / (high - low) * (clocks[index + 1] - clocks[index])
    return math.nan


def packets(data, slot_time, stop, stagger):
    """Charge into the output between consecutive rising bottom-plate edges of the last stage, and the longest time
    a packet takes to reach 90% of its charge, from its edge for a segment and from the partner's fall for a main plate."""
    time, current = data["time"], data["i(vout)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    offset = 2 if stagger else 0
    edges = sorted(((period * 12 + slot + offset) * slot_time, name) for period in range(PERIODS + 1) for name, slot in RISING.items())
    edges = [(edge, name) for edge, name in edges if stop / 2 <= edge <= stop]
    if len(edges) < 5:
        raise StageError("too few edges in the second half to take packets")
    sizes, settle = [], 0.0
    for (start, name), (end, _) in zip(edges[:-1], edges[1:]):
        first, last = np.interp([start, end], time, charge)
        size = last - first
        sizes.append(size)
        if size <= 0:
            continue
        begin = start + (slot_time if name in ("cka", "ckb") else 0.0)
        grid = np.linspace(begin, end, 400)
        taken = np.interp(grid, time, charge) - first
        settle = max(settle, grid[np.argmax(taken >= 0.9 * size)] - begin)
    return max(sizes), sizes, settle


def plate_rise(data, slot_time, stop, vddh, stagger):
    """10 to 90% rise of the last stage's main bottom plate after its edge, in the second half."""
    time, plate = data["time"], data["v(xstage3.plate_a)"]
    offset = 2 if stagger else 0
    edge = ((PERIODS - 1) * 12 + offset) * slot_time
    after = time >= edge
    low = time[after][np.argmax(plate[after] >= 0.1 * vddh)]
    high = time[after][np.argmax(plate[after] >= 0.9 * vddh)]
    if high <= low:
        raise StageError("the last stage's main plate never rises within the run")
    return high - edge, high - low


def supply_peak(data, stop):
    time = data["time"]
    return measure.moving_average_peak(time, -data["i(vsupply)"], stop / 2, time[-1])


def efficiency(env, data, stop, vout):
    inside = second_half(data, stop)
    time = data["time"][inside]
    delivered = vout * mean(time, data["i(vout)"][inside])
    drawn = env["vddh"] * mean(time, -data["i(vsupply)"][inside]) + env["vdd"] * mean(time, -data["i(vcore)"][inside])
    vddh_only = env["vddh"] * mean(time, -data["i(vsupply)"][inside])
    return delivered / drawn, delivered / vddh_only


def device_nodes(devices):
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.body)
                   if not netlist.ground(node)})


def substrate(devices):
    """Devices whose junctions face the substrate: every PMOS and the NMOS outside the isolated input p-wells."""
    return [device for device in devices if device.kind == "p" or netlist.ground(device.body)]


def in_regulation(data, stop, devices):
    """Worst device voltages over the second half of a held run, and the worst junction to the substrate."""
    inside = second_half(data, stop)
    vectors = {name: values[inside] for name, values in data.items()}
    voltage = stress.reader(vectors, int(inside.sum()))
    return stress.worst(devices, voltage), stress.worst(substrate(devices), voltage)[2]


def startup(env, devices):
    """A start-up from a discharged output into 200 pF and a 9 kohm load, at the top stage clock."""
    slot_time = 1 / (12 * STARTUP_CLOCK)
    periods = int(round(STARTUP_STOP * STARTUP_CLOCK))
    plates = [f"xcout{index} vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100" for index in range(10)]
    lines = header(env, STARTUP_VDDH) + clocks(env, slot_time, periods, True) + plates + [
        "cwire_vout vout 0 200f", f"rload vout 0 {STARTUP_LOAD:g}", ".ic v(vout)=0",
        ".save " + " ".join(f"v({node})" for node in device_nodes(devices) + ["vout"] if node != "vout") + " v(vout)",
        f".tran {slot_time / 10:.4e} {periods * 12 * slot_time:.6e}"]
    data = simulate(env, "startup", lines)

    # judged until VOUT first passes the ceiling, where the regulator would stop the clock
    time, vout = data["time"], data["v(vout)"]
    above = np.nonzero(vout >= STARTUP_CEILING)[0]
    end = int(above[0]) + 1 if above.size else time.size
    reached = np.nonzero(vout >= 9.0)[0]
    rise = float(time[reached[0]]) if reached.size else math.inf
    vectors = {name: values[:end] for name, values in data.items()}
    voltage = stress.reader(vectors, end)
    return stress.worst(devices, voltage), stress.worst(substrate(devices), voltage)[2], rise


def show(name, value, digits=4):
    if not math.isfinite(value):
        raise StageError(f"{name} could not be taken")
    print(f"{name} = {value:.{digits}g}")


def main():
    try:
        env = loop.corner_env()
        devices = chain_devices(env)
        nodes = device_nodes(devices)

        # output current against stage clock
        points = {}
        for vout in SETTINGS:
            currents = [output_current(*held(env, vout, clock)[::2]) for clock in STAGE_CLOCKS]
            for clock, current in zip(STAGE_CLOCKS, currents):
                show(f"iout_{vout:g}v_{clock / 1e6:g}mhz_ma".replace(".", "p"), current * 1e3)
            for target in TARGETS[vout]:
                point = crossing(STAGE_CLOCKS, currents, target)
                key = f"f_{vout:g}v_{target * 1e3:g}ma_mhz".replace(".", "p")
                if not math.isfinite(point):
                    raise StageError(f"the chain gives no {target * 1e3:g} mA at {vout:g} V between "
                                     f"{STAGE_CLOCKS[0] / 1e6:g} and {STAGE_CLOCKS[-1] / 1e6:g} MHz")
                show(key, point / 1e6)
                points[(vout, target)] = point

        # the 1 mA points
        for vout in SETTINGS:
            data, slot_time, stop = held(env, vout, points[(vout, 1e-3)], nodes=nodes)
            tag = f"{vout:g}v"
            show(f"iout_{tag}_at_point_ma", output_current(data, stop) * 1e3)
            largest, sizes, settle = packets(data, slot_time, stop, True)
            show(f"packet_{tag}_pc", largest * 1e12)
            print(f"note: packets at {tag}, pC: " + ", ".join(f"{size * 1e12:.1f}" for size in sizes))
            show(f"sawtooth_{tag}_mv", largest / COUT * 1e3)
            show(f"transfer_90pct_{tag}_slots", settle / slot_time)
            delay, rise = plate_rise(data, slot_time, stop, env["vddh"], True)
            show(f"plate_rise_{tag}_slots", delay / slot_time)
            (oxide, vds, junction), towards_substrate = in_regulation(data, stop, devices)
            print(f"note: in regulation at {tag}, oxide worst at {oxide[1]} ({oxide[2]}), junction at {junction[1]} ({junction[2]}), "
                  f"towards the substrate at {towards_substrate[1]} ({towards_substrate[2]})")
            show(f"oxide_{tag}_v", oxide[0])
            show(f"vds_{tag}_v", vds[0])
            show(f"junction_{tag}_v", junction[0])
            show(f"junction_substrate_{tag}_v", towards_substrate[0])
            if vout == 9.0:
                total, vddh_only = efficiency(env, data, stop, vout)
                show("efficiency_9v_pct", total * 100)
                show("efficiency_9v_vddh_pct", vddh_only * 100)
                staggered = supply_peak(data, stop)
                aligned_data, _, _ = held(env, vout, points[(vout, 1e-3)], stagger=False)
                aligned = supply_peak(aligned_data, stop)
                show("peak_stagger_ma", staggered * 1e3)
                show("peak_align_ma", aligned * 1e3)
                show("peak_ratio", staggered / aligned)

        # start-up stress
        (oxide, vds, junction), towards_substrate, rise = startup(env, devices)
        for name, (value, path, what) in (("startup_oxide_v", oxide), ("startup_vds_v", vds), ("startup_junction_v", junction),
                                          ("startup_junction_substrate_v", towards_substrate)):
            print(f"note: {name} worst at {path} ({what})")
            show(name, value)
        if math.isfinite(rise):
            show("startup_9v_ns", rise * 1e9)
        else:
            print("note: VOUT does not reach 9.0 V within the start-up run")
    except (StageError, loop.LoopError, measure.MeasureError, netlist.NetlistError, rawfile.RawError,
            ngspice.SimulationError, stress.StressError, OSError, KeyError) as error:
        print(f"stage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
