#!/usr/bin/env python3
"""Reference-period frequency plot

Usage: plot_release.py TRACE.csv OUT.png [TITLE]
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_release.py TRACE.csv OUT.png [TITLE]")
    with open(sys.argv[1]) as stream:
        rows = [(float(row["time_ns"]), float(row["freq_mhz"])) for row in csv.DictReader(stream)]
    if not rows:
        sys.exit(f"plot_release: {sys.argv[1]} has no rows")
    title = sys.argv[3] if len(sys.argv) > 3 else "Reference-period frequency after power-down release"

    # draw the trace against the lock band
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhspan(800 * 0.995, 800 * 1.005, color="tab:green", alpha=0.25, label="800 MHz within 0.5%")
    axes.axvspan(400, 500, color="tab:gray", alpha=0.15, label="lock window")
    axes.step([time for time, _ in rows], [frequency for _, frequency in rows], where="post", color="tab:blue", label="ph0")
    axes.set_xlabel("time after release (ns)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_release: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
