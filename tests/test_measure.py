import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def ramp(start, stop, count):
    return [start + (stop - start) * k / (count - 1) for k in range(count)]


# averages and crossings

def test_mean_of_a_known_level_on_an_uneven_grid():
    times = [0, 1e-6, 1.1e-6, 3e-6, 4e-6]
    values = [2e-3] * 5
    assert measure.mean(times, values, 0, 4e-6) == pytest.approx(2e-3)


def test_mean_weighs_by_time_not_by_sample():
    times = [0, 1, 1.001, 1.002, 2]
    values = [0, 0, 1, 1, 1]
    assert measure.mean(times, values, 0, 2) == pytest.approx(0.4995 + 0.0005, rel=1e-3)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.BadData):
        measure.mean([0, 1, 2], [0, 0, 0], 1, 3)


def test_crossing_rising_and_falling():
    times = [0, 1, 2, 3]
    values = [0, 1.8, 1.8, 0]
    assert measure.crossing(times, values, 0.9) == pytest.approx(0.5)
    assert measure.crossing(times, values, 0.9, rising=False) == pytest.approx(2.5)
    with pytest.raises(measure.BadData):
        measure.crossing(times, [0, 0, 0, 0], 0.9)


# gain and steps

def test_step_peak_takes_the_worst_change_in_either_order():
    times = ramp(0, 10e-6, 1001)
    def signal(first, second):
        return [first if 2.01e-6 <= t < 3e-6 else second if 6.01e-6 <= t < 7e-6 else 0.0 for t in times]
    assert measure.step_peak(times, signal(4e-3, -7e-3), (2e-6, 6e-6), 1e-6, 2e-6) == pytest.approx(7e-3)
    assert measure.step_peak(times, signal(-7e-3, 4e-3), (2e-6, 6e-6), 1e-6, 2e-6) == pytest.approx(7e-3)


def test_step_peak_is_relative_to_the_level_before():
    times = ramp(0, 10e-6, 1001)
    values = [5e-3 if t < 4.01e-6 else 8e-3 for t in times]
    assert measure.step_peak(times, values, (4e-6,), 1e-6, 2e-6) == pytest.approx(3e-3)


# start-up

def test_settling_time_of_an_exponential():
    times = ramp(0, 20e-6, 20001)
    values = [10e-6 * (1 - math.exp(-max(t - 1e-6, 0) / 1e-6)) for t in times]
    # within 5 % after three time constants
    assert measure.settling_time(times, values, 1e-6, 20e-6, 0.05, 10e-6 / 3) == pytest.approx(3e-6, rel=0.01)


def test_settling_time_fails_a_bias_that_never_starts():
    times = ramp(0, 20e-6, 2001)
    leakage = [1e-9] * len(times)
    assert measure.settling_time(times, leakage, 1e-6, 20e-6, 0.05, 10e-6 / 3) == pytest.approx(19e-6)


# whole benches from files

CHANGES = (23.5e-6, 28.5e-6, 33.5e-6, 38.5e-6)


def channel_files(folder, gain=31.6, offset=0.2e-3, changes=CHANGES, glitch=0.0, test_step=1e-3):
    """A channel run: en at 2 us, done at 19 us, the selects of 30-18-6-18-30 dB, a gain test step at 43 us."""
    selects = dict(zip(CHANGES, ((0, 1), (0, 0), (0, 1), (1, 1))))
    rows = []
    for t in ramp(0, 45.5e-6, 4551):
        sel12, sel3 = 1, 1
        for change in changes:
            if t > change:
                sel12, sel3 = selects[change]
        vd = test_step if t > 43e-6 else 0.0
        out = gain * (offset + vd) + (glitch if changes[1] < t < changes[1] + 0.2e-6 else 0.0)
        rows.append([t, out, vd, 1.8 * (t > 2e-6), 1.8 * (t > 19e-6), 1.8 * sel12, 1.8 * sel3, -1.8e-3])
    names = ["time", "vout", "v(vd)", "v(en)", "v(done)", "v(sel12)", "v(sel3)", "idd"]
    return write(folder / "channel.dat", names, rows)


