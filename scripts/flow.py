#!/usr/bin/env python3
"""Sequencer through the stock ORFS flow, then timed at each Liberty corner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sequencer"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sequencer" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "sequencer" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sequencer" / "base"
THREADS = "2"

# Liberty and period of each corner: the VCO's top rate under boost at
# slow_cold (517.5 MHz, bench vco_top of benches/crossings.toml), and its
# shortest slot after a boost edge at fast_hot
CORNERS = [
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", 1.932),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib", 1.31),
]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    env = dict(os.environ)
    # the flow's tools write nothing outside build/
    env["HOME"] = str(WORK / "home")
    env["TMPDIR"] = str(WORK / "tmp")
    return env


def run(command, env, log):
    with open(log, "w") as out:
        result = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def last_number(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        fail(f"no '{pattern}' in {source}")
    return found[-1]


def orfs(env):
    # The flow repairs against the slow corner's period, the one that binds:
    # against the fast corner's, no slow path can be met and the repair only
    # adds buffers and upsizes.
    env = dict(env, PERIOD=str(CORNERS[0][2]))
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    run(make + ["finish"], env, WORK / "make_finish.log")
    run(make + ["drc"], env, WORK / "make_drc.log")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (RESULTS / name).is_file():
            fail(f"the flow left no {name}")


def violations():
    # Counted: detailed routing's DRC after its last iteration (DRT-0199 in the
    # route log, each entry of 5_route_drc.rpt), the net and pin antenna
    # violations of check_antennas after routing, and every item of the KLayout
    # DRC that 'make drc' runs on 6_final.gds.
    route_log = LOGS / "5_2_route.log"
    route = read(route_log)
    routing = int(last_number(route, r"DRT-0199\]\s+Number of violations = (\d+)", route_log))
    listed = len(re.findall(r"^\s*violation type:", read(REPORTS / "5_route_drc.rpt"), re.M))
    if listed != routing:
        fail(f"5_route_drc.rpt lists {listed} violations, the route log {routing}")

    # the antenna check that follows the last routing pass
    antenna_log = route[route.rfind("DRT-0199"):]
    nets = int(last_number(antenna_log, r"ANT-0002\] Found (\d+) net violations", route_log))
    pins = int(last_number(antenna_log, r"ANT-0001\] Found (\d+) pin violations", route_log))

    database = read(REPORTS / "6_drc.lyrdb")
    if "<items>" not in database and "<items/>" not in database:
        fail("6_drc.lyrdb has no item list")
    drc = len(re.findall(r"<item>", database))

    print(f"note: routing {routing}, antenna nets {nets}, antenna pins {pins}, KLayout DRC {drc}")
    return routing + nets + pins + drc


def corner_timing(env, name, liberty, period):
    corner_env = dict(env)
    corner_env.update({
        "RESULTS_DIR": str(RESULTS),
        "LIBERTY": str(Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
        "PERIOD": str(period),
        "SEQUENCER_SDC": str(DESIGN / "constraint.sdc"),
    })
    log = WORK / f"timing_{name}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
         str(DESIGN / "corner_timing.tcl")], corner_env, log)
    text = read(log)
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            fail(f"{log}: {line}")
    figures = {}
    for key in ("period_ns", "setup_slack_ns", "hold_slack_ns"):
        value = float(last_number(text, rf"(?m)^{key} = ({NUMBER})\s*$", log))
        # OpenSTA gives about 1e30 where no path is timed
        if abs(value) > 1e3:
            fail(f"{key} at {name} is {value}: no path was timed")
        figures[key] = value
    if abs(figures["period_ns"] - period) > 1e-4:
        fail(f"{log} timed a period of {figures['period_ns']} ns, not {period}")
    print(f"note: {name} ({liberty}), period {period} ns: "
          f"setup slack {figures['setup_slack_ns']:.3f} ns, hold slack {figures['hold_slack_ns']:.3f} ns")
    return figures


def main():
    env = environment()
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "home").mkdir(parents=True)
    (WORK / "tmp").mkdir()

    orfs(env)
    count = violations()
    timing = [corner_timing(env, *corner) for corner in CORNERS]

    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing):.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    main()
