#!/usr/bin/env python3
"""Datasheet curves from the run folders of a signoff run of stimpump."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def read(path, columns):
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path} is missing; run signoff run signoff/stimpump.toml first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * columns:
        sys.exit(f"plot_datasheet: {path} has {data.shape[1]} columns, {2 * columns} expected")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def startup(runs, target):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        time, (vout, _) = read(runs / "startup" / corner / "startup_vout.txt", 2)
        axis.plot(time * 1e6, vout, linewidth=0.9, label=corner)
    axis.axhspan(9 * 0.98, 9 * 1.02, color="0.85", label="9.0 V within 2%")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("start-up into 1 mA, 9.0 V range", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def peak(runs, target, switch, stop, window):
    time, (current,) = read(runs / "peak" / "tt" / "peak_current.txt", 1)
    drawn = -current * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for label, end in (("staggered", switch), ("aligned", stop)):
        inside = (time >= end - window) & (time <= end)
        axis.plot((time[inside] - end + window) * 1e9, drawn[inside], linewidth=0.7, label=label)
    axis.set_xlabel("time in the window (ns)")
    axis.set_ylabel("VDDH current (mA)")
    axis.set_title("VDDH current at tt, 9.0 V, 1 mA", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def records(source, target):
    """VOUT error, ripple and the VCO's share of time against load, from the model's records."""
    if not source.is_file():
        sys.exit(f"plot_datasheet: {source} is missing; make model-records writes it")
    # the first line names the generator
    table = np.genfromtxt(source, delimiter=",", names=True, skip_header=1)
    figure, axes = plt.subplots(1, 3, figsize=(9, 3))
    for setting in (9, 5):
        rows = table[table["range_v"] == setting]
        for axis, column in zip(axes, ("vout_error_pct", "ripple_mv", "duty_pct")):
            axis.plot(rows["load_ma"], rows[column], marker="o", markersize=3, label=f"{setting:.1f} V")
    for axis, label in zip(axes, ("VOUT error (%)", "ripple (mV)", "VCO running (%)")):
        axis.set_xlabel("load (mA)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("real-number model at tt, VDDH 3.3 V", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run")
    parser.add_argument("folder", type=Path, help="where the PNGs go")
    parser.add_argument("--records", type=Path, default=Path("doc/model_records.csv"), help="the model's records against load")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    startup(args.runs, args.folder / "startup.png")
    # the windows of benches/peak.sp, 100 ns of each shown
    peak(args.runs, args.folder / "peak_current.png", switch=0.7e-6, stop=1.45e-6, window=0.1e-6)
    records(args.records, args.folder / "model_load.png")


if __name__ == "__main__":
    main()
