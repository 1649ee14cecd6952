#!/usr/bin/env python3
"""Figures that ngspice's measures can't take: the 2 ns peak supply current and the load-step settling."""
import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors=1):
    """Time and the vectors of an ngspice wrdata file, which repeats the time before each vector."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}")
        if len(rows[-1]) != 2 * vectors:
            raise MeasureError(f"{path}:{number}: expected {vectors} time and value pairs: {line[:60]!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards, so this is not one transient")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def moving_average_peak(time, current, start, stop, width=2e-9, step=10e-12):
    """Largest mean of current over any window of the given width inside [start, stop]."""
    if start < time[0] or stop > time[-1] or stop - start < width:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    grid = np.arange(start + width, stop + step / 2, step)
    mean = (np.interp(grid, time, charge) - np.interp(grid - width, time, charge)) / width
    return float(mean.max())


def peak(args):
    time, (current,) = read_wrdata(args.file)
    drawn = -current  # the source's current is negative while it delivers
    stagger = moving_average_peak(time, drawn, args.switch - args.window, args.switch)
    aligned = moving_average_peak(time, drawn, args.stop - args.window, args.stop)
    if aligned <= 0:
        raise MeasureError("the aligned run drew no current from VDDH")
    return {"peak_stagger_ma": stagger * 1e3, "peak_align_ma": aligned * 1e3, "peak_ratio": stagger / aligned}


def settling(time, vout, step, vset, band_pct=3.0):
    """Largest error after the step in percent, and the time after it until VOUT stays inside the band."""
    after = time >= step
    if not after.any():
        raise MeasureError(f"the run ends before the step at {step:g} s")
    error = np.abs(vout[after] - vset) / vset * 100
    outside = np.nonzero(error > band_pct)[0]
    settle = 0.0 if outside.size == 0 else time[after][outside[-1]] - step
    return float(error.max()), settle * 1e6, bool(outside.size and outside[-1] == error.size - 1)


def step(args):
    time, (vout, setting) = read_wrdata(args.file, vectors=2)
    excursion, settle, unsettled = settling(time, vout, args.step, float(setting[0]))
    if unsettled:
        print(f"note: VOUT is still outside 3% when the run ends, so settle_us is only a lower bound")
    return {"excursion_pct": excursion, "settle_us": settle}


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("peak")
    one.add_argument("file")
    one.add_argument("--switch", type=float, required=True, help="end of the staggered part, s")
    one.add_argument("--stop", type=float, required=True, help="end of the aligned part, s")
    one.add_argument("--window", type=float, required=True, help="length of each judged part, s")
    one.set_defaults(run=peak)
    two = commands.add_parser("step")
    two.add_argument("file")
    two.add_argument("--step", type=float, required=True, help="time of the load step, s")
    two.set_defaults(run=step)
    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
