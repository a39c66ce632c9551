import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

BLOCK = {"dac_unit": 0.43e-6, "gm_max": 1.6e-3, "gm_mid": 0.4e-3, "gm_min": 0.1e-3, "f_pole": 1.92e6,
         "rt": 19.8e3, "rt_sign": 19.8e3, "f0": 1.92e6, "q": 1.0}


# block figures from the deck's echoes

def test_echoed_reads_each_name():
    log = "block gm_max = 1.5e-3\nnoise\nblock f0 = 1.82E+06\nchannel f3db = 2e6\n"
    assert model.echoed(log, "block", ("gm_max", "f0")) == {"gm_max": 1.5e-3, "f0": 1.82e6}


def test_echoed_missing_name_fails():
    with pytest.raises(measure.BadData):
        model.echoed("block gm_max = 1.5e-3\n", "block", ("gm_max", "f0"))


def test_echoed_empty_value_fails():
    # a failed meas leaves the echo without a number
    with pytest.raises(measure.BadData):
        model.echoed("block rt_sign = \n", "block", ("rt_sign",))


def test_echoed_repeated_name_fails():
    with pytest.raises(measure.BadData):
        model.echoed("block q = 1\nblock q = 1.1\n", "block", ("q",))


# parameters

def test_pair_gm_is_the_difference_of_two_settings():
    parameters = model.model_parameters(BLOCK)
    assert parameters["GM12"] == pytest.approx(1.2e-3)
    assert parameters["GM3"] == pytest.approx(0.3e-3)
    assert parameters["GM1"] == pytest.approx(0.1e-3)
    assert parameters["RT"] == 19.8e3 and parameters["I_UNIT"] == 0.43e-6


def test_inverted_biquad_fails():
    with pytest.raises(measure.BadData):
        model.model_parameters({**BLOCK, "rt_sign": -19.8e3})


def test_settings_out_of_order_fail():
    with pytest.raises(measure.BadData):
        model.model_parameters({**BLOCK, "gm_mid": 1.7e-3})


def test_parameter_file_holds_every_value():
    text = model.parameter_file(model.model_parameters(BLOCK))
    assert "localparam real GM12 = 1.200000000e-03;" in text
    assert "localparam real Q = 1.000000000e+00;" in text


# response

def test_frequency_at_interpolates_on_log_frequency():
    response = [(1e6, 2.0), (4e6, 1.0)]
    assert model.frequency_at(response, 1.5) == pytest.approx(2e6)


def test_frequency_at_takes_the_first_fall():
    response = [(1e6, 2.0), (2e6, 0.5), (3e6, 2.0), (4e6, 0.5)]
    assert model.frequency_at(response, 1.0) < 2e6


def test_frequency_at_without_a_fall_fails():
    with pytest.raises(measure.BadData):
        model.frequency_at([(1e6, 2.0), (2e6, 1.9)], 1.0)


def test_gain_figures_known_answer():
    log = "gain max = 31.6\ngain mid = 7.9\ngain min = 1.99\nresponse 1e6 31.6\nresponse 4e6 15.8\n" \
          "response 8e6 3.16\nend\n"
    figures = model.gain_figures(log)
    assert figures["gain_max_db"] == pytest.approx(29.993, abs=1e-3)
    assert figures["gain_max_db"] - figures["gain_mid_db"] == pytest.approx(12.041, abs=1e-3)
    assert figures["atten_5mhz_db"] > 6.0


def test_gain_figures_unfinished_run_fails():
    with pytest.raises(measure.BadData):
        model.gain_figures("gain max = 31.6\ngain mid = 7.9\ngain min = 1.99\nresponse 1e6 31.6\nresponse 4e6 15\n")


def test_gain_figures_garbled_response_fails():
    with pytest.raises(measure.BadData):
        model.gain_figures("gain max = 31.6\ngain mid = 7.9\ngain min = 1.99\nresponse 1e6 x\nend\n")


# calibration sweep

SWEEP = {"GM12": 1.2e-3, "GM3": 0.3e-3, "GM1": 0.1e-3, "RT": 20e3, "I_UNIT": 0.4e-6, "CMP_OFFSET": 0.0}


def sweep_line(index, offset_units, code, vout, done=17300.0, ends="0 1 1"):
    return f"sweep {index} {offset_units * 0.4e-6:.9e} {code} {done:.1f} {vout:.9e} {ends}"


def test_residual_is_input_referred():
    # 4 mV at the output over 1.6 mS x 20 kOhm = 32 is 125 uV
    log = "\n".join([sweep_line(0, 0.5, 63, 4e-3), "end"])
    figures, misses = model.sweep_figures(log, SWEEP)
    assert figures["sweep_residual_uv"] == pytest.approx(125.0)
    assert figures["sweep_failures"] == 0 and not misses
    assert figures["sweep_tolerance_uv"] == pytest.approx(250.0)


