import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import large_signal  # noqa: E402
import measure  # noqa: E402


def grid(start, stop, step):
    """An uneven time grid, as a transient run gives: each point moved by up to 30 % of a step."""
    count = round((stop - start) / step)
    inner = [start + (k + 0.3 * math.sin(1.7 * k)) * step for k in range(1, count)]
    return [start] + inner + [stop]


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def tones(time, parts):
    return sum(amplitude * math.sin(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in parts)


def run_file(path, times, source, circuit):
    rows = [(time, circuit(source(time)), source(time)) for time in times]
    return write(path, ["time", "vout", "v(vd)"], rows)


def response_file(path, frequencies, gains):
    return write(path, ["frequency", "response"], list(zip(frequencies, gains)))


# tone amplitudes

def test_amplitude_is_the_peak_on_an_uneven_grid():
    times = grid(0, 10e-6, 10e-9)
    values = [0.3 + tones(time, [(0.5, 200e3, 0.4), (2e-3, 600e3, 1.1)]) for time in times]
    assert large_signal.amplitude(times, values, 200e3, 0, 10e-6) == pytest.approx(0.5, rel=1e-4)
    assert large_signal.amplitude(times, values, 600e3, 0, 10e-6) == pytest.approx(2e-3, rel=1e-3)
    assert large_signal.amplitude(times, values, 400e3, 0, 10e-6) == pytest.approx(0, abs=1e-6)
    assert large_signal.phasor(times, values, 0, 0, 10e-6).real == pytest.approx(0.3, rel=1e-6)


def test_a_large_fast_tone_leaks_nothing_into_a_small_slow_one():
    times = grid(0, 5e-6, 1e-9)
    values = [tones(time, [(1.0, 10e6, 0.0), (0.5, 20.2e6, 0.3), (1e-4, 0.2e6, 0.7)]) for time in times]
    assert large_signal.amplitude(times, values, 0.2e6, 0, 5e-6) == pytest.approx(1e-4, rel=0.01)


def test_common_period_and_window():
    assert large_signal.common_period((10e6, 20.2e6)) == pytest.approx(5e-6)
    assert large_signal.common_period((1e6, 1.25e6)) == pytest.approx(4e-6)
    assert large_signal.common_period((1e6, 15e6)) == pytest.approx(1e-6)
    with pytest.raises(measure.BadData):
        large_signal.common_period((1e6, 1.5))
    # the last whole periods, wherever the data start
    assert large_signal.last_periods([2.81e-6, 5e-6, 8e-6], 5e-6) == pytest.approx((3e-6, 8e-6))
    assert large_signal.last_periods([0, 5e-6, 11e-6], 5e-6) == pytest.approx((1e-6, 11e-6))
    with pytest.raises(measure.BadData):
        large_signal.last_periods([3.01e-6, 8e-6], 5e-6)


def test_thd_of_known_harmonics():
    assert large_signal.thd([0.5, 2.5e-3, 5e-3, 0, 0]) == pytest.approx(100 * math.hypot(0.005, 0.01), rel=1e-9)
    with pytest.raises(measure.BadData):
        large_signal.thd([0, 1e-3])


# whole figure sets from files

def thd_files(folder, harmonic2, harmonic3, frequency=200e3):
    times = grid(2.8e-6, 8e-6, 10e-9)
    for gain, linear in zip(large_signal.GAINS, (31.6, 7.9, 2.0)):
        drive = 0.5 / linear
        run_file(folder / f"thd_{gain}.dat", times, lambda time: tones(time, [(drive, frequency, 0)]),
                 lambda vd, linear=linear, drive=drive: linear * vd + 0.5 * harmonic2 * (1 - 2 * (vd / drive) ** 2)
                 + 0.5 * harmonic3 * (3 * vd / drive - 4 * (vd / drive) ** 3))


def test_thd_figures_from_a_known_curve(tmp_path):
    # a Chebyshev mix: 2nd and 3rd harmonics of exactly the given share of 0.5 V
    thd_files(tmp_path, 1e-3, 2e-3)
    figures = large_signal.thd_figures(tmp_path)
    assert figures["thd_30db_pct"] == pytest.approx(100 * math.hypot(1e-3, 2e-3), rel=1e-3)
    assert figures["hd3_18db_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["out_6db_vpk"] == pytest.approx(0.5, rel=1e-4)
    assert figures["in_30db_vpk"] == pytest.approx(0.5 / 31.6, rel=1e-4)
    assert figures["in_30db_dbv"] == pytest.approx(20 * math.log10(0.5 / 31.6), abs=1e-3)


def test_thd_refuses_an_input_at_another_frequency(tmp_path):
    thd_files(tmp_path, 1e-3, 2e-3, frequency=250e3)
    with pytest.raises(measure.BadData):
        large_signal.thd_figures(tmp_path)


def test_one_db_point_in_either_order():
    levels = [10 ** (value / 20) for value in (-40, -30, -28, -26)]
    changes = [0, -0.2, -0.6, -1.4]
    assert 20 * math.log10(large_signal.one_db_point(levels, changes)) == pytest.approx(-27, abs=1e-9)
    assert 20 * math.log10(large_signal.one_db_point(levels[::-1], changes[::-1])) == pytest.approx(-27, abs=1e-9)
    # expansion first, then compression
    assert 20 * math.log10(large_signal.one_db_point(levels, [0, 0.3, -0.5, -1.5])) == pytest.approx(-27, abs=1e-9)
    with pytest.raises(measure.BadData):
        large_signal.one_db_point(levels, [0, -0.2, -0.5, -0.9])


def test_compression_point_of_a_known_curve():
    inputs = [10 ** (value / 20) for value in (-40, -30, -28, -26)]
    outputs = [31.6 * value * 10 ** (change / 20) for value, change in zip(inputs, (0, -0.2, -0.6, -1.4))]
    point, output = large_signal.compression_point(inputs, outputs)
    assert 20 * math.log10(point) == pytest.approx(-27, abs=1e-9)
    assert output == pytest.approx(31.6 * point * 10 ** (-1 / 20), rel=1e-9)
    reverse = large_signal.compression_point(inputs[::-1], outputs[::-1])
    assert reverse == pytest.approx((point, output))
    # no small-signal level in the sweep
    with pytest.raises(measure.BadData):
        large_signal.compression_point(inputs[1:], outputs[1:])


def cubic_compression_files(folder, cubic):
    """Sweeps through y = g (x - cubic x^3), whose tone at amplitude a comes out as g a (1 - 0.75 cubic a^2)."""
    times = grid(2.8e-6, 8e-6, 25e-9)
    drives = [2e-4] + [0.04 * 10 ** (step / 40) for step in range(-30, 1)]
    for gain, linear in zip(large_signal.GAINS, (31.6, 7.9, 2.0)):
        for number, drive in enumerate(drives):
            run_file(folder / f"compression_{gain}_{number}.dat", times, lambda time: tones(time, [(drive, 200e3, 0)]),
                     lambda vd, linear=linear: linear * (vd - cubic * vd ** 3))


def test_compression_figures_of_a_known_cubic(tmp_path):
    cubic = 300
    cubic_compression_files(tmp_path, cubic)
    figures = large_signal.compression_figures(tmp_path)
    point = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * cubic))
    assert figures["ip1db_30db_vpk"] == pytest.approx(point, rel=1e-3)
    assert figures["op1db_18db_vpk"] == pytest.approx(7.9 * point * 10 ** (-1 / 20), rel=1e-3)
    assert figures["ip1db_6db_dbv"] == pytest.approx(20 * math.log10(point), abs=0.02)


