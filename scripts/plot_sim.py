#!/usr/bin/env python3
"""VOUT and stage-1 to stage-3 main clocks from the regulation deck's wrdata file, as a PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.loadtxt(source)
    time = data[:, 0] * 1e6
    vout, clocks = data[:, 1], [data[:, 2 * index + 3] for index in range(3)]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, vout, linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.grid(alpha=0.3)
    late = time > time[-1] - 0.1
    for index, clock in enumerate(clocks):
        bottom.plot(time[late], clock[late] + 2.2 * index, linewidth=0.8, label=f"stage {index + 1}")
    bottom.set_ylabel("CKA pins, offset")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    inset = top.inset_axes([0.55, 0.1, 0.4, 0.35])
    for index, clock in enumerate(clocks):
        inset.plot(time[late], clock[late] + 2.2 * index, linewidth=0.6)
    inset.set_title("last 100 ns", fontsize=7)
    inset.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