def test_channel_figures(tmp_path):
    channel_files(tmp_path)
    figures = measure.channel_figures(tmp_path, 1.8)
    assert figures["gain_dc"] == pytest.approx(31.6, rel=1e-6)
    assert figures["residual_uv"] == pytest.approx(200, rel=1e-6)
    assert figures["cal_time_us"] == pytest.approx(17, abs=0.02)
    assert figures["power_mw"] == pytest.approx(3.24, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(0, abs=1e-9)


def test_channel_residual_keeps_its_sign_and_scale(tmp_path):
    channel_files(tmp_path, gain=15.8, offset=-0.4e-3)
    figures = measure.channel_figures(tmp_path, 1.8)
    assert figures["gain_dc"] == pytest.approx(15.8, rel=1e-6)
    assert figures["residual_uv"] == pytest.approx(-400, rel=1e-6)


def test_channel_step_finds_a_glitch_of_either_sign(tmp_path):
    channel_files(tmp_path, glitch=4e-3)
    assert measure.channel_figures(tmp_path, 1.8)["step_mv"] == pytest.approx(4, rel=1e-6)
    channel_files(tmp_path, glitch=-6e-3)
    assert measure.channel_figures(tmp_path, 1.8)["step_mv"] == pytest.approx(6, rel=1e-6)


def test_channel_needs_every_gain_change(tmp_path):
    channel_files(tmp_path, changes=CHANGES[:3])
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)


def test_channel_takes_the_changes_its_bench_makes(tmp_path):
    # 18 dB from enable, back to 30 dB: two changes, the larger glitch after the second
    channel_files(tmp_path, changes=CHANGES[:2], glitch=-5e-3)
    assert measure.channel_figures(tmp_path, 1.8, expected_changes=2)["step_mv"] == pytest.approx(5, rel=1e-6)
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)
    channel_files(tmp_path)
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8, expected_changes=2)


def test_channel_without_gain_changes_gives_no_step(tmp_path):
    channel_files(tmp_path, changes=(50e-6, 51e-6))
    figures = measure.channel_figures(tmp_path, 1.8)
    assert "step_mv" not in figures
    assert figures["residual_uv"] == pytest.approx(200, rel=1e-6)


def test_channel_needs_its_gain_test(tmp_path):
    channel_files(tmp_path, test_step=0.0)
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)
    channel_files(tmp_path, gain=-31.6)
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)


def iq_files(folder, offsets=(0.2e-3, -0.4e-3), glitches=(0.0, 0.0)):
    """A pair run as channel_files makes it, with each channel's own offset and glitch at the second change."""
    channel_files(folder, offset=offsets[0], glitch=glitches[0])
    table = measure.read_table(folder / "channel.dat")
    times = table["time"]
    out_q = [31.6 * (offsets[1] + vd) + (glitches[1] if CHANGES[1] < t < CHANGES[1] + 0.2e-6 else 0.0)
             for t, vd in zip(times, table["v(vd)"])]
    names = ["time", "vout_i", "vout_q", "v(vd)", "v(en)", "v(done)", "v(sel12)", "v(sel3)", "idd"]
    rows = zip(times, table["vout"], out_q, *(table[name] for name in names[3:]))
    return write(folder / "iq.dat", names, rows)


def test_iq_figures_keep_each_channel_apart(tmp_path):
    iq_files(tmp_path)
    figures = measure.iq_figures(tmp_path, 1.8)
    assert figures["residual_i_uv"] == pytest.approx(200, rel=1e-6)
    assert figures["residual_q_uv"] == pytest.approx(-400, rel=1e-6)
    assert figures["gain_i_dc"] == pytest.approx(31.6, rel=1e-6)
    assert figures["cal_time_us"] == pytest.approx(17, abs=0.02)
    assert figures["power_mw"] == pytest.approx(3.24, rel=1e-6)

    # the channels swapped, so neither figure can come from the other's output
    iq_files(tmp_path, offsets=(-0.4e-3, 0.2e-3), glitches=(-6e-3, 3e-3))
    figures = measure.iq_figures(tmp_path, 1.8)
    assert figures["residual_i_uv"] == pytest.approx(-400, rel=1e-6)
    assert figures["residual_q_uv"] == pytest.approx(200, rel=1e-6)
    assert figures["step_i_mv"] == pytest.approx(6, rel=1e-6)
    assert figures["step_q_mv"] == pytest.approx(3, rel=1e-6)


