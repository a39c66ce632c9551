#!/usr/bin/env python3
"""Parameters of the channel model from this corner's block simulations, the model against the transistor
channel at max gain, and the calibration through the model with the offset swept past both ends of the DAC."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import BadData, report

ROOT = Path(__file__).resolve().parents[1]
STEP_NS = 2.0
DONE_LIMIT_NS = 20000.0

DECK = """model parameters and the transistor channel
.include {header}
.include {netlist}
.include {root}/benches/frame_static.sp
.param unit_code=0
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* front end: the channel's source, R_P and C_P into A1 on its own bias and load,
* with op-amp 1's virtual grounds as zero-volt sources
xbias_fe vdd 0 en vbp_fe ib_op1_fe ib_op2_fe ib_cm_fe ib_dac_fe lofcal_bias
xl1_fe ib_op1_fe ib_op1_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2_fe ib_op2_fe ib_op2_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4_fe ib_dac_fe ib_dac_fe 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
eip_fe ip_fe vcm vd 0 0.5
ein_fe in_fe vcm vd 0 -0.5
rs_p_fe ip_fe inp_fe 200
rs_n_fe in_fe inn_fe 200
xpole_fe inp_fe inn_fe pp_fe pn_fe 0 rc_pole
cw_pp_fe pp_fe 0 10f
cw_pn_fe pn_fe 0 10f
vser12_fe ser12_fe 0 {{s12*vdd}}
vshu12_fe shu12_fe 0 {{(1-s12)*vdd}}
vser3_fe ser3_fe 0 {{s3*vdd}}
vshu3_fe shu3_fe 0 {{(1-s3)*vdd}}
xa1_fe vdd 0 vbp_fe pp_fe pn_fe vcm ser12_fe shu12_fe ser3_fe shu3_fe sp_fe sn_fe a1_core
xload_fe vdd 0 vcm ib_cm_fe sp_fe sn_fe a1_load
vsp_fe sp_fe 0 0.5
vsn_fe sn_fe 0 0.5

* biquad in place: A1 at max gain with its inputs at vcm, its load, the DAC at
* mid-scale and the comparator, driven by a differential current at the summing nodes
xbias_bq vdd 0 en vbp_bq ib_op1_bq ib_op2_bq ib_cm_bq ib_dac_bq lofcal_bias
xa1_bq vdd 0 vbp_bq vcm vcm vcm vdd 0 vdd 0 sp_bq sn_bq a1_core
xload_bq vdd 0 vcm ib_cm_bq sp_bq sn_bq a1_load
xdac_bq vdd 0 ib_dac_bq 0 0 0 0 0 0 vdd 0 sn_bq sp_bq trim_dac
xtt_bq vdd 0 ib_op1_bq ib_op2_bq vcm sp_bq sn_bq outp_bq outn_bq tow_thomas
xcmp_bq vdd 0 0 outp_bq outn_bq q_bq comparator
clp_bq outp_bq 0 1p
cln_bq outn_bq 0 1p
cw_sp_bq sp_bq 0 10f
cw_sn_bq sn_bq 0 10f
cw_outp_bq outp_bq 0 10f
cw_outn_bq outn_bq 0 10f
iinp_bq vcm sp_bq dc 0 ac 0.5 180
iinn_bq vcm sn_bq dc 0 ac 0.5

* DAC unit: the DAC on its own bias, summing nodes held at vcm
xbias_du vdd 0 en vbp_du ib_op1_du ib_op2_du ib_cm_du ib_dac_du lofcal_bias
xl1_du ib_op1_du ib_op1_du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2_du ib_op2_du ib_op2_du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl3_du ib_cm_du ib_cm_du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
vb0_du b0_du 0 {{vdd*(unit_code - 2*floor(unit_code/2))}}
vb1_du b1_du 0 {{vdd*(floor(unit_code/2) - 2*floor(unit_code/4))}}
vb2_du b2_du 0 {{vdd*(floor(unit_code/4) - 2*floor(unit_code/8))}}
vb3_du b3_du 0 {{vdd*(floor(unit_code/8) - 2*floor(unit_code/16))}}
vb4_du b4_du 0 {{vdd*(floor(unit_code/16) - 2*floor(unit_code/32))}}
vb5_du b5_du 0 {{vdd*(floor(unit_code/32) - 2*floor(unit_code/64))}}
vb6_du b6_du 0 {{vdd*floor(unit_code/64)}}
xdac_du vdd 0 ib_dac_du b0_du b1_du b2_du b3_du b4_du b5_du b6_du 0 sn_du sp_du trim_dac
vsp_du vcm sp_du 0
vsn_du vcm sn_du 0

