#!/usr/bin/env python3
"""Large-signal figures of the channel, from the tone runs that the decks write with wrdata."""

import bisect
import cmath
import math
import os
import sys
from pathlib import Path

from measure import BadData, column, read_table, report, sample

GAINS = (30, 18, 6)
HARMONICS = 9

THD_TONE = 200e3
INBAND_TONES = (1e6, 1.25e6)
OOB_TONES = (10e6, 20.2e6)
SMALL_TONE = 1e6
BLOCKER = 15e6

# IM3 products as multiples of the two tones
INBAND_PRODUCTS = ((2, -1), (-1, 2))
OOB_PRODUCTS = ((2, -1),)

NOTE = "levels: V peak differential of vd, the EMF of the 200 Ohm a side source; dBV is 20 log10 of that peak"


def dbv(volts):
    return 20 * math.log10(volts)


def common_period(frequencies):
    """Shortest time that holds a whole number of periods of every frequency (whole hertz)."""
    hertz = [round(frequency) for frequency in frequencies]
    if any(value <= 0 or abs(value - frequency) > 1e-6 * frequency for value, frequency in zip(hertz, frequencies)):
        raise BadData(f"tones {frequencies} are not whole, positive numbers of hertz")
    return 1 / math.gcd(*hertz)


def last_periods(times, period):
    """The longest window of whole periods that ends with the run."""
    count = math.floor((times[-1] - times[0]) / period * (1 + 1e-9))
    if count < 1:
        raise BadData(f"the run's {times[-1] - times[0]:g} s hold no whole period of {period:g} s")
    return times[-1] - count * period, times[-1]