def test_iq_figures_need_both_outputs(tmp_path):
    path = iq_files(tmp_path)
    path.write_text(path.read_text().replace("vout_q", "vout_x", 1))
    with pytest.raises(measure.BadData):
        measure.iq_figures(tmp_path, 1.8)
    (tmp_path / "iq.dat").unlink()
    with pytest.raises(measure.BadData):
        measure.iq_figures(tmp_path, 1.8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.BadData):
        measure.read_table(tmp_path / "absent.dat")
    path = channel_files(tmp_path)
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)
    write(tmp_path / "channel.dat", ["time", "vout"], [[0, 0], [1e-6, 0], [2e-6, 0]])
    with pytest.raises(measure.BadData):
        measure.channel_figures(tmp_path, 1.8)


def test_main_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "channel"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2
    assert measure.main(["measure.py", "channel", "two"]) == 2
    assert measure.main(["measure.py", "channel", "0"]) == 2
    assert measure.main(["measure.py", "startup", "2"]) == 2
    assert measure.main(["measure.py", "iq", "4"]) == 2
    assert measure.main(["measure.py", "iq"]) == 1
    assert measure.main(["measure.py", "blocker"]) == 1
    assert measure.main(["measure.py", "blocker", "2"]) == 2


# gain changes with a blocker

BLOCKER = 15e6


def blocker_files(tmp_path, first=3e-3, second=-1e-3, remainder=0.25, changes=(1e-6, 3e-6), hold_edge=False):
    """Twin runs of 5 us: a 6 mV blocker feed-through at 30 dB in both, and in the run with the changes a
    feed-through that moves smoothly to remainder times that over 1 us after the first change and back after
    the second, with an in-band pulse after each change (first, then second, each decaying over 300 ns). The
    run with the changes has an uneven time step."""
    def share(time):
        # raised cosine from 1 to remainder over 1 us after the first change, and back after the second
        def towards(start):
            x = min(max((time - start) / 1e-6, 0.0), 1.0)
            return (1 - math.cos(math.pi * x)) / 2
        return 1 - (1 - remainder) * (towards(changes[0]) - towards(changes[1]))

    def output(time, changed):
        feed = 6e-3 * math.sin(2 * math.pi * BLOCKER * time)
        if not changed:
            return feed
        value = share(time) * feed
        for change, size in zip(changes, (first, second)):
            if time >= change:
                value += size * math.exp(-(time - change) / 300e-9) * (1 - math.exp(-(time - change) / 20e-9))
        return value

    def select(time, changed):
        if hold_edge and 2e-6 <= time < 2.5e-6:
            return 0.0
        return 0.0 if changed and changes[0] <= time < changes[1] else 1.8

    rows_change, time = [], 0.0
    while time <= 5e-6:
        rows_change.append([time, output(time, True), select(time, True), 0.1 * math.sin(2 * math.pi * BLOCKER * time)])
        time += 0.4e-9 if int(time / 1e-7) % 2 else 0.7e-9
    rows_hold = [[t, output(t, False), select(t, False), 0.1 * math.sin(2 * math.pi * BLOCKER * t)]
                 for t in ramp(0, 5e-6, 10001)]
    names = ["time", "vout", "v(sel12)", "v(vd)"]
    write(tmp_path / "blocker_change.dat", names, rows_change)
    write(tmp_path / "blocker_hold.dat", names, rows_hold)


def pulse_peak(size):
    # the peak of size * exp(-t/300n) * (1 - exp(-t/20n))
    peak_time = 20e-9 * math.log(1 + 300 / 20)
    return abs(size) * math.exp(-peak_time / 300e-9) * (1 - math.exp(-peak_time / 20e-9))


def test_blocker_step_known_answer(tmp_path):
    blocker_files(tmp_path)
    figures = measure.blocker_figures(tmp_path, 1.8)
    # the one-period average of the pulse stays within a few percent of its peak
    assert figures["step_30_18_mv"] == pytest.approx(pulse_peak(3e-3) * 1e3, rel=0.05)
    assert figures["step_18_30_mv"] == pytest.approx(pulse_peak(1e-3) * 1e3, rel=0.1)
    assert figures["step_mv"] == figures["step_30_18_mv"]
    # without the average the difference holds three quarters of the feed-through
    assert figures["difference_mv"] == pytest.approx(4.5, rel=0.15)
    assert figures["feedthrough_mv"] == pytest.approx(6.0, rel=0.01)


