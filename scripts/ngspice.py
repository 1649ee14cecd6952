"""One ngspice batch run in a folder, failing loudly."""
import re
import subprocess

FAILED = re.compile(r"(?im)^\s*error\b|simulation interrupted|singular matrix|timestep too small|no such vector")


class SimulationError(Exception):
    pass


def run(folder, name, text):
    """Write NAME.sp into folder, run it there, keep NAME.log, and return the path of NAME.raw that it may write."""
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or FAILED.search(output):
        raise SimulationError(f"ngspice failed on {deck}; see {folder / (name + '.log')}")
    return folder / f"{name}.raw"


def run_raw(folder, name, lines):
    """Run the deck's analysis once and write every saved vector to NAME.raw, whose path it returns."""
    # batch mode runs the analysis again after a .control block unless the block quits
    control = [".control", "set filetype=binary", "run", f"write {name}.raw", "quit", ".endc"]
    path = run(folder, name, "\n".join([*lines, *control]))
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}; see {folder / (name + '.log')}")
    return path