.control
save vd outp outn i(vsp_fe) i(vsn_fe) outp_bq outn_bq i(vsp_du) i(vsn_du)

* DAC unit, from the ends of the code range
op
let sink_0 = i(vsn_du) - i(vsp_du)
set sink_0 = "$&sink_0"
alterparam unit_code=127
reset
op
let sink_127 = i(vsn_du) - i(vsp_du)
let dac_unit = (sink_127 - $sink_0)/254
echo "block dac_unit = $&dac_unit"

* max gain: A1's Gm and pole, the biquad, and the channel
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn_fe) - i(vsp_fe))[1] - (i(vsn_fe) - i(vsp_fe))[0])/2e-3
echo "block gm_max = $&gm"
ac dec 40 1e3 1e8
let y = i(vsn_fe) - i(vsp_fe)
let y_mag = mag(y)
meas ac y_dc find y_mag at=1e3
let y_pole = y_dc/sqrt(2)
meas ac f_pole when y_mag=y_pole fall=1
echo "block f_pole = $&f_pole"
let rt = v(outp_bq) - v(outn_bq)
let rt_mag = mag(rt)
let rt_phase = 180/pi*cph(rt)
meas ac rt_dc find rt_mag at=1e3
let rt_re = real(rt)
meas ac rt_sign find rt_re at=1e3
meas ac f0 when rt_phase=-90
meas ac rt_f0 find rt_mag at=f0
let q = rt_f0/rt_dc
echo "block rt = $&rt_dc"
echo "block rt_sign = $&rt_sign"
echo "block f0 = $&f0"
echo "block q = $&q"
let g = db(v(outp) - v(outn))
meas ac g30 find g at=1e4
meas ac g30_5mhz find g at=5e6
let g_3db = g30 - 3
meas ac f3db when g=g_3db fall=1
echo "channel gain_max_db = $&g30"
echo "channel f3db = $&f3db"
echo "channel atten_5mhz_db = $&g30_5mhz"

* the other two settings
alterparam s12=0
reset
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn_fe) - i(vsp_fe))[1] - (i(vsn_fe) - i(vsp_fe))[0])/2e-3
echo "block gm_mid = $&gm"
ac dec 40 1e3 1e8
let g = db(v(outp) - v(outn))
meas ac g18 find g at=1e4
echo "channel gain_mid_db = $&g18"

