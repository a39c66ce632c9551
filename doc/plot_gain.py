#!/usr/bin/env python3
"""Channel gain against frequency at 30, 18 and 6 dB for the datasheet.

doc/gain.png is made by `make plots` from the ac bench's run folders of a full sign-off run."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import BadData, column, read_table  # noqa: E402

CORNERS = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SETTINGS = {30: "C0", 18: "C1", 6: "C2"}
BAND_EDGE = 1.92e6


def sweep(table, name):
    """Frequency and one column of a wrdata table, checked for a rising frequency scale."""
    frequencies, values = column(table, "frequency"), column(table, name)
    if frequencies[0] <= 0 or any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise BadData("the frequency column is not positive and rising")
    return frequencies, values


def at_frequency(frequencies, values, target):
    """Value at target, interpolated linearly in log frequency."""
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BadData(f"{target:g} Hz is outside the sweep ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    for f0, f1, v0, v1 in zip(frequencies, frequencies[1:], values, values[1:]):
        if f0 <= target <= f1:
            return v0 + (v1 - v0) * math.log(target / f0) / math.log(f1 / f0)


def corner_runs(folder):
    """(corner, run folder) for each corner, every folder present."""
    for corner in CORNERS:
        run = Path(folder) / corner
        if not run.is_dir():
            raise BadData(f"{run}: no such run folder")
        yield corner, run


def mark_band_edge(axes):
    axes.axvline(BAND_EDGE, color="0.5", linewidth=0.8)
    axes.annotate("1.92 MHz", (BAND_EDGE, 0.02), xycoords=("data", "axes fraction"), xytext=(-4, 0),
                  textcoords="offset points", ha="right", fontsize=8, color="0.3")


def gain_curves(folder):
    """(corner, setting) to (frequencies, gain in dB), from one folder per corner."""
    curves = {}
    for corner, run in corner_runs(folder):
        for setting in SETTINGS:
            path = run / f"gain_{setting}.data"
            table = read_table(path)
            try:
                curves[corner, setting] = sweep(table, "g")
            except BadData as error:
                raise BadData(f"{path}: {error}") from None

        # a deck that wrote its settings to the wrong files shows here
        low = [curves[corner, setting][1][0] for setting in SETTINGS]
        if not low[0] > low[1] > low[2]:
            raise BadData(f"{run}: the gain at {curves[corner, 30][0][0]:g} Hz does not fall from 30 to 18 to 6 dB")
    return curves


def plot(curves, target):
    figure, axes = plt.subplots(figsize=(8, 5))
    for (corner, setting), (frequencies, gains) in curves.items():
        axes.semilogx(frequencies, gains, color=SETTINGS[setting], linestyle=CORNERS[corner], linewidth=1.1)
        axes.plot(BAND_EDGE, at_frequency(frequencies, gains, BAND_EDGE), "o", color=SETTINGS[setting], markersize=3.5)

    mark_band_edge(axes)
    axes.set_xlim(10e3, 10e6)
    axes.set_xlabel("frequency / Hz")
    axes.set_ylabel("differential gain / dB")
    axes.grid(True, which="both", alpha=0.3)

    keys = [Line2D([], [], color=colour, label=f"{setting} dB") for setting, colour in SETTINGS.items()]
    keys += [Line2D([], [], color="0.3", linestyle=style, label=corner) for corner, style in CORNERS.items()]
    axes.legend(handles=keys, loc="lower left", fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_gain.py AC_FOLDER OUTPUT.png  (AC_FOLDER holds tt/, ss_cold/ and ff_hot/)", file=sys.stderr)
        return 2
    try:
        plot(gain_curves(argv[1]), argv[2])
    except (BadData, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