def test_blocker_step_takes_the_worst_change_in_either_order(tmp_path):
    blocker_files(tmp_path, first=1e-3, second=-4e-3)
    figures = measure.blocker_figures(tmp_path, 1.8)
    assert figures["step_mv"] == pytest.approx(pulse_peak(4e-3) * 1e3, rel=0.05)
    assert figures["step_18_30_mv"] == figures["step_mv"]
    assert figures["step_30_18_mv"] == pytest.approx(pulse_peak(1e-3) * 1e3, rel=0.1)
    blocker_files(tmp_path, first=-4e-3, second=1e-3)
    figures = measure.blocker_figures(tmp_path, 1.8)
    assert figures["step_mv"] == pytest.approx(pulse_peak(4e-3) * 1e3, rel=0.05)
    assert figures["step_30_18_mv"] == figures["step_mv"]


def test_blocker_step_ignores_the_feed_through_at_either_gain(tmp_path):
    blocker_files(tmp_path, first=0.0, second=0.0, remainder=0.0)
    figures = measure.blocker_figures(tmp_path, 1.8)
    assert figures["step_mv"] < 0.2
    assert figures["difference_mv"] == pytest.approx(6.0, rel=0.02)


def test_blocker_needs_its_changes_and_a_still_twin(tmp_path):
    blocker_files(tmp_path, changes=(1e-6, 9e-6))
    with pytest.raises(measure.BadData):
        measure.blocker_figures(tmp_path, 1.8)
    blocker_files(tmp_path, hold_edge=True)
    with pytest.raises(measure.BadData):
        measure.blocker_figures(tmp_path, 1.8)


def test_blocker_without_a_blocker_fails(tmp_path):
    blocker_files(tmp_path)
    path = tmp_path / "blocker_change.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]) + "\n")
    with pytest.raises(measure.BadData):
        measure.blocker_figures(tmp_path, 1.8)


def test_blocker_missing_or_garbled_files_fail(tmp_path):
    blocker_files(tmp_path)
    (tmp_path / "blocker_hold.dat").unlink()
    with pytest.raises(measure.BadData):
        measure.blocker_figures(tmp_path, 1.8)
    blocker_files(tmp_path)
    path = tmp_path / "blocker_change.dat"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(measure.BadData):
        measure.blocker_figures(tmp_path, 1.8)


# trim drift

import drift  # noqa: E402


def test_drift_residual_known_answer():
    # gain 31.6, 0.5 mV input-referred: output 15.8 mV at zero input
    low, high = 15.8e-3 - 31.6e-3, 15.8e-3 + 31.6e-3
    assert drift.residual_uv(low, high) == pytest.approx(500, rel=1e-6)
    assert drift.residual_uv(-high, -low) == pytest.approx(-500, rel=1e-6)
    with pytest.raises(measure.BadData):
        drift.residual_uv(high, low)


def test_drift_figures_from_a_log():
    log = "trim_code = 63\nsweep 27 -3.16e-02 3.16e-02\nsweep -40 -3.0e-02 3.4e-02\nsweep 85 -3.4e-02 3.0e-02\n"
    values = drift.figures(log)
    assert values["trim_code"] == 63
    assert values["residual_trim_uv"] == pytest.approx(0, abs=1e-9)
    assert values["residual_cold_uv"] == pytest.approx(2e-3 / 32 * 1e6, rel=1e-6)
    assert values["residual_hot_uv"] == pytest.approx(-2e-3 / 32 * 1e6, rel=1e-6)


def test_drift_garbled_or_short_logs_fail():
    with pytest.raises(measure.BadData):
        drift.figures("sweep 27 -1 1\nsweep -40 -1 1\nsweep 85 -1 1\n")
    with pytest.raises(measure.BadData):
        drift.figures("trim_code = 3\nsweep 27 -1 1\nsweep 85 -1 1\n")
    with pytest.raises(measure.BadData):
        drift.figures("trim_code = 3\nsweep 27 -1 x\nsweep -40 -1 1\nsweep 85 -1 1\n")
