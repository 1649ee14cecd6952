#!/usr/bin/env python3
"""Device voltages of stimpump at VDDH 3.6 V over start-up, disables, wakes and a load release, and of the open divider at rest."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import netlist  # noqa: E402
import ngspice  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["spice/stimpump.spice", "spice/sequencer_cosim.spice"]  # pump_stage comes with the cells
TOP = ("xdut", ["vout", "vddh", "vdd", "0", "en", "range", "align", "vref", "ibias"], "stimpump")

# scenario, us: start-up in the 5.0 V range, a disable and a wake there, a wake into the
# 9.0 V range, a 1 mA load released just before a disable, and a wake with a charged output
EVENTS = {
    "en": [(0.005, 1), (0.8, 0), (0.9, 1), (1.5, 0), (1.6, 1), (2.9, 0), (3.0, 1)],
    "range": [(1.55, 1)],
    "load": [(2.5, 1), (2.8, 0)],
}
STOP_US = 3.6
WINDOWS = {"wake5_peak_v": (0.9, 1.5), "release_peak_v": (2.8, 2.9), "wake9_peak_v": (3.0, STOP_US)}
OPEN_VOUT = 9.4  # the highest VOUT the divider holds open


class StressError(Exception):
    pass


def pwl(events, high, edge_ns=0.2):
    points, level = ["0 0"], 0
    for time_us, value in events:
        start = time_us * 1e-6
        points += [f"{start:.4e} {level * high:g}", f"{start + edge_ns * 1e-9:.4e} {value * high:g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def worst(devices, voltage):
    """Largest oxide, drain-source and junction forward voltages, each with the device and terminal pair."""
    oxide, vds, junction = (0.0, "", ""), (0.0, "", ""), (-1e9, "", "")
    for device in devices:
        drain, gate, source, body = (voltage(node) for node in (device.drain, device.gate, device.source, device.body))
        for pair, across in (("vgs", gate - source), ("vgd", gate - drain), ("vgb", gate - body)):
            value = float(np.max(np.abs(across)))
            if value > oxide[0]:
                oxide = (value, device.path, pair)
        value = float(np.max(np.abs(drain - source)))
        if value > vds[0]:
            vds = (value, device.path, "vds")
        sign = 1 if device.kind == "n" else -1
        for pair, across in (("body-source", body - source), ("body-drain", body - drain)):
            value = float(np.max(sign * across))
            if value > junction[0]:
                junction = (value, device.path, pair)
    return oxide, vds, junction


def reader(vectors, length):
    def voltage(node):
        if netlist.ground(node):
            return np.zeros(length)
        try:
            return vectors[f"v({node})" if f"v({node})" in vectors else node]
        except KeyError:
            raise StressError(f"the simulation saved no vector for node {node}")
    return voltage


def prepare(folder):
    """Our own subcircuits in the run folder, with the sequencer's compiled model linked beside them."""
    model = ROOT / "build/sequencer/sequencer.vvp"
    if not model.exists():
        raise StressError(f"{model} is missing; run make rtl")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    texts = []
    for name in SOURCES:
        text = (ROOT / name).read_text()
        texts.append(re.sub(r"\$ROOT/build/sequencer/sequencer\.vvp|\$\{ROOT\}/build/sequencer/sequencer\.vvp", "./sequencer.vvp", text))
    return texts


def transient(folder, header, cells, texts, vdd, vddh, devices):
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.body)
                    if not netlist.ground(node)} | {"vout"})
    deck = [f"* stress at VDDH {vddh} V", f".include {header}", f".include {cells}", *texts,
            (ROOT / "benches/harness.spice").read_text(),
            f".param vdd={vdd} vddh={vddh}",
            f"ven en_src 0 {pwl(EVENTS['en'], vdd)}",
            f"vrangeset range_src 0 {pwl(EVENTS['range'], vdd)}",
            "valignset align_src 0 0",
            f"iload vout 0 {pwl(EVENTS['load'], 1e-3, edge_ns=10)}",
            ".ic v(vout)=0",
            ".save " + " ".join(f"v({node})" for node in nodes),
            f".tran 1n {STOP_US}u"]
    return rawfile.read(ngspice.run_raw(folder, "stress", deck))


def open_divider(folder, header, cells, vdd, vddh):
    """The open divider's operating point with VOUT held high, where leakage alone sets the middle node."""
    deck = [f"* open divider at VOUT {OPEN_VOUT} V", f".include {header}", f".include {cells}",
            f"vout vout 0 {OPEN_VOUT}", f"vhigh vddh 0 {vddh}", f"vcore vdd 0 {vdd}",
            "ven en 0 0", "vrangeset rangeq 0 0",
            "xdivider vout tap rangeq en vddh vdd 0 divider",
            "* the amplifier and comparator gates on the tap", "ctap tap 0 50f",
            ".op"]
    return rawfile.read(ngspice.run_raw(folder, "open", deck))


def peaks(vectors):
    time, vout = vectors["time"], vectors["v(vout)"]
    found = {}
    for name, (start, stop) in WINDOWS.items():
        inside = (time >= start * 1e-6) & (time <= stop * 1e-6)
        if not inside.any():
            raise StressError(f"the run has no samples from {start} to {stop} us")
        found[name] = float(vout[inside].max())
    return found


def signoff_environment():
    """Run folder, header, cells netlist, VDD and VDDH of this run."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"]))


def whole_circuit(folder, cells):
    """Our subcircuits for the deck, all subcircuits, and every MOS under stimpump."""
    texts = prepare(folder)
    subcircuits = netlist.read_subcircuits([Path(cells).read_text(), *texts])
    devices = netlist.flatten(subcircuits, [TOP])
    if not devices:
        raise StressError("no MOS found under stimpump")
    return texts, subcircuits, devices


def main():
    try:
        folder, header, cells, vdd, vddh = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"stress: error: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        texts, subcircuits, devices = whole_circuit(folder, cells)
        vectors = transient(folder, header, cells, texts, vdd, vddh, devices)
        found = worst(devices, reader(vectors, len(vectors["time"])))
        figures = peaks(vectors)
        rest = open_divider(folder, header, cells, vdd, vddh)
        divider = netlist.flatten(subcircuits, [("xdivider", ["vout", "tap", "rangeq", "en", "vddh", "vdd", "0"], "divider")])
        resting = worst(divider, reader(rest, 1))
    except (StressError, netlist.NetlistError, rawfile.RawError, ngspice.SimulationError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    oxide, vds, junction = (max(pair, key=lambda entry: entry[0]) for pair in zip(found, resting))
    for name, (value, path, what) in (("oxide_v", oxide), ("vds_v", vds), ("junction_v", junction)):
        print(f"note: {name} worst at {path} ({what})")
        print(f"{name} = {value:.4f}")
    print(f"open_oxide_v = {resting[0][0]:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