alterparam s3=0
reset
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn_fe) - i(vsp_fe))[1] - (i(vsn_fe) - i(vsp_fe))[0])/2e-3
echo "block gm_min = $&gm"
ac dec 40 1e3 1e8
let g = db(v(outp) - v(outn))
meas ac g6 find g at=1e4
echo "channel gain_min_db = $&g6"
.endc
.end
"""

BLOCK_NAMES = ("dac_unit", "gm_max", "gm_mid", "gm_min", "f_pole", "rt", "rt_sign", "f0", "q")
CHANNEL_NAMES = ("gain_max_db", "gain_mid_db", "gain_min_db", "f3db", "atten_5mhz_db")


def echoed(log, prefix, names):
    """{name: value} from the lines 'PREFIX NAME = VALUE' that the deck echoes; every name must be there once."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 1 and fields[0] == prefix:
            if len(fields) != 4 or fields[2] != "=":
                raise BadData(f"garbled line: {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise BadData(f"garbled line: {line!r}") from None
            if not math.isfinite(value) or fields[1] in found:
                raise BadData(f"bad or repeated value: {line!r}")
            found[fields[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BadData(f"no {prefix} figure {', '.join(missing)} in the log")
    return found


def model_parameters(block):
    """The model's parameters from the block figures. Each pair's Gm is the difference of two settings."""
    if block["rt_sign"] <= 0:
        raise BadData(f"the biquad's transresistance has the wrong sign ({block['rt_sign']:g})")
    if not block["gm_max"] > block["gm_mid"] > block["gm_min"] > 0:
        raise BadData(f"the Gm settings are out of order: {block['gm_max']:g}, {block['gm_mid']:g}, {block['gm_min']:g}")
    if block["dac_unit"] <= 0:
        raise BadData(f"the DAC unit is {block['dac_unit']:g}, not positive")
    return {
        "STEP_NS": STEP_NS,
        "F_POLE": block["f_pole"],
        "GM12": block["gm_max"] - block["gm_mid"],
        "GM3": block["gm_mid"] - block["gm_min"],
        "GM1": block["gm_min"],
        "RT": block["rt"],
        "F0": block["f0"],
        "Q": block["q"],
        "I_UNIT": block["dac_unit"],
        # the corner's comparator is symmetric, and its mismatch belongs to the channel's mismatch run
        "CMP_OFFSET": 0.0,
    }


def parameter_file(parameters):
    lines = ["// Model parameters from this corner's block simulations, written by benches/model.py"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def gain_figures(log):
    """Gains at the three settings, and the -3 dB frequency and attenuation at 5 MHz at max gain."""
    found = echoed_plain(log, ("gain_max", "gain_mid", "gain_min"))
    if "end" not in log.split():
        raise BadData("the gain testbench did not finish")
    response = []
    for line in log.splitlines():
        if line.startswith("response"):
            fields = line.split()
            try:
                response.append((float(fields[1]), float(fields[2])))
            except (IndexError, ValueError):
                raise BadData(f"garbled line: {line!r}") from None
            if len(fields) != 3:
                raise BadData(f"garbled line: {line!r}")
    if len(response) < 2:
        raise BadData("the gain testbench printed no response")
    gains = [found[name] for name in ("gain_max", "gain_mid", "gain_min")]
    if min(gains) <= 0:
        raise BadData(f"a gain is not positive: {gains}")
    reference = gains[0]
    return {
        "gain_max_db": 20 * math.log10(gains[0]),
        "gain_mid_db": 20 * math.log10(gains[1]),
        "gain_min_db": 20 * math.log10(gains[2]),
        "f3db": frequency_at(response, reference / math.sqrt(2)),
        "atten_5mhz_db": 20 * math.log10(reference / gain_at(response, 5e6)),
    }


def echoed_plain(log, names):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BadData(f"garbled line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BadData(f"no {', '.join(missing)} in the log")
    return found


def frequency_at(response, level):
    """First frequency at which the gain falls through level, interpolated on a log frequency axis."""
    for (f0, g0), (f1, g1) in zip(response, response[1:]):
        if g0 >= level > g1:
            fraction = (g0 - level) / (g0 - g1)
            return f0 * (f1 / f0) ** fraction
    raise BadData(f"the response never falls through {level:g}")


def gain_at(response, frequency):
    for (f0, g0), (f1, g1) in zip(response, response[1:]):
        if f0 <= frequency <= f1:
            fraction = math.log(frequency / f0) / math.log(f1 / f0)
            return g0 + (g1 - g0) * fraction
    raise BadData(f"{frequency:g} Hz is outside the response")


def sweep_figures(log, parameters, done_limit_ns=DONE_LIMIT_NS):
    """Each calibration of the sweep against its offset. Inside the DAC's range (up to one unit past the end
    codes) the residual must be within half a code step, one unit, plus the comparator's offset, both input-
    referred; past it the search must end at the end code on the offset's side. Every calibration must be done
    within the limit and end with cal low and the gain at 30 dB."""
    gm = parameters["GM12"] + parameters["GM3"] + parameters["GM1"]
    gain = gm * parameters["RT"]
    unit = parameters["I_UNIT"]
    tolerance = unit / gm + abs(parameters["CMP_OFFSET"]) / gain
    rows = {}
    for line in log.splitlines():
        if not line.startswith("sweep "):
            continue
        fields = line.split()
        if len(fields) != 9:
            raise BadData(f"garbled line: {line!r}")
        try:
            index, offset, code, done = int(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])
            vout = float(fields[5])
        except ValueError:
            raise BadData(f"garbled line: {line!r}") from None
        if not all(field in ("0", "1") for field in fields[6:]):
            raise BadData(f"garbled line: {line!r}")
        if index in rows:
            raise BadData(f"offset {index} twice")
        rows[index] = (offset, code, done, vout, fields[6:] == ["0", "1", "1"])
    if "end" not in log.split():
        raise BadData("the sweep testbench did not finish")
    if not rows or sorted(rows) != list(range(len(rows))):
        raise BadData("the sweep's offsets are missing or out of sequence")

    failures, misses, worst, done_max = 0, [], 0.0, 0.0
    for index in sorted(rows):
        offset, code, done, vout, settled = rows[index]
        residual = vout / gain
        inside = abs(offset) <= 128 * unit
        problems = []
        if done < 0 or done > done_limit_ns:
            problems.append(f"done at {done:g} ns")
        if not settled:
            problems.append("cal or the gain selects wrong at the end")
        if inside and abs(residual) > tolerance * (1 + 1e-6):
            problems.append(f"residual {residual * 1e6:.1f} uV beyond {tolerance * 1e6:.1f} uV")
        if not inside and code != (127 if offset > 0 else 0):
            problems.append(f"code {code} past the range")
        if inside and abs(residual) > abs(worst):
            worst = residual
        done_max = max(done_max, done)
        if problems:
            failures += 1
            misses.append(f"offset {offset / gm * 1e3:+.2f} mV: " + ", ".join(problems))
    return {
        "sweep_offsets": len(rows),
        "sweep_failures": failures,
        "sweep_residual_uv": worst * 1e6,
        "sweep_tolerance_uv": tolerance * 1e6,
        "sweep_done_us": done_max / 1e3,
    }, misses


def run_checked(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BadData(f"{command[0]} failed; see {folder / log_name}")
    return done.stdout


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # block simulations and the transistor channel
    deck = folder / "model.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    log = run_checked(["ngspice", "-b", str(deck)], folder, "model_spice.log")
    if re.search(r"(?mi)^(error|.*simulation\(s\) aborted)", log):
        raise BadData(f"ngspice failed; see {folder / 'model_spice.log'}")
    block = echoed(log, "block", BLOCK_NAMES)
    channel = echoed(log, "channel", CHANNEL_NAMES)
    parameters = model_parameters(block)
    (folder / "model_params.svh").write_text(parameter_file(parameters))

    # the model at the three settings and over frequency
    sources = [str(ROOT / "rtl/lofcal_channel_model.sv")]
    run_checked(["iverilog", "-g2012", "-I", str(folder), "-o", "model_gain.vvp",
                 str(ROOT / "benches/model_gain_tb.sv"), *sources], folder, "model_gain_build.log")
    model = gain_figures(run_checked(["vvp", "-n", "model_gain.vvp"], folder, "model_gain.log"))

    # calibration through the model with the logic
    run_checked(["iverilog", "-g2012", "-I", str(folder), "-o", "model_sweep.vvp",
                 str(ROOT / "benches/model_sweep_tb.sv"), *sources, str(ROOT / "rtl/lofcal_ctrl.sv")],
                folder, "model_sweep_build.log")
    sweep, misses = sweep_figures(run_checked(["vvp", "-n", "model_sweep.vvp"], folder, "model_sweep.log"),
                                  parameters)
    for miss in misses:
        print(f"sweep miss: {miss}")

    return {
        "gain_error_db": abs(model["gain_max_db"] - channel["gain_max_db"]),
        "model_gain_db": model["gain_max_db"],
        "chan_gain_db": channel["gain_max_db"],
        "model_step1_db": model["gain_max_db"] - model["gain_mid_db"],
        "chan_step1_db": channel["gain_max_db"] - channel["gain_mid_db"],
        "model_step2_db": model["gain_mid_db"] - model["gain_min_db"],
        "chan_step2_db": channel["gain_mid_db"] - channel["gain_min_db"],
        "model_f3db_mhz": model["f3db"] / 1e6,
        "chan_f3db_mhz": channel["f3db"] / 1e6,
        "model_atten_5mhz_db": model["atten_5mhz_db"],
        "chan_atten_5mhz_db": channel["gain_max_db"] - channel["atten_5mhz_db"],
        "gm_max_us": block["gm_max"] * 1e6,
        "f_pole_mhz": block["f_pole"] / 1e6,
        "f0_mhz": block["f0"] / 1e6,
        "q": block["q"],
        "rt_kohm": block["rt"] / 1e3,
        "dac_unit_na": block["dac_unit"] * 1e9,
        **sweep,
    }


if __name__ == "__main__":
    sys.exit(report(run, (OSError,)))
