#!/usr/bin/env python3
"""Figures that ngspice's measures can't take: the 2 ns peak supply current, load-step settling and the mean over whole packet periods."""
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


def settling(time, vout, step, vset, stop=None, band_pct=3.0):
    """Largest error from the step to stop in percent, and the time after the step until VOUT stays inside the band."""
    stop = time[-1] if stop is None else stop
    after = (time >= step) & (time <= stop)
    if not after.any() or stop <= step:
        raise MeasureError(f"no samples between the event at {step:g} s and {stop:g} s")
    error = np.abs(vout[after] - vset) / vset * 100
    outside = np.nonzero(error > band_pct)[0]
    settle = 0.0 if outside.size == 0 else time[after][outside[-1]] - step
    return float(error.max()), settle * 1e6, bool(outside.size and outside[-1] == error.size - 1)


def startup_time(time, vout, start, vset, stop=None, band_pct=2.0, hold=300e-9):
    """Time after start from which VOUT stays inside the band, given only where it has held the band for hold before stop."""
    stop = time[-1] if stop is None else stop
    _, settle, unsettled = settling(time, vout, start, vset, stop, band_pct)
    held = stop - start - settle * 1e-6
    if unsettled or held < hold:
        raise MeasureError(f"VOUT has been inside {band_pct:g}% for {max(held, 0) * 1e9:.0f} ns when the record ends at "
                           f"{stop * 1e6:.3f} us, under the {hold * 1e9:.0f} ns that a start-up figure needs")
    return settle


def load_events(time, load, edge_pct=2.0):
    """Each change of the load between its two levels: the time it leaves the old level, and whether it rises."""
    low, high = float(load.min()), float(load.max())
    swing = high - low
    if swing <= 1e-12:
        raise MeasureError("the load current never changes, so there is no step or release")
    upper = load > low + swing / 2
    events = []
    for index in np.nonzero(upper[1:] != upper[:-1])[0] + 1:
        rises = bool(upper[index])
        start = index - 1
        # back to the last sample still within edge_pct of the swing from the old level
        while start > 0 and abs(load[start] - (low if rises else high)) > swing * edge_pct / 100:
            start -= 1
        events.append((float(time[start]), rises))
    return events


def step(args):
    time, (vout, setting, load) = read_wrdata(args.file, vectors=3)
    vset = float(setting[0])
    events = []
    for start, rises in load_events(time, load):
        prefix, event = ("", "step") if rises else ("release_", "release")
        if any(name == event for _, name, _ in events):
            raise MeasureError(f"the load has more than one {event}, and each figure names only one")
        events.append((prefix, event, start))
    if not any(event == "step" for _, event, _ in events):
        raise MeasureError("the load never steps up")
    figures = {}
    if args.enable is not None:
        first = min(start for _, _, start in events)
        if args.enable >= first:
            raise MeasureError("the enable edge must come before the load changes")
        try:
            figures["startup_us"] = startup_time(time, vout, args.enable, vset, first)
        except MeasureError as error:
            print(f"note: {error}, so startup_us is not given")
    # each window runs to the next event or to the end of the record
    for prefix, event, start in events:
        later = [other for _, _, other in events if other > start]
        excursion, settle, unsettled = settling(time, vout, start, vset, min(later) if later else None)
        figures[f"{prefix}excursion_pct"] = excursion
        # a time that only bounds the settling from below could pass a limit it does not meet
        if unsettled:
            print(f"note: VOUT is still outside 3% when the {event} window ends, so {prefix}settle_us is not given")
        else:
            figures[f"{prefix}settle_us"] = settle
    print("note: " + ", ".join(f"{event} at {start * 1e6:.4f} us" for _, event, start in events) + ", from the load current")
    return figures


def startup(args):
    time, (vout, setting) = read_wrdata(args.file, vectors=2)
    return {"startup_us": startup_time(time, vout, args.start, float(setting[0]), band_pct=args.band, hold=args.hold)}


def packet_starts(time, vout, slope=10e6):
    """Times at which VOUT starts to rise faster than slope (V/s), one for each charge packet."""
    rising = np.diff(vout) / np.diff(time) > slope
    starts = np.nonzero(rising & ~np.concatenate(([False], rising[:-1])))[0]
    return time[starts]


