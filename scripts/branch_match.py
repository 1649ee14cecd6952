#!/usr/bin/env python3
"""Match of branch A against branch B in the pump stage's netlist: MIM capacitance by class and wiring of each main node."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import netlist  # noqa: E402

CELL = "pump_stage"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# MIM classes by top and bottom plate, as the schematic names the nets
CLASSES = {
    "main": (("pa", "plate_a"), ("pb", "plate_b")),
    "segment": (("pa", "plate_a2"), ("pb", "plate_b2")),
    "gate": (("na", "plate_ga"), ("nb", "plate_gb")),
}
MAIN_NODES = ("pa", "pb")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")

# the kit's ngspice MIM model, whose formula this script follows
# The combined library that the benches simulate has an area term only. We take the
# ngspice model's perimeter term as well, so that units of another shape show up.
MODEL_LINES = ("wc = 'w+m3_dw*1e6+tol_m3*1e6'", "lc = 'l+m3_dw*1e6+tol_m3*1e6'",
               "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'")


class MatchError(Exception):
    pass


@dataclass
class MimModel:
    area: float  # F/um2
    perimeter: float  # F/um
    delta: float  # um added to w and to l

    def capacitance(self, width, length):
        width, length = width + self.delta, length + self.delta
        return self.area * width * length + self.perimeter * 2 * (width + length)


def number(text, unit_allowed=True):
    match = NUMBER.match(text.lower())
    if not match:
        raise MatchError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    if not suffix:
        return value
    if not unit_allowed:
        raise MatchError(f"{text!r} carries a unit, but the kit's MIM model reads w and l as bare micrometres")
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    raise MatchError(f"unknown unit in {text!r}")


# kit model

def kit_parameters(paths, names):
    """Values of .param names in the kit's files, the last one read winning as in ngspice."""
    found = {}
    for path in paths:
        for line in netlist.logical_lines(Path(path).read_text()):
            if not line.startswith(".param"):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*([-+.\w]+)", line[len(".param"):]):
                if name in names:
                    found[name] = number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MatchError(f"the kit's files give no {', '.join(missing)}: {', '.join(str(path) for path in paths)}")
    return found


def kit_model(header):
    """The ngspice MIM model at the res and cap corner that the run's header includes."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/ngspice"
    if not (kit / "all.spice").is_file():
        raise MatchError(f"no sky130A ngspice models under PDK_ROOT ({kit})")
    corner = re.search(r"rescap/(res_\w+?__cap_\w+?)(?:__lin)?\.spice", Path(header).read_text())
    if not corner:
        raise MatchError(f"the header {header} includes no res and cap corner")

    # the model's formula, checked before it is applied
    source = kit / "../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
    text = " ".join(source.read_text().split())
    absent = [line for line in MODEL_LINES if line not in text]
    if absent:
        raise MatchError(f"the kit's MIM model {source.resolve()} no longer has {absent[0]!r}")

    values = kit_parameters([kit / "sky130_fd_pr__model__r+c.model.spice", kit / f"r+c/{corner.group(1)}.spice",
                             kit / f"r+c/{corner.group(1)}__lin.spice"], ["camimc", "cpmimc", "m3_dw", "tol_m3"])
    return MimModel(values["camimc"], values["cpmimc"], (values["m3_dw"] + values["tol_m3"]) * 1e6), corner.group(1)


# netlist

def cell_lines(text, cell=CELL):
    """Logical lines of the cell's subcircuit, without any subcircuit defined inside it."""
    lines, depth, seen = [], 0, 0
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if depth == 0 and len(words) > 1 and words[1] == cell:
                seen += 1
                depth = 1
                continue
            if depth:
                depth += 1
        elif words[0] == ".ends" and depth:
            depth -= 1
        elif depth == 1:
            lines.append(line)
    if seen != 1:
        raise MatchError(f"the netlist defines .subckt {cell} {seen} times, not once")
    if depth:
        raise MatchError(f".subckt {cell} is never closed")
    return lines


def read_cell(text, model):
    """MIM capacitance by (top, bottom) pair and parasitic capacitance on each net, in farads."""
    mims, wiring = {}, {}
    for line in cell_lines(text):
        words = line.split()
        name = words[0]
        if name.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional or positional[-1] != MIM:
                continue
            nodes = positional[:-1]
            if len(nodes) != 2:
                raise MatchError(f"{name} has {len(nodes)} nodes, a MIM has two")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise MatchError(f"{name} gives no w or no l")
            if number(params.get("mf", "1")) != 1:
                raise MatchError(f"{name} has mf={params['mf']}, which the kit's model does not multiply by")
            count = number(params.get("m", "1"))
            value = count * model.capacitance(number(params["w"], False), number(params["l"], False))
            pair = (nodes[0], nodes[1])
            mims[pair] = mims.get(pair, 0.0) + value
        elif name.startswith("c"):
            if len(words) < 4 or not all("=" in word for word in words[4:]):
                raise MatchError(f"capacitor line not understood: {line!r}")
            farads = number(words[3][2:] if words[3].startswith("c=") else words[3])
            for node in set(words[1:3]):
                wiring[node] = wiring.get(node, 0.0) + farads
    return mims, wiring


def branch_figures(mims, wiring):
    """Branch A and B values by quantity, or an error naming what is missing."""
    figures, missing = {}, []
    for quantity, pairs in CLASSES.items():
        values = []
        for top, bottom in pairs:
            if (top, bottom) in mims:
                values.append(mims[(top, bottom)])
            elif (bottom, top) in mims:
                missing.append(f"{quantity} MIM {top}/{bottom} has its top plate second")
            else:
                missing.append(f"{quantity} MIM {top}/{bottom}")
        if len(values) == 2:
            figures[quantity] = tuple(values)
    values = []
    for node in MAIN_NODES:
        if wiring.get(node, 0.0) > 0:
            values.append(wiring[node])
        else:
            missing.append(f"wiring capacitance on {node}")
    if len(values) == 2:
        figures["wiring"] = tuple(values)
    if missing:
        found = ", ".join(f"{top}/{bottom}" for top, bottom in sorted(mims)) or "none"
        raise MatchError(f"missing from {CELL}: {'; '.join(missing)} (MIM plates found: {found})")
    return figures


def mismatch_pct(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args()
    try:
        if not args.netlist or not args.header:
            raise MatchError("no netlist or no header: run under signoff, or give both")
        model, corner = kit_model(args.header)
        figures = branch_figures(*read_cell(Path(args.netlist).read_text(), model))
        print(f"note: MIM model at {corner}, {model.area * 1e15:g} fF/um2, {model.perimeter * 1e15:g} fF/um, "
              f"{model.delta:+g} um on w and l")
        worst = 0.0
        for quantity, (branch_a, branch_b) in figures.items():
            share = mismatch_pct(branch_a, branch_b)
            if not math.isfinite(share):
                raise MatchError(f"the {quantity} mismatch could not be taken")
            print(f"note: {quantity} A {branch_a * 1e12:.5g} pF, B {branch_b * 1e12:.5g} pF, {share:.3g}%")
            worst = max(worst, share)
    except (MatchError, netlist.NetlistError, OSError) as error:
        print(f"branch_match: error: {error}", file=sys.stderr)
        return 1
    print(f"mismatch_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
