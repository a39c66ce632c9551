#!/usr/bin/env python3
"""Waveform plot of a channel run: differential output, calibration done and the gain selects."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import column, read_table  # noqa: E402


def main(folder, target):
    table = read_table(Path(folder) / "channel.dat")
    time = [t * 1e6 for t in column(table, "time")]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=(3, 1))
    top.plot(time, [v * 1e3 for v in column(table, "vout")], linewidth=0.8)
    top.set_ylabel("v(outp, outn) / mV")
    top.set_ylim(-120, 120)
    top.grid(True, alpha=0.3)
    for name, offset in (("v(done)", 0), ("v(sel12)", 2.2), ("v(sel3)", 4.4)):
        bottom.plot(time, [v + offset for v in column(table, name)], linewidth=0.8, label=name[2:-1])
    bottom.set_yticks([])
    bottom.legend(loc="upper left", fontsize=7, ncol=3)
    bottom.set_xlabel("time / us")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
