import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import iq_model  # noqa: E402
import measure  # noqa: E402

DEFAULTS = {"F_POLE": 1.92e6, "GM12": 1.2e-3, "GM3": 0.3e-3, "GM1": 0.1e-3, "RT": 19.8e3, "F0": 1.92e6, "Q": 1.0}
TONE = 1.92e6
SETTLE = 5e-6

# The model's grid only warps the frequency, by tan(x)/x with x = pi f h (5e-5 at 2 ns and 1.92 MHz), which moves
# the imbalance by 5e-6 dB and 2e-7 degree. The limits sit far above that and far below the smallest error that
# matters here, a factor of 2 on the 0.086 dB DC figure (0.043 dB) or on the 0.34 degree phase (0.17 degree).
TOLERANCE_DB = 1e-4
TOLERANCE_DEG = 1e-3


# synthetic tables: 1 MHz tone every 10 ns, the input's DC level held 10 us at each of its levels

def synthetic(gain_i=30.0, gain_q=31.0, tone_i=(20.0, -60.0), tone_q=(22.0, -55.0), frequency=1e6,
              levels=(0.0, 1e-3), amplitude=1e-3, transient=0.0):
    w = 2 * math.pi * frequency
    table = {name: [] for name in ("time", "vdc", "vin", "out_i", "out_q")}
    for k in range(1000 * len(levels)):
        t = k * 10e-9
        level = levels[k // 1000]
        tone = math.sin(w * t)
        table["time"].append(t)
        table["vdc"].append(level)
        table["vin"].append(level + amplitude * tone)
        for name, gain, (magnitude, degrees), offset in (("i", gain_i, tone_i, 5e-3), ("q", gain_q, tone_q, -5e-3)):
            table[f"out_{name}"].append(offset + gain * level
                                        + amplitude * magnitude * math.sin(w * t + math.radians(degrees))
                                        + transient * math.exp(-t / 3e-6))
    return table


def test_fit_tone_known_answer():
    times = [k * 1e-8 for k in range(500)]
    values = [0.2 + 0.5 * math.cos(2 * math.pi * 1e6 * t + 0.3) for t in times]
    mean, tone, misfit = iq_model.fit_tone(times, values, 1e6)
    assert mean == pytest.approx(0.2)
    assert abs(tone) == pytest.approx(0.5) and math.atan2(tone.imag, tone.real) == pytest.approx(0.3)
    assert misfit < 1e-12


def test_figures_known_answer():
    figures = iq_model.iq_figures(synthetic(), 1e6, 2e-6)
    assert figures["dc_gain_i"] == pytest.approx(30.0) and figures["dc_gain_q"] == pytest.approx(31.0)
    assert figures["dc_imbalance_db"] == pytest.approx(20 * math.log10(31 / 30))
    assert figures["out_offset_i"] == pytest.approx(5e-3) and figures["out_offset_q"] == pytest.approx(-5e-3)
    assert figures["tone_gain_i"] == pytest.approx(20.0) and figures["tone_phase_i_deg"] == pytest.approx(-60.0)
    assert figures["tone_imbalance_db"] == pytest.approx(20 * math.log10(1.1))
    assert figures["tone_imbalance_deg"] == pytest.approx(5.0)


def test_figures_swap_sign_with_the_channels():
    figures = iq_model.iq_figures(synthetic(gain_i=31.0, gain_q=30.0, tone_i=(22.0, -55.0), tone_q=(20.0, -60.0)),
                                  1e6, 2e-6)
    assert figures["dc_imbalance_db"] == pytest.approx(-20 * math.log10(31 / 30))
    assert figures["tone_imbalance_db"] == pytest.approx(-20 * math.log10(1.1))
    assert figures["tone_imbalance_deg"] == pytest.approx(-5.0)


def test_phase_imbalance_wraps_across_180_degrees():
    figures = iq_model.iq_figures(synthetic(tone_i=(20.0, 178.0), tone_q=(20.0, -179.0)), 1e6, 2e-6)
    assert figures["tone_imbalance_deg"] == pytest.approx(3.0)


def test_missing_output_fails():
    table = synthetic()
    del table["out_q"]
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(table, 1e6, 2e-6)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "iq_model.dat").write_text("time vdc vin out_i out_q\n0 0 0 0 0\n1e-8 0 1e-5 x 0\n")
    with pytest.raises(measure.BadData):
        measure.read_table(tmp_path / "iq_model.dat")


@pytest.mark.parametrize("levels", [(0.0,), (0.0, 1e-3, 0.0)])
def test_input_without_one_step_fails(levels):
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(levels=levels), 1e6, 2e-6)


def test_input_without_the_tone_fails():
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(amplitude=0.0), 1e6, 2e-6)
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(), 1.3e6, 2e-6)


def test_unsettled_output_fails():
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(transient=1e-3), 1e6, 2e-6)


def test_window_shorter_than_a_period_fails():
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(), 1e6, 9.5e-6)


def test_opposite_dc_gains_fail():
    with pytest.raises(measure.BadData):
        iq_model.iq_figures(synthetic(gain_q=-30.0), 1e6, 2e-6)


# transfer function

def test_response_known_answer():
    assert iq_model.response(DEFAULTS, 0.0) == pytest.approx(1.6e-3 * 19.8e3)
    assert iq_model.response(DEFAULTS, 0.0, sel12=False, sel3=False) == pytest.approx(0.1e-3 * 19.8e3)
    # at f0 with the pole far away the biquad is -j Q RT
    at_f0 = iq_model.response({**DEFAULTS, "F_POLE": 1e15, "Q": 0.8}, 1.92e6)
    assert at_f0 == pytest.approx(-0.8j * 1.6e-3 * 19.8e3)
    # and the pole alone adds -45 degrees at its own frequency
    assert math.degrees(math.atan2(iq_model.response(DEFAULTS, 1.92e6).imag,
                                   iq_model.response(DEFAULTS, 1.92e6).real)) == pytest.approx(-135.0)