def test_worst_residual_keeps_its_sign_in_both_orders():
    small, large = (0.5, 63, 2e-3), (10.5, 68, -6e-3)
    for order in ((small, large), (large, small)):
        log = "\n".join([sweep_line(index, *row) for index, row in enumerate(order)] + ["end"])
        figures, _ = model.sweep_figures(log, SWEEP)
        assert figures["sweep_residual_uv"] == pytest.approx(-187.5)


def test_residual_beyond_one_unit_fails():
    # 1.5 units at the output: 12 mV
    figures, misses = model.sweep_figures("\n".join([sweep_line(0, 1.5, 63, 12e-3), "end"]), SWEEP)
    assert figures["sweep_failures"] == 1 and "residual" in misses[0]


def test_comparator_offset_widens_the_tolerance():
    figures, _ = model.sweep_figures("\n".join([sweep_line(0, 1.5, 63, 12e-3), "end"]),
                                     {**SWEEP, "CMP_OFFSET": 8e-3})
    assert figures["sweep_failures"] == 0


def test_past_the_range_needs_the_end_code_on_its_side():
    log = "\n".join([sweep_line(0, -150, 0, -0.2), sweep_line(1, 150, 0, 0.2), "end"])
    figures, misses = model.sweep_figures(log, SWEEP)
    assert figures["sweep_failures"] == 1 and "code 0" in misses[0]
    # a residual past the range is not the worst inside it
    assert figures["sweep_residual_uv"] == 0.0


def test_late_or_missing_done_fails():
    log = "\n".join([sweep_line(0, 0.5, 63, 4e-3, done=20500.0), sweep_line(1, 0.5, 63, 4e-3, done=-1.0), "end"])
    figures, _ = model.sweep_figures(log, SWEEP)
    assert figures["sweep_failures"] == 2


def test_gain_not_back_at_30db_fails():
    figures, _ = model.sweep_figures("\n".join([sweep_line(0, 0.5, 63, 4e-3, ends="0 0 1"), "end"]), SWEEP)
    assert figures["sweep_failures"] == 1


def test_sweep_without_end_fails():
    with pytest.raises(measure.BadData):
        model.sweep_figures(sweep_line(0, 0.5, 63, 4e-3), SWEEP)


def test_sweep_with_a_gap_fails():
    with pytest.raises(measure.BadData):
        model.sweep_figures("\n".join([sweep_line(0, 0.5, 63, 4e-3), sweep_line(2, 0.5, 63, 4e-3), "end"]), SWEEP)


def test_sweep_garbled_line_fails():
    with pytest.raises(measure.BadData):
        model.sweep_figures("sweep 0 1e-6 63 17300.0 nan? 0 1 1\nend\n", SWEEP)


# the model itself: with the design values the channel is a third-order Butterworth lowpass

def test_model_is_a_butterworth_at_the_design_values(tmp_path):
    parameters = model.model_parameters(BLOCK)
    (tmp_path / "model_params.svh").write_text(model.parameter_file(parameters))
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "gain.vvp"),
                    str(ROOT / "benches/model_gain_tb.sv"), str(ROOT / "rtl/lofcal_channel_model.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(tmp_path / "gain.vvp")], capture_output=True, text=True, check=True).stdout
    figures = model.gain_figures(log)
    # 1.6 mS x 19.8 kOhm = 31.68
    assert figures["gain_max_db"] == pytest.approx(20 * math.log10(31.68), abs=0.01)
    assert figures["gain_max_db"] - figures["gain_mid_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["gain_mid_db"] - figures["gain_min_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["f3db"] == pytest.approx(1.92e6, rel=0.005)
    # 10 log10(1 + (5 / 1.92)^6)
    assert figures["atten_5mhz_db"] == pytest.approx(24.95, abs=0.1)


# the soft gain change: pair 12's Gm ramps after its select moves

def test_model_gm_ramps_after_its_delay(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ramp.vvp"),
                    str(ROOT / "tests/cases/model_ramp/model_ramp_tb.sv"), str(ROOT / "rtl/lofcal_channel_model.sv")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(tmp_path / "ramp.vvp")], capture_output=True, text=True, check=True).stdout
    shown = {fields[0]: (float(fields[1]), float(fields[2])) for fields in map(str.split, log.splitlines())
             if len(fields) == 3}
    assert set(shown) == {"before_off", "off_delay", "off_half", "off_done", "on_delay", "on_half", "on_done"}
    # 1 mV through the pole at DC: 1.6 mS gives 1.6 uA and 0.4 mS without pair 12, each less one DAC unit
    # of 0.43 uA at code 64
    full, low = shown["before_off"][1], shown["off_done"][1]
    assert full == pytest.approx(1.6e-6 - 0.43e-6, rel=0.01)
    assert full - low == pytest.approx(1.2e-6, rel=0.01)
    assert [shown[name][0] for name in ("before_off", "off_delay", "off_done")] == [1.0, 1.0, 0.0]
    assert shown["off_half"][0] == pytest.approx(0.5, abs=0.03)
    assert shown["off_half"][1] == pytest.approx((full + low) / 2, rel=0.03)
    assert [shown[name][0] for name in ("on_delay", "on_done")] == [0.0, 1.0]
    assert shown["on_half"][0] == pytest.approx(0.5, abs=0.05)