def phasor(times, values, frequency, start, stop):
    """Complex peak amplitude at frequency over [start, stop], integrated exactly on the straight lines between
    samples, so that the uneven time step of a transient run needs no resampling."""
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    points = [(start, sample(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, sample(times, values, stop)))
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        step = t1 - t0
        if step <= 0:
            continue
        if omega == 0:
            total += (v0 + v1) / 2 * step
            continue
        e0, e1 = cmath.exp(-1j * omega * t0), cmath.exp(-1j * omega * t1)
        slope = (v1 - v0) / step
        total += v0 * 1j * (e1 - e0) / omega + slope * (1j * step * e1 / omega + (e1 - e0) / omega ** 2)
    return total * (1 if omega == 0 else 2) / (stop - start)


def amplitude(times, values, frequency, start, stop):
    return abs(phasor(times, values, frequency, start, stop))


def mean_square(times, values, start, stop):
    points = [(start, sample(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, sample(times, values, stop)))
    # exact for straight lines between samples
    area = sum((t1 - t0) * (v0 * v0 + v0 * v1 + v1 * v1) / 3 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


class Run:
    """One transient run: the differential output and the input vd over every whole common period that ends with
    the run. The decks start writing just before their settling ends, so the window holds no start-up."""

    def __init__(self, path, tones):
        table = read_table(path)
        self.path = path
        self.times = column(table, "time")
        self.output = column(table, "vout")
        self.input = column(table, "v(vd)")
        self.start, self.stop = last_periods(self.times, common_period(tones))
        self.inputs = [self.tone(self.input, frequency) for frequency in tones]
        # the tones must make up the whole input, or the deck and this script disagree on them
        power = mean_square(self.times, self.input, self.start, self.stop)
        held = sum(value * value / 2 for value in self.inputs)
        if power <= 0:
            raise BadData(f"{path}: the input vd is zero")
        if abs(held - power) > 0.01 * power:
            listed = ", ".join(f"{frequency:g}" for frequency in tones)
            raise BadData(f"{path}: the tones at {listed} Hz hold {held / power:.3g} of the input's power")

    def tone(self, values, frequency):
        return amplitude(self.times, values, frequency, self.start, self.stop)

    def out(self, frequency):
        return self.tone(self.output, frequency)


def runs(folder, stem, tones):
    """Every run of one sweep, from the files stem_LEVEL.dat."""
    paths = sorted(path for path in folder.glob(f"{stem}_*.dat") if not path.stem.endswith("_ac"))
    if not paths:
        raise BadData(f"{folder}: no {stem}_*.dat")
    return [Run(path, tones) for path in paths]


def response_at(path, frequency):
    """Small-signal gain at frequency, from an ac run's wrdata file."""
    table = read_table(path)
    for point, value in zip(column(table, "frequency"), column(table, "response")):
        if abs(point - frequency) <= 1e-6 * frequency:
            if value <= 0:
                raise BadData(f"{path}: the gain at {frequency:g} Hz is {value:g}")
            return value
    raise BadData(f"{path}: no point at {frequency:g} Hz")


def thd(harmonics):
    """Total harmonic distortion in percent, from the amplitudes of the fundamental and its harmonics."""
    if harmonics[0] <= 0:
        raise BadData("the fundamental is zero")
    return 100 * math.sqrt(sum(value * value for value in harmonics[1:])) / harmonics[0]


def one_db_point(levels, changes):
    """Level at which the change in dB first falls through -1 dB as the level rises, interpolated in dB of the
    level, whatever order the points come in."""
    points = sorted(zip(levels, changes))
    for (level0, change0), (level1, change1) in zip(points, points[1:]):
        if change0 > -1 >= change1:
            share = (-1 - change0) / (change1 - change0)
            return 10 ** ((dbv(level0) + share * (dbv(level1) - dbv(level0))) / 20)
    raise BadData(f"the change never falls through -1 dB; at the highest level, {points[-1][0]:g} V, it is "
                  f"{points[-1][1]:.3g} dB")


def compression_point(inputs, outputs):
    """Input and output amplitudes of the 1 dB compression point of a swept tone. The smallest input gives the
    small-signal gain and must lie at least 6 dB below the point."""
    if len(inputs) < 3:
        raise BadData(f"{len(inputs)} levels where a sweep needs at least 3")
    smallest = min(range(len(inputs)), key=inputs.__getitem__)
    small_gain = outputs[smallest] / inputs[smallest]
    changes = [20 * math.log10(output / value / small_gain) for value, output in zip(inputs, outputs)]
    point = one_db_point(inputs, changes)
    if dbv(point) - dbv(inputs[smallest]) < 6:
        raise BadData(f"the smallest input, {inputs[smallest]:g} V, is within 6 dB of the 1 dB point")
    return point, point * small_gain * 10 ** (-1 / 20)


def intercept(tone_inputs, im3_inputs):
    """IIP3 from each tone's input amplitude and an IM3 product referred to the input."""
    if im3_inputs <= 0:
        raise BadData("the IM3 product is zero")
    return math.sqrt(tone_inputs ** 3 / im3_inputs)


def intercept_figures(sweep, gain_at, tones, products):
    """IIP3 of the worst product at the lowest level, and the growth of that product in dB per dB of input over
    the levels. Each product is referred to the input by the small-signal gain at its own frequency."""
    if len(sweep) < 2:
        raise BadData(f"{len(sweep)} levels where an intercept needs at least 2")
    levels = []
    for run in sweep:
        first, second = run.inputs
        if abs(first - second) > 0.01 * max(first, second):
            raise BadData(f"{run.path}: the tones differ, {first:g} and {second:g} V")
        level = (first + second) / 2
        products_in = [run.out(abs(m * tones[0] + n * tones[1])) / gain_at(abs(m * tones[0] + n * tones[1]))
                       for m, n in products]
        levels.append((level, products_in))
    levels.sort()
    lowest, highest = levels[0], levels[-1]
    if dbv(highest[0]) - dbv(lowest[0]) < 1:
        raise BadData("the levels span less than 1 dB")
    intercepts = [intercept(lowest[0], value) for value in lowest[1]]
    worst = min(range(len(products)), key=intercepts.__getitem__)
    slope = (dbv(highest[1][worst]) - dbv(lowest[1][worst])) / (dbv(highest[0]) - dbv(lowest[0]))
    return intercepts[worst], slope


def check_slope(slope, where):
    # an intercept extrapolated from products that do not grow 3 dB per dB means nothing
    if not 2.5 <= slope <= 3.5:
        raise BadData(f"{where}: IM3 grows {slope:.3g} dB per dB, not 3")


def add_level(figures, name, volts):
    figures[f"{name}_vpk"] = volts
    figures[f"{name}_dbv"] = dbv(volts)


def thd_figures(folder):
    figures = {}
    for gain in GAINS:
        run = Run(folder / f"thd_{gain}.dat", (THD_TONE,))
        harmonics = [run.out(order * THD_TONE) for order in range(1, HARMONICS + 1)]
        figures[f"thd_{gain}db_pct"] = thd(harmonics)
        figures[f"hd3_{gain}db_pct"] = 100 * harmonics[2] / harmonics[0]
        figures[f"out_{gain}db_vpk"] = harmonics[0]
        add_level(figures, f"in_{gain}db", run.inputs[0])
    return figures


def compression_figures(folder):
    figures = {}
    counts = set()
    for gain in GAINS:
        sweep = runs(folder, f"compression_{gain}", (THD_TONE,))
        counts.add(len(sweep))
        inputs = [run.inputs[0] for run in sweep]
        point, output = compression_point(inputs, [run.out(THD_TONE) for run in sweep])
        figures[f"op1db_{gain}db_vpk"] = output
        add_level(figures, f"ip1db_{gain}db", point)
    if len(counts) != 1:
        raise BadData(f"the gains' sweeps hold {sorted(counts)} levels, where they must hold the same")
    return figures


def inband_figures(folder):
    figures = {}
    for gain in GAINS:
        sweep = runs(folder, f"iip3_{gain}", INBAND_TONES)
        value, slope = intercept_figures(sweep, lambda f: response_at(folder / f"iip3_{gain}_ac.dat", f),
                                         INBAND_TONES, INBAND_PRODUCTS)
        check_slope(slope, f"{gain} dB")
        add_level(figures, f"iip3_{gain}db", value)
        figures[f"im3_slope_{gain}db"] = slope
        figures[f"iip3_{gain}db_tone_vpk"] = min(run.inputs[0] for run in sweep)
    return figures


def oob_figures(folder):
    sweep = runs(folder, "iip3_oob", OOB_TONES)
    value, slope = intercept_figures(sweep, lambda f: response_at(folder / "iip3_oob_ac.dat", f), OOB_TONES,
                                     OOB_PRODUCTS)
    check_slope(slope, "out of band")
    figures = {}
    add_level(figures, "iip3_oob_30db", value)
    figures["im3_slope_oob_30db"] = slope
    figures["iip3_oob_30db_tone_vpk"] = min(run.inputs[0] for run in sweep)
    return figures


def blocker_figures(folder):
    """The small tone's gain with each blocker against its gain alone, and the blocker that takes 1 dB off it."""
    sweep = runs(folder, "blocker", (SMALL_TONE, BLOCKER))
    alone = [run for run in sweep if run.inputs[1] < 1e-3 * run.inputs[0]]
    blocked = [run for run in sweep if run not in alone]
    if len(alone) != 1 or len(blocked) < 2:
        raise BadData(f"{len(alone)} runs of the tone alone and {len(blocked)} with a blocker, where the bench "
                      "makes one and at least two")
    reference = alone[0].out(SMALL_TONE) / alone[0].inputs[0]
    figures = {}
    levels, changes = [], []
    for run in sorted(blocked, key=lambda run: run.inputs[1]):
        change = 20 * math.log10(run.out(SMALL_TONE) / run.inputs[0] / reference)
        # named to the nearest 10 mV: at 15 MHz and 1 ns steps the straight-line DFT reads 0.07 % low
        figures[f"tone_change_{round(run.inputs[1] * 100) * 10}mv_db"] = change
        levels.append(run.inputs[1])
        changes.append(change)
    add_level(figures, "blocker_1db", one_db_point(levels, changes))
    figures["tone_vpk"] = alone[0].inputs[0]
    return figures


def read_figures(path):
    """The figures that a post printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = math.nan
            if not math.isfinite(figures[name]):
                raise BadData(f"{path}: {line!r} is not a figure")
    if not figures:
        raise BadData(f"{path}: no figures")
    return figures


def summary(corner, benches):
    """One table of every bench's figures, a column for each gain, and the figures of no gain below it, with the
    benches that left no figures. benches are (name, post.log) pairs."""
    by_gain, other, failed = {}, [], []
    for bench, path in benches:
        try:
            figures = read_figures(path)
        except BadData as error:
            failed.append(f"error: {bench}: {error}")
            continue
        for name, value in figures.items():
            parts = name.split("_")
            gains = [part for part in parts if part in {f"{gain}db" for gain in GAINS}]
            if gains:
                stem = "_".join(part for part in parts if part != gains[0])
                by_gain.setdefault((bench, stem), {})[gains[0]] = value
            else:
                other.append((bench, name, value))
    lines = [f"Large-signal figures at {corner}, every drawn leaf extracted", NOTE, "",
             "| Bench | Figure | " + " | ".join(f"{gain} dB" for gain in GAINS) + " |",
             "|---|---|" + "---|" * len(GAINS)]
    for (bench, stem), values in by_gain.items():
        cells = [f"{values[f'{gain}db']:.4g}" if f"{gain}db" in values else "" for gain in GAINS]
        lines.append(f"| {bench} | {stem} | " + " | ".join(cells) + " |")
    if other:
        lines += ["", "| Bench | Figure | Value |", "|---|---|---|"]
        lines += [f"| {bench} | {name} | {value:.4g} |" for bench, name, value in other]
    return "\n".join(lines + failed), failed


SETS = {
    "thd": thd_figures,
    "compression": compression_figures,
    "iip3": inband_figures,
    "iip3_oob": oob_figures,
    "blocker": blocker_figures,
}


def main(argv):
    if len(argv) > 3 and argv[1] == "summary" and all("=" in pair for pair in argv[3:]):
        text, failed = summary(argv[2], [pair.split("=", 1) for pair in argv[3:]])
        print(text)
        return 1 if failed else 0
    if len(argv) != 2 or argv[1] not in SETS:
        print(f"usage: large_signal.py {' | '.join(SETS)}  (reads $SIGNOFF_DIR)\n"
              "       large_signal.py summary CORNER BENCH=POST_LOG...", file=sys.stderr)
        return 2
    status = report(lambda: SETS[argv[1]](Path(os.environ["SIGNOFF_DIR"])))
    if status == 0:
        print(NOTE)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