def test_response_on_a_grid_is_warped():
    warped = math.tan(math.pi * 1.92e6 * 2e-9) / (math.pi * 2e-9)
    assert iq_model.response(DEFAULTS, 1.92e6, step_ns=2.0) == pytest.approx(iq_model.response(DEFAULTS, warped))


# the pair model in Icarus

def simulate(folder, **overrides):
    options = [f"-Piq_model_tb.{name}={value!r}" for name, value in overrides.items()]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(folder / "iq.vvp"),
                    str(ROOT / "tests/cases/model_iq/iq_model_tb.sv"), str(ROOT / "rtl/lofcal_iq_model.sv"),
                    str(ROOT / "rtl/lofcal_channel_model.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(folder / "iq.vvp")], cwd=folder, capture_output=True, text=True,
                         check=True).stdout
    assert "end" in log.split()
    return iq_model.iq_figures(measure.read_table(folder / "iq_model.dat"), TONE, SETTLE)


def test_rt_and_f0_mismatch_give_the_predicted_imbalance(tmp_path):
    q_channel = {**DEFAULTS, "RT": DEFAULTS["RT"] * 1.01, "F0": DEFAULTS["F0"] * 1.003}
    figures = simulate(tmp_path, RT_Q=q_channel["RT"], F0_Q=q_channel["F0"])

    dc_db, _ = iq_model.imbalance(iq_model.response(DEFAULTS, 0.0), iq_model.response(q_channel, 0.0))
    tone_db, tone_deg = iq_model.imbalance(iq_model.response(DEFAULTS, TONE), iq_model.response(q_channel, TONE))
    # 20 log10(1.01), and Q leads because its biquad sits higher
    assert dc_db == pytest.approx(0.0864, abs=1e-4)
    assert tone_db == pytest.approx(0.1123, abs=1e-4) and tone_deg == pytest.approx(0.3433, abs=1e-4)

    assert figures["dc_imbalance_db"] == pytest.approx(dc_db, abs=TOLERANCE_DB)
    assert figures["tone_imbalance_db"] == pytest.approx(tone_db, abs=TOLERANCE_DB)
    assert figures["tone_imbalance_deg"] == pytest.approx(tone_deg, abs=TOLERANCE_DEG)

    # each channel alone is the transfer function on the model's grid
    for name, parameters in (("i", DEFAULTS), ("q", q_channel)):
        expected = iq_model.response(parameters, TONE, step_ns=2.0)
        assert figures[f"dc_gain_{name}"] == pytest.approx(iq_model.response(parameters, 0.0).real, rel=1e-9)
        assert figures[f"tone_gain_{name}"] == pytest.approx(abs(expected), rel=1e-9)
        assert figures[f"tone_phase_{name}_deg"] == pytest.approx(
            math.degrees(math.atan2(expected.imag, expected.real)), abs=1e-6)


def test_identical_channels_have_no_imbalance(tmp_path):
    figures = simulate(tmp_path)
    assert figures["dc_gain_i"] == pytest.approx(31.68, rel=1e-9)
    assert abs(figures["dc_imbalance_db"]) < 1e-12
    assert abs(figures["tone_imbalance_db"]) < 1e-12 and abs(figures["tone_imbalance_deg"]) < 1e-12


@pytest.mark.parametrize("sel12, sel3", [(1, 1), (0, 1), (0, 0)])
def test_each_channel_takes_its_own_parameters(tmp_path, sel12, sel3):
    q_channel = {"F_POLE": 2.1e6, "GM12": 1.1e-3, "GM3": 0.35e-3, "GM1": 0.12e-3, "RT": 21e3, "F0": 1.8e6, "Q": 0.9}
    currents = {"IOS12_Q": 1e-6, "IOS3_Q": 0.2e-6, "IOS1_Q": 0.05e-6, "I_UNIT_Q": 0.5e-6}
    figures = simulate(tmp_path, SEL12=sel12, SEL3=sel3, **{f"{name}_Q": value for name, value in q_channel.items()},
                       **currents)
    for name, parameters in (("i", DEFAULTS), ("q", q_channel)):
        expected = iq_model.response(parameters, TONE, sel12=sel12, sel3=sel3, step_ns=2.0)
        assert figures[f"dc_gain_{name}"] == pytest.approx(
            iq_model.response(parameters, 0.0, sel12=sel12, sel3=sel3).real, rel=1e-9)
        assert figures[f"tone_gain_{name}"] == pytest.approx(abs(expected), rel=1e-9)
        assert figures[f"tone_phase_{name}_deg"] == pytest.approx(
            math.degrees(math.atan2(expected.imag, expected.real)), abs=1e-6)

    # code 64 leaves one DAC unit on the summing nodes; the offset currents stay at every gain
    assert figures["out_offset_i"] == pytest.approx(-0.43e-6 * 19.8e3, rel=1e-9)
    assert figures["out_offset_q"] == pytest.approx((1.25e-6 - 0.5e-6) * 21e3, rel=1e-9)


def test_pair_model_passes_verilator_lint():
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "lofcal_iq_model",
                    str(ROOT / "rtl/lofcal_iq_model.sv"), str(ROOT / "rtl/lofcal_channel_model.sv")], check=True,
                   capture_output=True)