def packet_mean(time, vout, start):
    """Mean of VOUT over the whole packet periods after start, trough to trough, and how many there were."""
    edges = packet_starts(time, vout)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"fewer than two charge packets after {start:g} s, so no whole packet period to average")
    inside = (time >= edges[0]) & (time <= edges[-1])
    mean = np.trapezoid(vout[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return float(mean), edges.size - 1


def mean(args):
    time, (vout, setting, start) = read_wrdata(args.file, vectors=3)
    mean, periods = packet_mean(time, vout, float(start[0]))
    print(f"note: mean over {periods} whole packet periods")
    vset = float(setting[0])
    return {"vout_mean_v": mean, "vout_err_pct": (mean - vset) / vset * 100}


def offset_start(args):
    """Regulation from an output started off its setting: the mean over whole packet periods after the first packet."""
    time, (vout, setting) = read_wrdata(args.file, vectors=2)
    vset = float(setting[0])
    edges = packet_starts(time, vout)
    edges = edges[edges >= args.after]
    if edges.size:
        # a burst at the top rate counts as one packet
        edges = edges[np.concatenate(([True], np.diff(edges) >= args.gap))]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} charge packets in the run, so no whole packet period after the first")
    periods = edges.size - 2
    inside = (time >= edges[1]) & (time <= edges[-1])
    mean = float(np.trapezoid(vout[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    print(f"note: first packet at {edges[0] * 1e6:.3f} us, mean over {periods} whole packet periods from {edges[1] * 1e6:.3f} us")
    error = (vout - vset) / vset * 100
    after = time >= edges[1]
    return {"vout_err_pct": (mean - vset) / vset * 100, "excursion_pct": float(np.abs(error[after]).max()),
            "peak_pct": float(error.max()), "trough_pct": float(error.min()), "packet_period_us": (edges[-1] - edges[1]) / periods * 1e6}


def change(args):
    """A change of setting: time from the wake until VOUT first enters the band and until it stays there, and its extremes after entry."""
    time, (vout, setting, wake) = read_wrdata(args.file, vectors=3)
    vset, start = float(setting[0]), float(wake[0])
    error = (vout - vset) / vset * 100
    entered = np.nonzero((time >= start) & (np.abs(error) <= args.band))[0]
    if entered.size == 0:
        raise MeasureError(f"VOUT never enters {args.band:g}% of {vset:g} V after the wake at {start * 1e6:g} us")
    first = entered[0]
    figures = {"enter_us": (time[first] - start) * 1e6, "peak_pct": float(error[first:].max()), "trough_pct": float(error[first:].min())}
    _, settle, unsettled = settling(time, vout, start, vset, band_pct=args.band)
    if unsettled:
        print(f"note: VOUT is outside {args.band:g}% when the run ends, so settle_us is not given")
    else:
        figures["settle_us"] = settle
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("peak")
    one.add_argument("file")
    one.add_argument("--switch", type=float, required=True, help="end of the staggered part, s")
    one.add_argument("--stop", type=float, required=True, help="end of the aligned part, s")
    one.add_argument("--window", type=float, required=True, help="length of each judged part, s")
    one.set_defaults(run=peak)
    two = commands.add_parser("step", help="VOUT, its setting and the load current; the load's edges are the step and the release")
    two.add_argument("file")
    two.add_argument("--enable", type=float, help="time of the enable edge, for the start-up before the first load change, s")
    two.set_defaults(run=step)
    four = commands.add_parser("startup")
    four.add_argument("file")
    four.add_argument("--start", type=float, required=True, help="time of the enable edge, s")
    four.add_argument("--band", type=float, default=2.0, help="band around the setting, %%")
    four.add_argument("--hold", type=float, default=300e-9, help="time inside the band before the record ends, s")
    four.set_defaults(run=startup)
    three = commands.add_parser("mean", help="VOUT, its setting and the window's start, as the regulation deck writes them")
    three.add_argument("file")
    three.set_defaults(run=mean)
    five = commands.add_parser("offset", help="VOUT and its setting from a run that starts off the setting")
    five.add_argument("file")
    five.add_argument("--after", type=float, default=0.0, help="packets count from this time, s")
    five.add_argument("--gap", type=float, default=0.0, help="a rise within this time of the last one joins its packet, s")
    five.set_defaults(run=offset_start)
    six = commands.add_parser("change", help="VOUT, the new setting and the wake time, from a change of range")
    six.add_argument("file")
    six.add_argument("--band", type=float, default=3.0, help="band around the new setting, %%")
    six.set_defaults(run=change)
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
