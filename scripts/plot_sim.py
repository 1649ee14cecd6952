#!/usr/bin/env python3
"""VOUT and the three stages' CKA pins from the regulation deck's wrdata file, as a PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.loadtxt(source)
    time = data[:, 0] * 1e6
    vout, clocks = data[:, 1], [data[:, 2 * index + 3] for index in range(3)]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time, vout, linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.set_xlabel("time (us)")
    top.grid(alpha=0.3)
    late = time > time[-1] - 0.06
    for index, clock in enumerate(clocks):
        bottom.plot((time[late] - time[-1]) * 1e3, clock[late] + 2.2 * index, linewidth=0.8, label=f"stage {index + 1}")
    bottom.set_ylabel("CKA pin (V), offset")
    bottom.set_xlabel("time before the end of the run (ns)")
    bottom.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:3])
