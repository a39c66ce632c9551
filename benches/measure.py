#!/usr/bin/env python3
"""Figures of the channel benches, from the data files that the decks write with wrdata."""

import bisect
import math
import os
import sys
from pathlib import Path


class BadData(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadData(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise BadData(f"{path}:{number}: {len(row)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BadData(f"{path}:{number}: a field is not a number") from None
        if not all(map(math.isfinite, values)):
            raise BadData(f"{path}:{number}: a field is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise BadData(f"no column {name!r} among {', '.join(table)}")
    return table[name]


def window(times, values, start, stop):
    """The samples with start <= t <= stop; the window must lie inside the run."""
    if start >= stop or start < times[0] or stop > times[-1]:
        raise BadData(f"window {start:g} to {stop:g} s is not inside the run ({times[0]:g} to {times[-1]:g} s)")
    picked = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(picked) < 2:
        raise BadData(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return picked


def mean(times, values, start, stop):
    """Time average by the trapezoidal rule, so an uneven time step weighs no sample twice."""
    picked = window(times, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(picked, picked[1:]))
    return area / (picked[-1][0] - picked[0][0])


def crossing(times, values, level, rising=True, after=None):
    """First time after `after` at which the signal crosses level in the given direction, interpolated."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if after is not None and t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise BadData(f"the signal never {'rises' if rising else 'falls'} through {level:g}")


def step_peak(times, values, changes, before, after):
    """Largest departure from the level held just before each change, over `after` seconds from it."""
    worst = 0.0
    for change in changes:
        level = mean(times, values, change - before, change)
        for _, value in window(times, values, change, change + after):
            worst = max(worst, abs(value - level))
    return worst


def settling_time(times, values, start, stop, tolerance, floor):
    """Time from start until the signal stays within tolerance of its value at stop.

    A final value below floor means the circuit never started, and the whole phase is returned."""
    picked = window(times, values, start, stop)
    final = picked[-1][1]
    if abs(final) < floor:
        return stop - start
    outside = [time for time, value in picked if abs(value - final) > tolerance * abs(final)]
    return (outside[-1] if outside else start) - start


def edges(times, values, level, after):
    """Every crossing of level, either way, after the given time."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 > after and (v0 < level) != (v1 < level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def channel_figures(folder, vdd, expected_changes=4):
    """Figures of a channel run, from its channel.dat."""
    return run_figures(read_table(folder / "channel.dat"), vdd, expected_changes, "vout")


def run_figures(table, vdd, expected_changes, output):
    """Figures of one channel in a run's table: calibration from en, gain changes where the selects move, and a
    gain test step in vd at the end of the run, from which the DC gain is taken. A run with gain changes must
    show exactly the number that its bench makes."""
    times, out, test = column(table, "time"), column(table, output), column(table, "v(vd)")
    size = test[-1] - test[0]
    if abs(size) < 1e-6:
        raise BadData("the run has no gain test step in v(vd)")
    start = crossing(times, test, test[0] + size / 2, rising=size > 0)
    gain = (mean(times, out, start + 1.5e-6, times[-1]) - mean(times, out, start - 1.5e-6, start)) / size
    if gain <= 0:
        raise BadData(f"the DC gain is {gain:g}, not positive")
    enable = crossing(times, column(table, "v(en)"), vdd / 2)
    done = crossing(times, column(table, "v(done)"), vdd / 2)
    selects = [change for name in ("v(sel12)", "v(sel3)") for change in edges(times, column(table, name), vdd / 2, done)]
    changes = sorted(change for change in selects if change < start)
    # the residual is read just before the first gain change, or before the test step where there is none
    first = (changes or [start])[0]
    figures = {
        "gain_dc": gain,
        "cal_time_us": (done - enable) * 1e6,
        "residual_uv": mean(times, out, first - 1.5e-6, first) / gain * 1e6,
        "power_mw": -mean(times, column(table, "idd"), start - 2e-6, start) * vdd * 1e3,
    }
    if changes:
        if len(changes) != expected_changes:
            raise BadData(f"{len(changes)} gain changes after calibration, where the bench makes {expected_changes}")
        ends = changes[1:] + [start]
        figures["step_mv"] = max(step_peak(times, out, (change,), 1e-6, min(4.4e-6, end - change))
                                 for change, end in zip(changes, ends)) * 1e3
    return figures


def iq_figures(folder, vdd):
    """Figures of an I/Q pair run: each channel's as in a channel run, from its own output, and the pair's
    calibration time and power, which the two share."""
    table = read_table(folder / "iq.dat")
    figures = {}
    for channel in ("i", "q"):
        own = run_figures(table, vdd, 4, f"vout_{channel}")
        for name in ("gain_dc", "residual_uv", "step_mv"):
            if name in own:
                stem, _, unit = name.rpartition("_")
                figures[f"{stem}_{channel}_{unit}"] = own[name]
        figures.update({name: own[name] for name in ("cal_time_us", "power_mw")})
    return figures


def sample(times, values, time):
    """The signal at time, on the straight line between the samples around it."""
    index = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def blocker_period(times, values, count=10):
    """Period of the blocker from its rising zero crossings, which must be at least count and evenly spaced."""
    rising = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < 0.0 <= v1:
            rising.append(t0 - v0 * (t1 - t0) / (v1 - v0))
    if len(rising) < count + 1:
        raise BadData(f"the blocker crosses zero upward {len(rising)} times, fewer than {count + 1}")
    spacings = [b - a for a, b in zip(rising, rising[1:])]
    period = (rising[-1] - rising[0]) / len(spacings)
    if any(abs(spacing - period) > 0.01 * period for spacing in spacings):
        raise BadData("the blocker's zero crossings are not evenly spaced")
    return period


def moving_average(step, values, width):
    """Trailing average over width seconds of samples spaced step apart, from the running trapezoidal integral."""
    area = [0.0]
    for v0, v1 in zip(values, values[1:]):
        area.append(area[-1] + (v0 + v1) / 2 * step)
    span = width / step
    whole = int(span)
    part = span - whole
    averaged = []
    for k in range(len(values)):
        if k < whole + 1:
            averaged.append(None)
            continue
        # area up to t - width, interpolated between two samples
        back = area[k - whole] - part * (area[k - whole] - area[k - whole - 1])
        averaged.append((area[k] - back) / width)
    return averaged


def blocker_figures(folder, vdd, expected_changes=2):
    """Gain changes with a blocker at the input, from a run with the changes and its twin without them.

    The twins' difference removes what the blocker does at a fixed gain. What remains of the blocker's own
    frequency, because the feed-through differs from one gain to the other, is averaged away over one of its
    periods, as the receiver's decimation filter would. The step is the largest departure of that averaged
    difference from its level before each change."""
    change = read_table(folder / "blocker_change.dat")
    hold = read_table(folder / "blocker_hold.dat")
    times, select = column(change, "time"), column(change, "v(sel12)")
    if edges(column(hold, "time"), column(hold, "v(sel12)"), vdd / 2, -1.0):
        raise BadData("the twin run without gain changes moves sel12")
    changes = edges(times, select, vdd / 2, -1.0)
    if len(changes) != expected_changes:
        raise BadData(f"{len(changes)} gain changes, where the bench makes {expected_changes}")
    period = blocker_period(times, column(change, "v(vd)"))

    hold_times = column(hold, "time")
    start, stop = max(times[0], hold_times[0]), min(times[-1], hold_times[-1])
    step = period / 200
    grid = [start + k * step for k in range(int((stop - start) / step) + 1)]
    changed, held = column(change, "vout"), column(hold, "vout")
    twin = [sample(hold_times, held, time) for time in grid]
    difference = [sample(times, changed, time) - value for time, value in zip(grid, twin)]
    averaged = moving_average(step, difference, period)

    def inside(first, last):
        picked = [k for k, time in enumerate(grid) if first <= time <= last]
        if len(picked) < 2 or any(averaged[k] is None for k in picked):
            raise BadData(f"window {first:g} to {last:g} s is not inside the averaged run")
        return picked

    figures = {}
    ends = changes[1:] + [stop]
    worst = raw = 0.0
    for change_time, end in zip(changes, ends):
        before = inside(change_time - 0.5e-6, change_time)
        level = sum(averaged[k] for k in before) / len(before)
        after = inside(change_time, end)
        peak = max(abs(averaged[k] - level) for k in after)
        # sel12 high before the change means pair 12 leaves the signal: 30 to 18 dB
        high_before = next(value for time, value in zip(reversed(times), reversed(select)) if time < change_time)
        name = "step_30_18_mv" if high_before > vdd / 2 else "step_18_30_mv"
        figures[name] = max(figures.get(name, 0.0), peak * 1e3)
        worst = max(worst, peak)
        raw = max(raw, max(abs(difference[k]) for k in after))
    # the blocker's own feed-through at 30 dB, from the twin's last 0.5 us, long after the blocker's start
    last = inside(stop - 0.5e-6, stop)
    figures["step_mv"] = worst * 1e3
    figures["difference_mv"] = raw * 1e3
    figures["feedthrough_mv"] = (max(twin[k] for k in last) - min(twin[k] for k in last)) / 2 * 1e3
    return figures


def startup_figures(folder, floor):
    table = read_table(folder / "startup.dat")
    times, core = column(table, "time"), column(table, "core")
    # supply ramp from 1 us with en tied to it, then en low at 20 us and high again at 30 us
    return {
        "power_on_us": settling_time(times, core, 1e-6, 20e-6, 0.05, floor) * 1e6,
        "enable_us": settling_time(times, core, 30e-6, times[-1], 0.05, floor) * 1e6,
        "core_on_ua": mean(times, core, 19e-6, 20e-6) * 1e6,
        "core_enable_ua": mean(times, core, times[-1] - 1e-6, times[-1]) * 1e6,
        "core_off_ua": mean(times, core, 28e-6, 30e-6) * 1e6,
    }


def report(compute, errors=()):
    """Print the figures as 'name = number', or the reason there are none and a failing exit code."""
    try:
        figures = compute()
    except (BadData, KeyError, ValueError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def build_main(argv, builds, usage, run):
    """main of a bench command that takes at most one argument, the name of a build among builds (None being
    the default build): a usage error exits 2, and the figures of run(build) are reported."""
    chosen = argv[1:]
    if len(chosen) > 1 or chosen and chosen[0] not in builds:
        print(usage, file=sys.stderr)
        return 2
    return report(lambda: run(*chosen), (OSError,))


def main(argv):
    command, options = argv[1] if len(argv) > 1 else None, argv[2:]
    if command == "startup" and not options:
        return report(lambda: startup_figures(Path(os.environ["SIGNOFF_DIR"]), 10e-6 / 3))
    if command == "channel" and (options == [] or len(options) == 1 and options[0].isdigit() and int(options[0]) > 0):
        changes = int(options[0]) if options else 4
        return report(lambda: channel_figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                                              changes))
    if command == "blocker" and not options:
        return report(lambda: blocker_figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])))
    if command == "iq" and not options:
        return report(lambda: iq_figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])))
    print("usage: measure.py channel [gain changes, default 4] | blocker | iq | startup  (reads $SIGNOFF_DIR)", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
