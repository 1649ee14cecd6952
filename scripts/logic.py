#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, on the RTL and the synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "sequencer" / "sequencer_synth.v"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET = ROOT / "benches" / "sequencer_reset_tb.sv"
OUTPUT_BITS = 19
SECONDS = 300
SHOWN = 20


class Failure(Exception):
    pass


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def netlists():
    """Sources and defines of each design under test."""
    if not NETLIST.is_file():
        raise Failure(f"{NETLIST.relative_to(ROOT)} is missing, make rtl builds it")
    if RTL.stat().st_mtime > NETLIST.stat().st_mtime:
        raise Failure(f"{NETLIST.relative_to(ROOT)} is older than rtl/sequencer.sv, make rtl renews it")
    # the RTL instantiates kit flops, so both take the cell models
    models, defines = cell_models(), ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]
    return {
        "rtl": (models + [RTL], defines),
        "gates": (models + [NETLIST], defines),
    }


def simulate(folder, name, top, bench, sources, defines):
    """Compile and run one bench; return its log."""
    for path in [bench] + sources:
        if not path.is_file():
            raise Failure(f"{path} is missing")

    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_line = ["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), str(bench)]
    compile_line += [str(path) for path in sources]
    try:
        compiled = subprocess.run(compile_line, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise Failure(f"{name}: iverilog took over {SECONDS} s")
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise Failure(f"{name}: iverilog exited with {compiled.returncode}")

    try:
        run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                             timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise Failure(f"{name}: vvp took over {SECONDS} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise Failure(f"{name}: vvp exited with {run.returncode}, see {log}")
    return run.stdout


def count(log, name, pattern):
    """The one count that a log prints under the pattern."""
    found = re.findall(pattern, log, re.MULTILINE)
    if len(found) != 1:
        raise Failure(f"{name}: {len(found)} lines match {pattern!r}, one expected")
    return int(found[0])


def report(log, name, prefix):
    lines = [line for line in log.splitlines() if line.startswith(prefix)]
    for line in lines[:SHOWN]:
        print(f"{name}: {line}")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failure(f"{tool} is not installed")

    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    folder = Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logs in {folder}")

    errors = 0
    unknown = 0
    for design, (sources, defines) in netlists().items():
        # self-checking bench
        name = f"sequencer_tb_{design}"
        log = simulate(folder, name, "sequencer_tb", BENCH, sources, defines)
        report(log, name, "error at")
        found = count(log, name, r"^errors = (\d+)$")
        print(f"{name}: {found} errors")
        errors += found

        # reset test
        name = f"sequencer_reset_tb_{design}"
        log = simulate(folder, name, "sequencer_reset_tb", RESET, sources, defines)
        report(log, name, "unknown at")
        start = count(log, name, rf"^unknown before reset: (\d+) of {OUTPUT_BITS} bits$")
        if start != OUTPUT_BITS:
            raise Failure(f"{name}: only {start} of {OUTPUT_BITS} outputs start unknown, so the reset is not shown")
        found = count(log, name, r"^x_after_reset = (\d+)$")
        print(f"{name}: {found} unknown output bits after the park")
        unknown += found

    print(f"errors = {errors}")
    print(f"x_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
