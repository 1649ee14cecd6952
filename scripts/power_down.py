#!/usr/bin/env python3
"""Device voltages of each stimpump block while VDDH falls to 0 V, with EN low and VOUT charged to 9.0 V."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import netlist  # noqa: E402
import ngspice  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VSET = 9.0
RAMP_START_US, RAMP_US, STOP_US = 0.2, 1.0, 2.5

# the first matching prefix takes a device
GROUPS = [("stage1", "xdut.xstage1."), ("stage2", "xdut.xstage2."), ("stage3", "xdut.xstage3."),
          ("divider", "xdut.xdivider."), ("others", "xdut.")]


class PowerDownError(Exception):
    pass


def ramped(harness):
    """The harness with VDDH's source falling from its value to 0 V."""
    fixed = "vsupply vddh_src 0 {vddh}"
    if harness.count(fixed) != 1:
        raise PowerDownError(f"the harness has no single line '{fixed}' to ramp")
    start, end = RAMP_START_US * 1e-6, (RAMP_START_US + RAMP_US) * 1e-6
    return harness.replace(fixed, f"vsupply vddh_src 0 pwl(0 {{vddh}} {start:.4e} {{vddh}} {end:.4e} 0)")


def grouped(devices):
    found = {name: [] for name, _ in GROUPS}
    for device in devices:
        for name, prefix in GROUPS:
            if device.path.startswith(prefix):
                found[name].append(device)
                break
        else:
            raise PowerDownError(f"{device.path} is in no group")
    for name, members in found.items():
        if not members:
            raise PowerDownError(f"no MOS found in {name}")
    return found


def transient(folder, header, cells, texts, vdd, vddh, devices):
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.body)
                    if not netlist.ground(node)} | {"vout", "vddh"})
    deck = [f"* power-down from VDDH {vddh} V", f".include {header}", f".include {cells}", *texts,
            ramped((ROOT / "benches/harness.spice").read_text()),
            f".param vdd={vdd} vddh={vddh} vset={VSET} iload=0",
            (ROOT / "benches/operating_point.spice").read_text(),
            "* parked from the start, so the range latch is open and takes RANGE",
            "ven en_src 0 0", "vrangeset range_src 0 {vdd}", "valignset align_src 0 0",
            ".save " + " ".join(f"v({node})" for node in nodes),
            f".tran 1n {STOP_US}u"]
    return rawfile.read(ngspice.run_raw(folder, "power_down", deck))


def main():
    try:
        folder, header, cells, vdd, vddh = stress.signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"power_down: error: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        texts, _, devices = stress.whole_circuit(folder, cells)
        groups = grouped(devices)
        vectors = transient(folder, header, cells, texts, vdd, vddh, devices)
        time = vectors["time"]
        if time[-1] < STOP_US * 1e-6 * 0.999:
            raise PowerDownError(f"the run ends at {time[-1] * 1e6:.3f} us")

        # The stages start from their running operating point and take a few nanoseconds to settle
        # into park, so the hold before the ramp is printed apart from the ramp and what follows.
        figures = {}
        for window, start, stop in (("hold", 0.0, RAMP_START_US), ("ramp", RAMP_START_US, STOP_US)):
            inside = (time >= start * 1e-6) & (time <= stop * 1e-6)
            voltage = stress.reader({name: values[inside] for name, values in vectors.items()}, int(inside.sum()))
            for name, members in groups.items():
                oxide, vds, junction = stress.worst(members, voltage)
                print(f"note: {window}, {name}: oxide worst at {oxide[1]} ({oxide[2]}), vds at {vds[1]}, "
                      f"junction at {junction[1]} ({junction[2]})")
                suffix = "" if window == "ramp" else "_hold"
                figures |= {f"oxide_{name}{suffix}_v": oxide[0], f"vds_{name}{suffix}_v": vds[0],
                            f"junction_{name}{suffix}_v": junction[0]}
        voltage = stress.reader(vectors, len(time))
        vout, supply = voltage("vout"), voltage("vddh")
    except (PowerDownError, stress.StressError, netlist.NetlistError, rawfile.RawError, ngspice.SimulationError, OSError) as error:
        print(f"power_down: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for figure in ("oxide", "vds"):
        ramp = [value for name, value in figures.items() if name.startswith(figure) and "_hold" not in name]
        print(f"{figure}_v = {max(ramp):.4f}")
    print(f"vout_start_v = {vout[0]:.4f}")
    print(f"vout_end_v = {vout[-1]:.4f}")
    print(f"vddh_end_v = {float(np.abs(supply[-1])):.4f}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