def test_compression_needs_the_same_sweep_at_every_gain(tmp_path):
    cubic_compression_files(tmp_path, 300)
    (tmp_path / "compression_18_5.dat").unlink()
    with pytest.raises(measure.BadData):
        large_signal.compression_figures(tmp_path)


def two_tone_files(folder, stem, frequencies, levels, circuit, responses, ac_name):
    times = grid(2.8e-6, 2.8e-6 + 2 * large_signal.common_period(frequencies), 1e-9)
    for level in levels:
        run_file(folder / f"{stem}_{level}.dat", times,
                 lambda time: tones(time, [(level, frequencies[0], 0), (level, frequencies[1], 0.5)]), circuit)
    response_file(folder / ac_name, *zip(*sorted(responses.items())))


def inband_files(folder, cubic, responses, levels=(1e-3, 2e-3, 4e-3), circuit=None):
    for gain in large_signal.GAINS:
        two_tone_files(folder, f"iip3_{gain}", large_signal.INBAND_TONES, levels,
                       circuit or (lambda vd: 31.6 * (vd - cubic * vd ** 3)), responses, f"iip3_{gain}_ac.dat")


FLAT = {0.75e6: 31.6, 1e6: 31.6, 1.25e6: 31.6, 1.5e6: 31.6}


def test_inband_iip3_of_a_known_cubic(tmp_path):
    # y = g (x - c x^3): each IM3 product is 0.75 c a^3 before the gain, so IIP3 = sqrt(4 / (3 c))
    inband_files(tmp_path, 300, FLAT)
    figures = large_signal.inband_figures(tmp_path)
    assert figures["iip3_30db_vpk"] == pytest.approx(math.sqrt(4 / 900), rel=1e-3)
    assert figures["iip3_6db_dbv"] == pytest.approx(20 * math.log10(math.sqrt(4 / 900)), abs=0.01)
    assert figures["im3_slope_18db"] == pytest.approx(3, abs=0.01)
    assert figures["iip3_30db_tone_vpk"] == pytest.approx(1e-3, rel=1e-4)
    # an expanding cubic has the same intercept
    inband_files(tmp_path, -300, FLAT)
    assert large_signal.inband_figures(tmp_path)["iip3_30db_vpk"] == pytest.approx(math.sqrt(4 / 900), rel=1e-3)


