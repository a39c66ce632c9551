#!/usr/bin/env python3
"""Input-referred noise density of the channel at 30 dB for the datasheet.

doc/noise.png is made by `make plots` from the noise bench's run folders of a full sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import BadData, read_table  # noqa: E402
from plot_gain import CORNERS, corner_runs, mark_band_edge, sweep  # noqa: E402


def noise_curves(folder):
    """Corner to (frequencies, input-referred density in nV/rtHz)."""
    curves = {}
    for corner, run in corner_runs(folder):
        path = run / "inoise.data"
        table = read_table(path)
        try:
            frequencies, density = sweep(table, "inoise_spectrum")
        except BadData as error:
            raise BadData(f"{path}: {error}") from None
        if min(density) <= 0:
            raise BadData(f"{path}: a noise density that is not positive")
        curves[corner] = frequencies, [value * 1e9 for value in density]
    return curves


def plot(curves, target):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner, (frequencies, density) in curves.items():
        axes.loglog(frequencies, density, color="C0", linestyle=CORNERS[corner], linewidth=1.1, label=corner)

    mark_band_edge(axes)
    axes.set_xlim(10e3, 10e6)
    axes.set_xlabel("frequency / Hz")
    axes.set_ylabel("input-referred noise / nV/rtHz")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper center", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_noise.py NOISE_FOLDER OUTPUT.png  (NOISE_FOLDER holds tt/, ss_cold/ and ff_hot/)",
              file=sys.stderr)
        return 2
    try:
        plot(noise_curves(argv[1]), argv[2])
    except (BadData, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