def test_inband_iip3_takes_the_worse_product_in_either_order(tmp_path):
    # a lower gain at one product refers it to a larger input, so its intercept is the lower one
    intercept = math.sqrt(4 / 900)
    for low, high in ((15.8, 31.6), (31.6, 15.8)):
        inband_files(tmp_path, 300, {0.75e6: low, 1e6: 31.6, 1.25e6: 31.6, 1.5e6: high})
        figures = large_signal.inband_figures(tmp_path)
        assert figures["iip3_30db_vpk"] == pytest.approx(intercept * math.sqrt(0.5), rel=1e-3)


def test_inband_iip3_refuses_products_that_do_not_grow_3_db_per_db(tmp_path):
    inband_files(tmp_path, 0, FLAT, circuit=lambda vd: 31.6 * (vd - 1e9 * vd ** 5))
    with pytest.raises(measure.BadData):
        large_signal.inband_figures(tmp_path)


def test_inband_iip3_needs_each_gain_and_its_ac_run(tmp_path):
    inband_files(tmp_path, 300, FLAT)
    (tmp_path / "iip3_6_ac.dat").unlink()
    with pytest.raises(measure.BadData):
        large_signal.inband_figures(tmp_path)
    inband_files(tmp_path, 300, {1e6: 31.6, 1.25e6: 31.6})
    with pytest.raises(measure.BadData):
        large_signal.inband_figures(tmp_path)


def test_oob_iip3_refers_the_product_by_the_in_band_gain(tmp_path):
    # the tones lose 20 dB before the cubic, and the product at 0.2 MHz sees the in-band gain of 31.6
    loss, cubic = 0.1, 30

    def circuit(vd):
        return 31.6 * (loss * vd - cubic * (loss * vd) ** 3)

    two_tone_files(tmp_path, "iip3_oob", large_signal.OOB_TONES, (0.1, 0.2), circuit,
                   {0.1e6: 31.6, 0.2e6: 31.6, 0.3e6: 31.6}, "iip3_oob_ac.dat")
    figures = large_signal.oob_figures(tmp_path)
    # the product referred to the input is 0.75 c loss^3 a^3
    assert figures["iip3_oob_30db_vpk"] == pytest.approx(math.sqrt(4 / (3 * cubic * loss ** 3)), rel=2e-3)
    assert figures["im3_slope_oob_30db"] == pytest.approx(3, abs=0.01)


def blocker_files(folder, cubic, levels, names=None):
    """A 1 mV tone at 1 MHz beside a 15 MHz blocker through y = g (x - c x^3), which takes the tone's gain down by
    the factor 1 - 1.5 c b^2 (and 0.75 c a^2 from the tone itself, the same with and without the blocker)."""
    times = grid(1.9e-6, 3e-6, 1e-9)
    for level, name in zip(levels, names or levels):
        run_file(folder / f"blocker_{name}.dat", times,
                 lambda time: tones(time, [(1e-3, large_signal.SMALL_TONE, 0), (level, large_signal.BLOCKER, 0.2)]),
                 lambda vd: 31.6 * (vd - cubic * vd ** 3))


def test_blocker_figures_of_a_known_cubic(tmp_path):
    cubic = 2
    levels = [0, 0.1, 0.15, 0.17, 0.18, 0.19, 0.2, 0.21, 0.25]
    blocker_files(tmp_path, cubic, levels)
    figures = large_signal.blocker_figures(tmp_path)

    def change(level):
        return 20 * math.log10((1 - 1.5 * cubic * level ** 2 - 0.75 * cubic * 1e-6) / (1 - 0.75 * cubic * 1e-6))

    assert figures["tone_change_100mv_db"] == pytest.approx(change(0.1), rel=1e-3)
    assert figures["tone_change_200mv_db"] == pytest.approx(change(0.2), rel=1e-3)
    assert figures["blocker_1db_vpk"] == pytest.approx(math.sqrt((1 - 10 ** (-1 / 20)) / (1.5 * cubic)), rel=2e-3)
    assert figures["tone_vpk"] == pytest.approx(1e-3, rel=1e-4)


def test_blocker_order_comes_from_the_levels_not_the_names(tmp_path):
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    blocker_files(forward, 2, [0, 0.1, 0.25, 0.4], names=["a", "b", "c", "d"])
    blocker_files(backward, 2, [0, 0.1, 0.25, 0.4], names=["d", "c", "b", "a"])
    point = large_signal.blocker_figures(forward)["blocker_1db_vpk"]
    assert 0.1 < point < 0.25
    assert large_signal.blocker_figures(backward)["blocker_1db_vpk"] == pytest.approx(point, rel=1e-9)


def test_blocker_needs_one_run_alone_and_two_blocked(tmp_path):
    blocker_files(tmp_path, 2, [0.1, 0.25, 0.4])
    with pytest.raises(measure.BadData):
        large_signal.blocker_figures(tmp_path)
    for path in tmp_path.iterdir():
        path.unlink()
    blocker_files(tmp_path, 2, [0, 0.25])
    with pytest.raises(measure.BadData):
        large_signal.blocker_figures(tmp_path)


# the command

def test_main_fails_on_missing_or_garbled_files(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert large_signal.main(["large_signal.py", "thd"]) == 1
    assert large_signal.main(["large_signal.py"]) == 2
    assert large_signal.main(["large_signal.py", "nothing"]) == 2
    assert large_signal.main(["large_signal.py", "thd", "extra"]) == 2

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in large_signal.SETS:
        assert large_signal.main(["large_signal.py", name]) == 1

    thd_files(tmp_path, 1e-3, 2e-3)
    capsys.readouterr()
    assert large_signal.main(["large_signal.py", "thd"]) == 0
    printed = capsys.readouterr().out
    assert "thd_30db_pct = " in printed and "V peak differential" in printed

    path = tmp_path / "thd_18.dat"
    path.write_text(path.read_text().replace("e-0", "e-x", 1))
    assert large_signal.main(["large_signal.py", "thd"]) == 1
    path.write_text("time vout v(vd)\n0 0 0\n")
    assert large_signal.main(["large_signal.py", "thd"]) == 1
    path.unlink()
    assert large_signal.main(["large_signal.py", "thd"]) == 1


# the summary of a corner's run

def test_summary_puts_each_gain_in_its_column(tmp_path):
    thd = tmp_path / "thd.log"
    thd.write_text("thd_30db_pct = 0.08\nthd_18db_pct = 0.17\nthd_6db_pct = 0.33\n" + large_signal.NOTE + "\n")
    blocker = tmp_path / "blocker.log"
    blocker.write_text("tone_change_100mv_db = -0.03\nblocker_1db_vpk = 0.61\n")
    text, failed = large_signal.summary("tt", [("thd", thd), ("blocker", blocker), ("iip3", tmp_path / "absent.log")])
    table = text.splitlines()
    assert "| thd | thd_pct | 0.08 | 0.17 | 0.33 |" in table
    assert "| blocker | blocker_1db_vpk | 0.61 |" in table
    assert len(failed) == 1 and "iip3" in failed[0] and failed[0] in table


def test_summary_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text("thd_30db_pct = 0.08\n")
    assert large_signal.main(["large_signal.py", "summary", "tt", f"thd={good}"]) == 0
    assert large_signal.main(["large_signal.py", "summary", "tt", f"thd={good}", f"iip3={tmp_path / 'absent.log'}"]) == 1
    good.write_text("thd_30db_pct = nan0.08\n")
    assert large_signal.main(["large_signal.py", "summary", "tt", f"thd={good}"]) == 1
    good.write_text("thd_30db_pct = nan\n")
    assert large_signal.main(["large_signal.py", "summary", "tt", f"thd={good}"]) == 1
    good.write_text("error: no figures\n")
    assert large_signal.main(["large_signal.py", "summary", "tt", f"thd={good}"]) == 1
    assert large_signal.main(["large_signal.py", "summary", "tt"]) == 2
